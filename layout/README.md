# Op amp layout

The op amp core is drawn by `opamp.py`, a KLayout Python script that places the kit's PCells (library SG13_dev) and wires them. It writes `build/gds/opamp.gds`, which is never committed. Every device of `spice/opamp.spice` is drawn at its schematic w, l and ng, and matched units are separate PCell instances.

![op amp layout](../doc/opamp_layout.png)

## Floorplan

The cell is built from rows, from the bottom:

| Row | Contents |
|---|---|
| A | the class-AB control sink XMSN with its diode XMSD and the replica sink XMRK, tail XMT on the pair's axis, XMGR, the emitter-node capacitor XCE between two substrate ties, the replica NMOS XMRN2 and XMRN1, XMA and the NMOS output device |
| pair | XCCP with XMZP, the input pair, XMZN with XCCN |
| C | collector cascodes and their bleed sinks, mirrored about the axis, and the cascode gate bias |
| D | one NWell with the rppd load resistors, XMGS, the mirror loads (XMLP and XMLN on the axis), the replica source XMRS, the control source XMSP with its copy XMSR and cascode XMSC, the replica PMOS XMRP2 and XMRP1, XMB and the PMOS output device |

The input pair is four unit npn13G2 a side in two rows, ABBA over BAAB. The top row is mirrored so that both rows face the channel between them, where the emitter, collector and base tracks of the pair run. The tail sits below the pair on its axis and the collector cascodes sit above it, one each side of the axis. The emitter and collector nets leave the pair on Metal4 straight through the array. Each Miller capacitor (cap_cmim, 31 by 31 um) sits beside the pair with its nulling device next to it, and both plates come out at its lower edge: the bottom plate (OUT) on a Metal5 tab, the top plate on TopMetal1 down to a Metal5 island 1 um clear of the bottom plate.

Each replica sits next to the device whose density it copies, so that a gradient along the row moves both alike: XMRN1 beside XMNO, XMRP1 beside XMPO, XMRN2 and XMRP2 beside the floating devices XMA and XMB, XMSD beside the sink XMSN, and XMSR beside the source XMSP.

Substrate ties (ptap1) sit in every NMOS row and beside the pair. Well ties (ntap1, 1 um wide for NBL.a) sit in the PMOS well and in the small well of XMZP. The rppd loads lie inside the PMOS well, since their bulk is VDDA in the schematic.

## Wiring

Every pin gets a vertical Metal2 stub to a horizontal Metal3 track of its net in the channel above or below its row. A channel holds one track per net. A net that reaches more than one channel is joined by a Metal4 trunk: the pair's nets (E, CP, CN, and INP and INN if they are ever needed outside the pair) on the axis, every other net on the spine at the right edge. Where a stub from below and a stub from above lie within 0.41 um of each other, the lower stub's net must get the lower track, and the script orders the tracks by those pairs. When no order exists it stops and names the nets, and the fix is to move one of the devices.

The ports (INP, INN, OUT, VDDA, VSS, NB, PB, NC, PC, TRIML, TRIMR) are labelled on Metal3 pin shapes in the top cell. NC has no device in the op amp and gets a pad beside the spine. The inner nets that benches probe (CP, CN, E, NG, ZP, ZN, VG, VBN, VBP) carry text labels in the top cell.

## Changing the circuit

A device is one line of the `MOS` table (PCell, w, l, ng, nets, row, and the direction of the drain, gate and source stubs) and one entry in `ROWS`, which places items left to right with a fixed gap. An entry with a number is pinned to the pair's axis plus that offset, and an entry with two numbers is stacked on the one before it. For example, the emitter-node capacitor XCE took one line in `MOS` and one name in row A, beside a new substrate tie.

## Sign-off

`signoff/opamp.toml` holds the core alone: the kit's DRC deck, the LVS match, Magic's extraction (capacitance only) and the row core_phase_margin, which `benches/loop.sp` measures on the extracted op amp in unity feedback into 5 pF, fed by the bias cell's schematic. The deck first settles the circuit with a 30 us transient from zero and seeds the DC solution with every node voltage at its end. Gmin and source stepping alone land on the bias cell's zero-current state, or on a second state of the follower with OUT at VDDA and the INN devices saturated. Extraction drops instance parameters, so the deck also sets the kit's npn13G2 default to selft=0, as every schematic instance does. The planted layout fault (`tests/faults/miller_cap_wrong_node.patch`) puts XCCN's top plate on ZP, and LVS fails on it.

`layout/rule_margins.py` measures two rules in its own way and prints the worst margin of each (positive inside the rule): LU.b, the largest distance from any point of N+ active outside an NWell to a contacted P+ substrate tie, against 20 um, and the wide-metal spacing rules (M1.e, Mn.e, M1.f, Mn.f and TM2.bR) over facing edges with a parallel run above the rule's length. A rule with no line in its class prints `none`.

| Result (extracted core) | tt | slow_cold | fast_hot |
|---|---|---|---|
| Phase margin into 5 pF (deg), at least 55 | 77.66 | 80.54 | 74.21 |
| Unity-gain frequency (MHz) | 7.53 | 6.65 | 8.76 |

| Rule margin (um) | Value |
|---|---|
| LU.b | 4.771 |
| M1.e | 1.470 |
| M2.e | 0.085 |
| M5.e | 0.960 |
| M5.f | 49.040 |
| M1.f, M2.f, M3.e, M3.f, M4.e, M4.f, TM2.bR | none |

The cell is 132.3 by 114.9 um (15199 um2) with 527 fF of extracted wiring capacitance. The figures are from `signoff run signoff/opamp.toml` on this layout, without mismatch.

```
make gds             # draw build/gds/opamp.gds
make rules           # own rule margins; fails on a negative one
make core            # the two above, then signoff run signoff/opamp.toml
make layout-picture  # redraw doc/opamp_layout.png
```
