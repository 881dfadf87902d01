# gridtrim-pga datasheet

gridtrim-pga is a closed-loop programmable-gain amplifier on IHP SG13G2 for the monitor-photodiode path of an optical transceiver. It amplifies VIN about the common mode VCM by 0, 6, 12, 18 or 24 dB, drives 5 pF, and trims its own input offset at power-up to within 0.4 mV. The op amp is an npn13G2 pair with hv NMOS cascodes and a class-AB output. Each output device has its own Miller capacitor in series with a triode hv MOS whose resistance follows 1/gm of that device, so the compensation holds over process and temperature. An rppd ladder from VOUT to VCM feeds one tap back to the inverting input. The offset is trimmed by a 7-bit current DAC between the first-stage loads, set by a clocked comparator and a successive-approximation search in 1.2 V logic.

## Block diagram

```
                 VDDA 3.0-3.6 V                         VDDD 1.08-1.32 V
   bias ---- NB PB NC PC ----+-----------+         calibration logic
     |                       |           |         CLK, RST_N, G2..G0
     +-- BIAS_OK -- lsdown --|-----------|-------> bias_ok
                             v           v
 VIN --+            +-----------+    trimdac <---- trim[6:0], cal
       calsw --INP->|           |       |
 VCM --+      INN ->|   opamp   |<------+ TRIML, TRIMR
         ^          |           |--+--------------> VOUT (5 pF)
         |          +-----------+  |
         +--- ladder taps <--------+   tap[4:0], fb, cmn, cal --> lsup --> switches
                                   +-> comparator --> lsdown --> cmp
                                       (against VCM)            ready --> READY
```

The input switch (calsw) connects INP to VIN in normal operation and to VCM during calibration, and connects INN to VOUT (unity reset) or VCM (open window) while the search runs. The level shifters (lsup) take every control from VDDD to VDDA. Their keepers hold each switch in its reset state while VDDD is absent, so VIN, VCM and VOUT are never shorted.

## Pins

| Pin | Direction | Domain | Function |
|---|---|---|---|
| VIN | in | VDDA | signal from the transimpedance stage |
| VCM | in | VDDA | common mode, 1.5 V |
| VOUT | out | VDDA | output to the ADC, 5 pF load |
| CLK | in | VDDD | 1 MHz calibration clock |
| RST_N | in | VDDD | held low until VDDA and VDDD are both valid; low at any later time restarts the calibration |
| G2, G1, G0 | in | VDDD | gain code: 0 to 4 select 0 to 24 dB in 6 dB steps, 5 to 7 select 24 dB |
| READY | out | VDDD | high once the calibration is done and the loop is closed |
| VDDA, VDDD, VSS | supply | | analog supply, logic supply, common ground |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Analog supply VDDA | 3.0 | 3.3 | 3.6 | V |
| Logic supply VDDD | 1.08 | 1.2 | 1.32 | V |
| Temperature | -40 | 27 | 100 | C |
| Common mode VCM | | 1.5 | | V |
| Load on VOUT | | 5 | | pF |
| Clock CLK | | 1 | | MHz |

The three corners of every run are tt (typical process, 3.3 V, 27 C, VDDD 1.2 V), slow_cold (ss, 3.0 V, -40 C, resistors, capacitors and HBT at wcs, VDDD 1.08 V) and fast_hot (ff, 3.6 V, 100 C, bcs, VDDD 1.32 V). Every testbench drives VIN through 1 kOhm, VCM through 10 Ohm and CLK through 100 Ohm with 2 ns edges, and loads VOUT with 5 pF.

## Calibration

While RST_N or BIAS_OK is low the amplifier is a unity follower of VCM with the trim at mid-code (64) and READY low. BIAS_OK comes from the bias cell and rises once its core conducts and VDDA is above about 2.8 V. It passes a two-flop synchroniser in the logic.

Once both are high the logic waits 16 clock cycles and then takes seven decisions of 16 cycles each, MSB first. The cycles of a decision are counted from 0, as in the logic's counter:

