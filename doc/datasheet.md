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

The input switch (calsw) connects INP to VIN in normal operation and to VCM during calibration, and connects INN to VOUT (unity reset) or VCM (open window) while the search runs. The level shifters (lsup) take every control from VDDD to VDDA. Their keepers hold each switch in its reset state while VDDD is absent, so VIN, VCM and VOUT are never shorted, and an unequal cross pair with a capacitor from each output to its reset rail sets that state from 0 V of supply on fast and slow ramps alike.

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
| 15 | VOUT and VCM, then VOUT | the decision is taken on the rising edge that starts cycle 15 (an output above VCM clears the bit), FB closes on the same edge and CMN opens on the falling edge |

The next bit is set on the rising edge after cycle 15. INN never floats, because its base current would droop it by tens of mV in half a clock. A half-LSB current is added while CAL is high, so the search ends within half an LSB of zero. After the last decision the selected ladder tap closes instead of FB, CMN opens half a cycle later, and on the next rising edge CAL opens (VIN connects) and READY rises.

With BIAS_OK already high, READY rises on the 130th rising clock edge after RST_N (2 synchroniser cycles, 16 settle cycles and 7 x 16 decision cycles), 130 us at 1 MHz. In the power-up testbench the supplies ramp in 10 us and RST_N rises 5 us later, and the time from the start of the ramp to READY is given in the power-up row of the table below. A gain change while READY is high is taken once the gain pins have read the same on two clock edges, and the new tap closes a cycle before the old one opens.

The power-up at tt from the plots run shows the trim code stepping through the seven decisions, READY rising and the 50 mV input step that follows at 24 dB:

![Power-up, calibration and a 50 mV step at 24 dB](powerup.png)

## Electrical characteristics

The tables of this section were written by `make datasheet` from the sign-off run of revision 87eca2d and the datasheet runs named at its end, before the up-shifters, the bias cell's DL and the settling of the trim and gain benches were changed, and they have not been written again for this revision: its supply-rejection bench no longer finds its DC operating point at slow_cold (listed in signoff/pending). The figures of this revision's CI run are in the README's results. Its mismatch rows moved more than its nominal ones, because the new capacitors and resistor take draws of their own and so change every later device's draw. Every figure comes from a run named in the Run column. The Source column says what was simulated: "extracted op amp" means the op amp is the netlist extracted from its drawn core (capacitance only) and every other block is its schematic with estimated wire loads. Min and max are the least and greatest values over the three corners, and over the seeds, gain settings or supplies where a row has several. Typ is the value at tt, or the mean of the values at tt where there are several. Rows of the specification with a limit give it in the Limit column. A row marked "not run" has no bench yet, and no figure stands in for it.

