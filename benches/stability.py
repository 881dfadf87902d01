#!/usr/bin/env python3
"""Loop gain at 0 dB into 5 pF, and Rz*gm of both nulling devices."""

import re
import subprocess
import sys
from pathlib import Path

import settled

# The nulling and output devices are found by their nets, because extraction
# renames every device and splits each finger into a device of its own.
ROLES = {
    "nulling_p": ("sg13_hv_pmos", None, {"triml", "zp"}),
    "output_p": ("sg13_hv_pmos", "triml", {"out"}),
    "nulling_n": ("sg13_hv_nmos", None, {"ng", "zn"}),
    "output_n": ("sg13_hv_nmos", "ng", {"out"}),
}
FIGURE = re.compile(r"^([a-z_0-9]+) = (\S+)$")

DECK = """* gridtrim-pga loop gain at 0 dB into 5 pF
* The loop is broken between the selected tap and INN; everything else that
* hangs on INN and VOUT stays in place.
.include {header}
.include {netlist}
VDDA VDDA 0 {{vdd}}
VCMS VCMS 0 1.5
RCM VCMS VCM 10
RIN VCMS VIN 1k
CL VOUT 0 5p

Xbias VDDA 0 NB PB NC PC BOKH bias
Xopamp INP INN VOUT VDDA 0 NB PB NC PC TRIML TRIMR opamp
Xladder VOUT VCM FBK ON OFF OFF OFF OFF OFF ON ON ON ON VDDA 0 ladder
Xcalsw VIN VCM INP INN VOUT OFF ON OFF ON OFF ON VDDA 0 calsw
Xtrimdac TRIML TRIMR OFF OFF OFF OFF OFF OFF ON ON ON ON ON ON ON OFF
+ OFF ON PB PC VDDA 0 trimdac
Xcomparator VOUT VCM OFF Q QB VDDA 0 NB PB comparator
XWOUT VOUT 0 cparasitic c=80f

VON ON 0 {{vdd}}
VOFF OFF 0 0
VBREAK INN FBK dc 0 ac 1
{seeds}
.option gmin=1e-15
.control
alterparam npn13g2 selft=0
reset
optran 1 1 1 0 10u 0
op
{ratios}
ac dec 40 10 1g
let loop = -v(fbk) / v(inn)
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
meas ac ugf_hz when loop_db = 0
meas ac phase_at find loop_deg when loop_db = 0
meas ac a0_db find loop_db at = 10
let pm_deg = 180 + phase_at
let ugf_mhz = ugf_hz / 1e6
echo "a0_db = $&a0_db"
echo "ugf_mhz = $&ugf_mhz"
echo "pm_deg = $&pm_deg"

* the NMOS output gate against the first-stage output, which is the PMOS gate
let ngate = v(xopamp.ng) / v(triml)
let ngate_db = db(ngate)
let ngate_deg = 180 / pi * cph(ngate)
meas ac ngate_db_100khz find ngate_db at = 1e5
meas ac ngate_deg_100khz find ngate_deg at = 1e5
meas ac ngate_db_1mhz find ngate_db at = 1e6
meas ac ngate_deg_1mhz find ngate_deg at = 1e6
meas ac ngate_db_ugf find ngate_db at = $&ugf_hz
meas ac ngate_deg_ugf find ngate_deg at = $&ugf_hz
echo "ngate_db_100khz = $&ngate_db_100khz"
echo "ngate_deg_100khz = $&ngate_deg_100khz"
echo "ngate_db_1mhz = $&ngate_db_1mhz"
echo "ngate_deg_1mhz = $&ngate_deg_1mhz"
echo "ngate_db_ugf = $&ngate_db_ugf"
echo "ngate_deg_ugf = $&ngate_deg_ugf"
.endc
.end
"""

SETTLE = """* settling transient of the loop bench
.include {header}
.include {netlist}
VDDA VDDA 0 pwl(0 0 1u {{vdd}})
VCMS VCMS 0 pwl(0 0 1u 1.5)
RCM VCMS VCM 10
RIN VCMS VIN 1k
CL VOUT 0 5p
Xbias VDDA 0 NB PB NC PC BOKH bias
Xopamp INP INN VOUT VDDA 0 NB PB NC PC TRIML TRIMR opamp
Xladder VOUT VCM FBK ON OFF OFF OFF OFF OFF ON ON ON ON VDDA 0 ladder
Xcalsw VIN VCM INP INN VOUT OFF ON OFF ON OFF ON VDDA 0 calsw
Xtrimdac TRIML TRIMR OFF OFF OFF OFF OFF OFF ON ON ON ON ON ON ON OFF
+ OFF ON PB PC VDDA 0 trimdac
Xcomparator VOUT VCM OFF Q QB VDDA 0 NB PB comparator
XWOUT VOUT 0 cparasitic c=80f
VON ON 0 pwl(0 0 1u {{vdd}})
VOFF OFF 0 0
VBREAK INN FBK 0
.option method=gear
.control
alterparam npn13g2 selft=0
reset
{settle}
set filetype=ascii
write {raw}
.endc
.end
"""