| Cycle | INN on | What happens |
|---|---|---|
| 0 to 5 | VOUT (FB) | unity reset with the bit under test set |
| 6 | VOUT, then VOUT and VCM | CMN closes on the falling edge while FB is still closed |
| 7 to 14 | VCM (CMN) | FB opens on the rising edge that starts cycle 7, and the first stage integrates the residual offset on its Miller capacitors |
| 14 | VCM | the comparator is strobed (LATCH high) |
| 15 | VOUT and VCM, then VOUT | on the rising edge that starts cycle 15 the decision is taken (an output above VCM clears the bit) and FB closes; CMN opens on the falling edge |

The next bit is set on the rising edge after cycle 15. INN never floats, because its base current would droop it by tens of mV in half a clock. A half-LSB current is added while CAL is high, so the search ends within half an LSB of zero. After the last decision the selected ladder tap closes instead of FB, CMN opens half a cycle later, and on the next rising edge CAL opens (VIN connects) and READY rises.

With BIAS_OK already high, READY rises on the 130th rising clock edge after RST_N (2 synchroniser cycles, 16 settle cycles and 7 x 16 decision cycles), 130 us at 1 MHz. In the power-up testbench the supplies ramp in 10 us and RST_N rises 5 us later, and the time from the start of the ramp to READY is given in the power-up row of the table below. A gain change while READY is high is taken once the gain pins have read the same on two clock edges, and the new tap closes a cycle before the old one opens.

![Power-up, calibration and a 50 mV step at 24 dB](powerup.png)

## Electrical characteristics

Every figure comes from a simulation. The Source column says what was simulated: "extracted op amp" means the op amp is the netlist extracted from its drawn core (capacitance only) and every other block is its schematic with estimated wire loads. Min and max are the least and greatest values over the three corners, and over the seeds, gain settings or supplies where a row has several. Typ is the value at tt, or the mean of the values at tt where there are several. Rows of the specification with a limit give it in the Limit column. A row marked "not run" has no run behind it yet, and its cells are left empty on purpose.

<!-- characteristics: generated by doc/datasheet.py, do not edit -->
<!-- end of generated characteristics -->

The runs named in the tables are these:

<!-- runs: generated by doc/datasheet.py, do not edit -->
<!-- end of generated runs -->

The offset after calibration is a magnitude, the offset before it is signed. The noise figures are estimates from .noise with the 1 kOhm source kept noiseless, since ngspice has no periodic noise analysis. The slew rate and the supply current come from one transient in normal operation at 0 dB with the trim at mid-code, started from the settled state of the corner. The supply current is averaged over 5 us with VIN at VCM, then VIN steps between VCM - 0.4 V and VCM + 0.4 V through its 1 kOhm source with 10 ns edges. The rising output edge starts with a jump of 0.26 to 0.30 V in its first 13 ns and falls back by 0.06 to 0.11 V before it slews (waveforms of the datasheet run at the three corners), while the falling edge slews from the start. Both slew rates are taken from 10% to 90% of the whole edge, so the rising one includes that jump.

## Linear range

The linear range is where the incremental gain stays within 1% of its value at VCM, with the trim at mid-code, at the minimum supply of 3.0 V (swing testbench). The input range is VIN at the same points. "Every corner" is the span that all three corners cover.

<!-- ranges: generated by doc/datasheet.py, do not edit -->
<!-- end of generated ranges -->

At 0 dB the range is narrower, because the NMOS-only input switch stops INP about one body-biased VGS below VDDA and the input pair needs INP above VBE plus the tail's saturation.

## Plots

![Closed-loop response at each gain](gain_curves.png)

![Offset before and after calibration, 20 seeds a corner](offsets.png)

![Input noise at 24 dB](noise.png)

The drawn op amp core, 132.3 by 114.9 um:

![Op amp layout](opamp_layout.png)

The plots are drawn by doc/datasheet.py from the same runs as the tables: the gain curves and the power-up at tt (`signoff sim benches/plots.toml`), the offsets from the trim search with 20 seeds a corner, and the noise spectra from the datasheet runs. The layout picture is drawn by `make layout-picture`.

## Open items

The model rows (the Verilog-A model's bandwidth against the transistors, and the offset drift) and the logic rows (the Verilator bench, the reset test and the OpenROAD flow) are not built yet, so their rows read "not run". BIAS_OK's rising threshold does not yet stay 6 sigma below 3.0 V at every corner (design review R15). The power-up transient of tt seed 2 stops while the supplies ramp, so the power-up rows have no value for that seed. Both stand in signoff/pending.