<!-- characteristics: generated by doc/datasheet.py, do not edit -->
| Parameter | Conditions | Min | Typ | Max | Limit | Unit | Source | Run |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| Input offset after calibration, magnitude | search replayed on DC operating points, worst of the five gains, 20 seeds a corner | 30.77 | 90.48 | 218.3 | at most 400 | uV | extracted op amp | sign-off |
| Input offset after power-up, magnitude | full power-up transient, 24 dB, 2 seeds a corner | 31.62 | 103.6 | 153.5 | at most 400 | uV | extracted op amp | sign-off |
| Input offset before calibration | mid-code, 24 dB, 20 seeds a corner | -4925 | -471.1 | 2374 | none | uV | extracted op amp | datasheet |
| Input offset before calibration, sigma | 20 seeds a corner | 1188 | 1548 | 1948 | none | uV | extracted op amp | sign-off |
| Trim half-range referred to the input, smaller side | 20 seeds a corner | 14.61 | 18.47 | 22.35 | at least 10 | mV | extracted op amp | sign-off |
| Margin of the untrimmed offset inside the trim range | 20 seeds a corner | 12613 | 17304 | 22373 | at least 0 | uV | extracted op amp | sign-off |
| Trim DAC DNL, largest at a major carry | normal operation at 24 dB, no mismatch | 0.0738 | 0.0868 | 0.104 | at most 0.3 | LSB | extracted op amp | sign-off |
| Offset drift after a 27 C calibration | -40 to 100 C, worst of 20 seeds, tt only | 0.256 | 1.33 | 4.49 | stretch, at most 2 | uV/C | model | sign-off |
| Input bias current into VIN | VIN at VCM, normal operation at 0 dB | 4.4 | 6.17 | 6.55 | none | nA | extracted op amp | datasheet |
| Gain error at 1 kHz | each of the five settings, 20 seeds a corner | 7.2e-07 | 0.011 | 0.0436 | at most 0.1 | dB | extracted op amp | sign-off |
| Closed-loop -3 dB bandwidth | 24 dB | 467.9 | 559.9 | 691.2 | at least 300 | kHz | extracted op amp | sign-off |
| Loop phase margin | 0 dB | 70.90 | 74.28 | 76.83 | at least 55 | deg | extracted op amp | sign-off |
| Op amp DC gain | loop gain at 0 dB, ladder and 5 pF as load | 96.62 | 98.36 | 99.82 | none | dB | extracted op amp | datasheet |
| Op amp unity-gain frequency | loop gain at 0 dB | 6.03 | 6.86 | 7.97 | none | MHz | extracted op amp | datasheet |
| Model 24 dB bandwidth against the transistors | same corner | 3.95 | 4.6 | 5.4 | at most 15 | % | model | sign-off |
| Slew rate, rising | 0 dB, 10% to 90% of a 0.8 V step | 3.38 | 5.18 | 7.82 | none | V/us | extracted op amp | datasheet |
| Slew rate, falling | 0 dB, 10% to 90% of a 0.8 V step | 1.58 | 2.27 | 3.35 | none | V/us | extracted op amp | datasheet |
| 24 dB step amplitude error | power-up, calibration and step, no mismatch, tt only | 0.408 | 0.408 | 0.408 | at most 1.16 | % | extracted op amp | sign-off |
| 24 dB step amplitude error | power-up, calibration and step, 2 seeds a corner | 0.322 | 0.474 | 0.515 | at most 1.16 | % | extracted op amp | sign-off |
| Input noise density at 10 kHz | 24 dB, estimated from .noise, tt only | 17.63 | 17.63 | 17.63 | stretch, at most 20 | nV/rtHz | extracted op amp | sign-off |
| Input noise density at 1 kHz | 24 dB, estimated from .noise | 24.63 | 28.43 | 31.34 | none | nV/rtHz | extracted op amp | datasheet |
| Input noise density at 10 kHz | 24 dB, estimated from .noise | 15.97 | 17.63 | 18.92 | none | nV/rtHz | extracted op amp | datasheet |
| Input noise density at 100 kHz | 24 dB, estimated from .noise | 14.97 | 16.33 | 17.41 | none | nV/rtHz | extracted op amp | datasheet |
| VDDA rejection referred to the input | 1 kHz, 0 dB | 82.82 | 84.25 | 85.20 | none | dB | extracted op amp | datasheet |
| VDDA rejection referred to the input | 10 kHz, 0 dB | 62.84 | 64.25 | 65.91 | none | dB | extracted op amp | datasheet |
| VDDA rejection referred to the input | 100 kHz, 0 dB | 42.84 | 44.25 | 45.91 | none | dB | extracted op amp | datasheet |
| Power-up to READY | 1 MHz clock, supplies ramped in 10 us, 2 seeds a corner | 144.5 | 144.5 | 144.5 | at most 200 | us | extracted op amp | sign-off |
| Analog supply current | after READY in the power-up transient, 2 seeds, tt only | 80.88 | 80.88 | 80.88 | at most 220 | uA | extracted op amp | sign-off |
| Analog supply current | normal operation, VIN at VCM | 55.14 | 80.31 | 112.9 | none | uA | extracted op amp | datasheet |
| Bias start-up after VDDA passes 90% | 1 us and 1 ms ramps | 0 | 1.37 | 4.11 | at most 20 | us | extracted op amp | sign-off |
| Largest npn13G2 collector-emitter voltage | stress run at VDDA 3.0 and 3.6 V | 1.09 | 1.17 | 1.24 | at most 1.5 | V | extracted op amp | sign-off |
| Largest reverse VBE of the input pair | stress run at VDDA 3.0 and 3.6 V | 0.889 | 1.11 | 1.32 | at most 1.6 | V | extracted op amp | sign-off |
| VOUT beyond VCM on the driven side, VIN at a rail | 0 and 24 dB, VDDA 3.0 and 3.6 V | 0.589 | 0.971 | 1.37 | at least 0.2 | V | extracted op amp | sign-off |
| VIN current with VDDD off | VIN 1 V above VCM, VDDA 3.0 and 3.6 V | 5.0e-06 | 5.0e-06 | 5.4e-06 | at most 1 | uA | extracted op amp | sign-off |
| Logic bench failures | Verilator bench around a model of the analog, tt only | 0 | 0 | 0 | at most 0 |  | RTL | sign-off |
| Unknown outputs after reset | Icarus reset test, tt only | 0 | 0 | 0 | at most 0 |  | RTL | sign-off |
| Setup slack of the routed logic | slow and fast corners, 5% derate, tt only | 298.9 | 298.9 | 298.9 | at least 0 | ns | routed logic | sign-off |
| Hold slack of the routed logic | slow and fast corners, 5% derate, tt only | 0.13 | 0.13 | 0.13 | at least 0 | ns | routed logic | sign-off |
| Router violations | routed logic, tt only | 0 | 0 | 0 | at most 0 |  | routed logic | sign-off |