def subcircuit_devices(text, name):
    """(instance, model, drain, gate, source) of every MOS in subcircuit `name`, nets in lower case."""
    lines = []
    for line in text.splitlines():
        stripped = line.strip()
        if stripped.startswith("+") and lines:
            lines[-1] += " " + stripped[1:]
        elif stripped and not stripped.startswith("*"):
            lines.append(stripped)
    devices = []
    inside = False
    for line in lines:
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = len(words) > 1 and words[1].lower() == name
        elif keyword == ".ends":
            inside = False
        elif inside and keyword.startswith("x") and len(words) >= 6:
            model = words[5].lower()
            if model in ("sg13_hv_nmos", "sg13_hv_pmos"):
                devices.append((keyword, model, words[1].lower(), words[2].lower(), words[3].lower()))
    if not devices:
        raise ValueError(f"no MOS found in subcircuit {name}")
    return devices


def find_roles(devices):
    """Instances of each role: nulling devices by their two channel nets, output devices by gate and OUT."""
    found = {}
    for role, (model, gate, nets) in ROLES.items():
        names = []
        for instance, kind, drain, device_gate, source in devices:
            if kind != model:
                continue
            if gate is None and {drain, source} == nets:
                names.append(instance)
            elif gate is not None and device_gate == gate and nets <= {drain, source}:
                names.append(instance)
        if not names:
            raise ValueError(f"no device found for {role}")
        found[role] = names
    return found


def ratio_commands(roles):
    def total(role, parameter):
        model = ROLES[role][0]
        return " + ".join(f"@n.xopamp.{name}.n{model}[{parameter}]" for name in roles[role])

    return "\n".join([
        f"let gm_p = {total('output_p', 'gm')}",
        f"let gm_n = {total('output_n', 'gm')}",
        f"let rz_p = 1 / ({total('nulling_p', 'gds')})",
        f"let rz_n = 1 / ({total('nulling_n', 'gds')})",
        "let rzgm_p = rz_p * gm_p",
        "let rzgm_n = rz_n * gm_n",
        'echo "rzgm_p = $&rzgm_p"',
        'echo "rzgm_n = $&rzgm_n"',
    ])


def loop_run(workdir, header, netlist, name, commands):
    """Output of the loop deck, with `commands` after its operating point.

    The loop is settled from zero first, and the DC solution is seeded from
    the end state; gmin stepping alone lands on the bias cell's zero-current
    state at slow_cold.
    """
    raw = "settle.raw"
    deck = workdir / "settle.sp"
    deck.write_text(SETTLE.format(header=header, netlist=netlist, settle=settled.SETTLE, raw=raw))
    output = settled.run_batch(deck, workdir)
    failure = settled.failure_in(output)
    if failure is not None or not (workdir / raw).exists():
        raise RuntimeError(f"settling transient: {failure or 'no raw file'}")
    seeds = settled.last_point((workdir / raw).read_text())
    (workdir / raw).unlink()

    lines = [f".nodeset v({node})={value:.9g}" for node, value in sorted(seeds.items())]
    deck = workdir / f"{name}.sp"
    deck.write_text(DECK.format(header=header, netlist=netlist, seeds="\n".join(lines), ratios=commands))
    output = settled.run_batch(deck, workdir)
    failure = settled.failure_in(output)
    if failure is not None:
        raise RuntimeError(failure)
    return output


def main():
    workdir, header, netlist = settled.environment()
    roles = find_roles(subcircuit_devices(Path(netlist).read_text(), "opamp"))
    output = loop_run(workdir, header, netlist, "stability", ratio_commands(roles))
    printed = [line.strip() for line in output.splitlines() if FIGURE.match(line.strip())]
    names = {FIGURE.match(line).group(1) for line in printed}
    missing = {"rzgm_p", "rzgm_n", "a0_db", "ugf_mhz", "pm_deg", "ngate_db_100khz", "ngate_deg_100khz",
               "ngate_db_1mhz", "ngate_deg_1mhz", "ngate_db_ugf", "ngate_deg_ugf"} - names
    if missing:
        raise RuntimeError(f"not printed: {sorted(missing)}")
    for line in printed:
        print(line)


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, KeyError, OSError, subprocess.TimeoutExpired) as failure:
        print(f"stability failed: {failure}", file=sys.stderr)
        sys.exit(1)
