#!/usr/bin/env python3
"""Types out spice/trimdac.spice, the binary-weighted trim DAC."""

from pathlib import Path

UNIT_W = 0.5
UNIT_L = 12
BITS = 7


def width(units):
    return f"{UNIT_W * units:g}u"


def fingers(units):
    # one 0.5 um finger a unit, so narrow-width effects scale with the weight
    return units


def cell(name, units, left_gate, right_gate, right_node):
    w = width(units)
    ng = fingers(units)
    return [
        f"XMS{name} S{name} PB VDDA VDDA sg13_hv_pmos w={w} l={UNIT_L}u ng={ng}",
        f"XMC{name} C{name} PC S{name} VDDA sg13_hv_pmos w={w} l=1u ng={ng}",
        f"XML{name} TRIML {left_gate} C{name} VDDA sg13_hv_pmos w=1u l=0.5u",
        f"XMR{name} {right_node} {right_gate} C{name} VDDA sg13_hv_pmos w=1u l=0.5u",
    ]


def netlist():
    data = [f"D{bit}" for bit in range(BITS)]
    ports = ["TRIML", "TRIMR", *data, *[f"{d}B" for d in data], "CAL", "CALB", "PB", "PC", "VDDA", "VSS"]
    out = [
        "* gridtrim-pga trim DAC, 7-bit PTAT current steering between the load nodes",
        "* Typed out by spice/trimdac.py; edit the script, not this file.",
        f".subckt trimdac {' '.join(ports)}",
        "",
        f"* unit source w={UNIT_W}u l={UNIT_L}u on PB, 1/48 of the bias unit, about 21 nA at tt",
        "* 127 units give a half-range near 16 mV at 27 C, PTAT like the pair's gm",
        "* a set bit sends its current into TRIMR, the mirror's diode side, which moves VOUT up",
    ]
    for bit in range(BITS):
        out.append("")
        out.append(f"* bit {bit}, {2 ** bit} units")
        out += cell(str(bit), 2 ** bit, f"D{bit}", f"D{bit}B", "TRIMR")
    out.append("")
    out.append("* centre cell: one unit into TRIML at all times, so the load currents balance")
    out.append("* at mid-code (64 units against 63 plus this one) in normal operation")
    out += cell("M", 1, "VSS", "VDDA", "VSS")
    out.append("")
    out.append("* half-LSB cell: one unit into TRIML while CAL is high, into VSS after it,")
    out.append("* so the search ends centred on zero and the shift leaves with CAL")
    out += cell("H", 1, "CALB", "CAL", "VSS")
    out.append("")
    out.append(".ends trimdac")
    return "\n".join(out) + "\n"


if __name__ == "__main__":
    Path(__file__).with_name("trimdac.spice").write_text(netlist())