- Input offset after power-up, magnitude (offset_powerup): no value at tt seed 2. The sign-off run then keeps no value of the row, so the figures above are those printed in the logs of its other runs.
- 24 dB step amplitude error (function_every_corner): no value at tt seed 2. The sign-off run then keeps no value of the row, so the figures above are those printed in the logs of its other runs.
- Power-up to READY (ready_time): no value at tt seed 2. The sign-off run then keeps no value of the row, so the figures above are those printed in the logs of its other runs.
- Analog supply current (supply_current): no value at tt seed 2. The sign-off run then keeps no value of the row, so the figures above are those printed in the logs of its other runs.
<!-- end of generated characteristics -->

The runs named in the tables are these:

<!-- runs: generated by doc/datasheet.py, do not edit -->
- sign-off: `signoff run signoff/gridtrim.toml` at revision 87eca2d, every row with its locked sample count.
- datasheet: `signoff sim benches/datasheet.toml` at revisions 8d3580f and c425756, with psrr, noise_spectrum, openloop, slew, swing at each corner without mismatch and trim_search with 20 seeds a corner. CPU minutes of the benches and of the seeds: tt 1.9 and 7.0, slow_cold 2.5 and 6.5, fast_hot 1.6 and 6.8.
- plots: `signoff sim benches/plots.toml curves` and `waves` at tt at revision 271aa04, 2.3 CPU minutes.
- The sign-off and datasheet runs share 213 points (offset_after_cal, offset_untrimmed_inside, output_high_0db, output_high_12db, output_high_18db, output_high_24db, output_high_6db, output_low_0db, output_low_12db, output_low_18db, output_low_24db, output_low_6db, trim_range, untrimmed_sigma), and agree at every one.
<!-- end of generated runs -->

The offset after calibration is a magnitude, the offset before it is signed. The noise figures are estimates from .noise with the 1 kOhm source kept noiseless, since ngspice has no periodic noise analysis. The slew rate and the supply current come from one transient in normal operation at 0 dB with the trim at mid-code, started from the settled state of the corner. The supply current is averaged over 5 us with VIN at VCM, then VIN steps between VCM - 0.4 V and VCM + 0.4 V through its 1 kOhm source with 10 ns edges. The rising output edge starts with a jump of 0.26 to 0.30 V in its first 13 ns and falls back by 0.06 to 0.11 V before it slews (waveforms of the datasheet run at the three corners), while the falling edge slews from the start. Both slew rates are taken from 10% to 90% of the whole edge, so the rising one includes that jump.

## Supply monitor

BIAS_OK rises once the bias core conducts and VDDA passes the monitor's rising threshold, and falls again when VDDA drops below its falling threshold, about 100 mV lower. Calibration and READY wait for it, and a falling edge after READY restarts the calibration. The monitor bench sweeps VDDA up and down in 1 mV DC steps on the bias cell with the down-shifter as its load, 20 seeds a corner. The rising edge must keep its mean plus 6 sigma below 3.0 V, so that every part calibrates at the minimum supply, and the falling edge its mean minus 6 sigma above the headroom floor. The floor is the lowest VDDA at which the offset after calibration, calibrated at that supply with the comparator's share and read there and at 3.0 V, stays under 400 uV at slow_cold over 20 seeds. It is 2.45 V in the record of revision cac351f ("Headroom floor", where every seed fails at 2.40 V because the NMOS-only input switch drops the pair's base current), and it was 2.60 V on the draws of an earlier netlist, where one seed moved two codes at 2.55 V. The rows take the higher figure, 2.60 V. The table below comes from the monitor bench of the CI run of revision 28600bf, written by doc/datasheet.py from that run's values.

<!-- monitor: generated by doc/datasheet.py, do not edit -->
| Corner | Rising, mean (V) | Rising, sigma (mV) | Rising, mean + 6 sigma (V) | Falling, mean (V) | Falling, sigma (mV) | Falling, mean - 6 sigma (V) | Hysteresis of the means (mV) |
| --- | --- | --- | --- | --- | --- | --- | --- |
| tt | 2.800 | 69.9 | 3.220 | 2.700 | 67.4 | 2.296 | 100 |
| slow_cold | 2.786 | 59.1 | 3.141 | 2.686 | 56.9 | 2.345 | 100 |
| fast_hot | 2.812 | 82.6 | 3.308 | 2.713 | 79.7 | 2.234 | 99 |
<!-- end of generated monitor -->

Neither edge meets its rule yet, so the monitor's rows stand in signoff/pending (design review R15). The spread of 57 to 83 mV comes mostly from the single npn13G2 unit of the reference and its PMOS copy of PB, times about 2.6 from the reference to the supply. Three redesigns are recorded in Design failures, "Supply monitor redesign not landed". The best of them, a comparator of four npn13G2 units against 32, reached 2.978 to 3.015 V for the rising edge and 2.667 to 2.697 V for the falling one on 20 seeds a corner, but stopped the start-up bench at the comparator's flip and was not landed.

## Linear range

The linear range is where the incremental gain stays within 1% of its value at VCM, with the trim at mid-code, at the minimum supply of 3.0 V (swing testbench). The input range is VIN at the same points. "Every corner" is the span that all three corners cover.

<!-- ranges: generated by doc/datasheet.py, do not edit -->
| Gain | Input, tt (V) | Input, every corner (V) | Output, tt (V) | Output, every corner (V) |
| --- | --- | --- | --- | --- |
| 0 dB | 0.67 to 2.06 | 0.77 to 1.97 | 0.67 to 2.06 | 0.77 to 1.97 |
| 6 dB | 0.78 to 2.06 | 0.79 to 1.97 | 0.07 to 2.63 | 0.08 to 2.44 |
| 12 dB | 1.14 to 1.86 | 1.15 to 1.85 | 0.09 to 2.92 | 0.09 to 2.91 |
| 18 dB | 1.32 to 1.68 | 1.33 to 1.67 | 0.10 to 2.89 | 0.12 to 2.88 |
| 24 dB | 1.41 to 1.59 | 1.41 to 1.59 | 0.12 to 2.87 | 0.15 to 2.85 |
<!-- end of generated ranges -->

At 0 dB the range is narrower, because the NMOS-only input switch stops INP about one body-biased VGS below VDDA and the input pair needs INP above VBE plus the tail's saturation.

## Plots

The closed-loop response at each gain, at tt from the plots run:

![Closed-loop response at each gain](gain_curves.png)

The offset of each seed before calibration and after the search at the three corners, from the trim search of the datasheet run. The dashed lines mark the smallest trim half-range of each corner, and the red line the specification's 400 uV.

![Offset before and after calibration, 20 seeds a corner](offsets.png)

The input noise at 24 dB at the three corners, from the noise spectra of the datasheet run (estimates from .noise):

![Input noise at 24 dB](noise.png)

The drawn op amp core, 132.3 by 114.9 um, as placed by layout/opamp.py and pictured by `make layout-picture`:

![Op amp layout](opamp_layout.png)

## Behavioural model

model/gridtrim.va is a Verilog-A model of the whole amplifier for system simulation (compiled by OpenVAF, continuous time only). It has three pins (VIN, VCM, VOUT) and reads like its equations. The input offset is the untrimmed offset plus the trim DAC's step times (code - 64), each with first and second temperature terms, less half a step while the centring cell is on. The op amp is a two-pole amplifier (A0, gain-bandwidth, output pole) that saturates softly. The selected tap sets the feedback factor, codes 5 to 7 selecting 24 dB as the logic does, and one soft clip holds VOUT inside the output limits and inside the input reach taken through the gain.

The model bench fits it at each corner from block runs of the same netlist as every other row (extracted op amp, other blocks schematic): the open-loop response at 0 dB, each tap's feedback factor and gain at 1 kHz, the offset at both codes of every major carry of the DAC, and the linear range at 0 and 24 dB. It then compares the model's 24 dB bandwidth with the transistors' own sweep. The fitted values below are from the sign-off run of revision 87eca2d:

| Parameter | tt | slow_cold | fast_hot | Unit |
|---|---|---|---|---|
| A0 | 102.4 | 107.0 | 98.8 | dB |
| Gain-bandwidth | 8.35 | 7.05 | 10.17 | MHz |
| Output pole | 33.2 | 34.5 | 31.3 | MHz |
| Gain at 24 dB, 1 kHz | 15.788 | 15.793 | 15.782 | V/V |
| Untrimmed offset, no mismatch | -21.0 | -32.9 | 10.9 | uV |
| Trim step | 295.4 | 247.4 | 344.4 | uV |
| Trim DNL, largest | 0.087 | 0.104 | 0.074 | LSB |
| Input reach at 0 dB | 0.67 to 2.33 | 0.77 to 1.97 | 0.57 to 2.70 | V |
| Output limits at 24 dB | 0.13 to 3.17 | 0.10 to 2.89 | 0.14 to 3.44 | V |
| 24 dB bandwidth, transistors / model | 559.9 / 534.1 | 467.8 / 449.3 | 691.0 / 653.7 | kHz |

The linear range here is at each corner's own supply, so it is wider than the table above at 3.0 V. The model's bandwidth is 4 to 5% below the transistors' at every corner, inside the 15% that the specification allows.

The drift row comes from the model too. Each seed's untrimmed offset and trim step are taken from block DC runs at -40, 27 and 100 C, the model is calibrated at 27 C by its own search and then swept over temperature. Six of the 20 seeds drift by more than the 2 uV/C of the stretch row, because the trim step is only about 75% PTAT while the untrimmed offset is close to PTAT (Design failures, "Offset drift above 2 uV/C"). "Offset drift on the model, fine temperature sweep" holds the same record over a finer sweep, and "Long mismatch record of the calibration on the model" a record of 2000 calibrations a corner on the model.

## Open items

The tables of the electrical characteristics are from the runs of revision 87eca2d, as said there, because the supply-rejection bench fails at slow_cold on this revision. BIAS_OK's edges do not yet keep 6 sigma inside the window from the headroom floor to 3.0 V at every corner (design review R15, three attempts recorded). The offset drift misses its stretch row, as described above. Both stand in signoff/pending.
