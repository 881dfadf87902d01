# gridtrim-pga

gridtrim-pga is a closed-loop programmable-gain amplifier on IHP SG13G2. It sits between a monitor-photodiode transimpedance stage and a diagnostics ADC, amplifies VIN about the common mode VCM by 0, 6, 12, 18 or 24 dB, and trims its own input offset at power-up to within 0.4 mV. An npn13G2 op amp with a rail-to-rail class-AB output drives 5 pF. An rppd ladder from VOUT to VCM feeds one tap back to the inverting input. A 7-bit current DAC between the first-stage loads, a clocked comparator and a successive-approximation search in 1.2 V SystemVerilog set the trim. Each output device of the op amp has its own Miller capacitor in series with a triode hv MOS whose overdrive copies that device's, so the nulling resistance follows 1/gm of the device it compensates over the corners.

```
                 VDDA 3.0-3.6 V                         VDDD 1.2 V
   bias ---- NB PB NC PC ----+-----------+         calctl (rtl/calctl.sv)
     |                       |           |         clk, rst_n, gain[2:0]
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

## Results

The table gives the worst figure of each row over the runs named beside it, with the sample counts of the locked rows. Every figure is from the schematic (every analog block as transistors, with junction areas and estimated wire loads), none from an extracted layout, because the core is not drawn yet.

| Row | Limit | tt | slow_cold | fast_hot | Run |
|---|---|---|---|---|---|
| Input offset after calibration, trim replay, worst gain (uV) | at most 400 | 195.2 | 148.8 | 187.5 | signoff run, 20 seeds |
| Input offset after power-up, 24 dB (uV) | at most 400 | 83.7 | 77.6 | 101.8 | signoff run, seeds 1 and 2 |
| Trim half-range, smaller side (mV) | at least 10 | 17.96 | 14.86 | 21.14 | signoff run, 20 seeds |
| Untrimmed offset inside the trim range, margin (uV) | at least 0 | 12641 | 10472 | 14836 | signoff run, 20 seeds |
| Untrimmed offset sigma (uV), stretch | printed | 1943 | 1478 | 2467 | signoff run, 20 seeds |
| Phase margin at 0 dB into 5 pF (deg) | at least 55 | 68.0 | 66.5 | 66.9 | signoff run |
| Bandwidth at 24 dB (kHz) | at least 300 | 563.9 | 467.1 | 699.4 | signoff run |
| Gain error at 1 kHz, worst setting (dB) | at most 0.1 | 0.046 | 0.044 | 0.049 | signoff run, 20 seeds |
| Power-up to READY (us) | at most 200 | 144.5 | 144.5 | 144.5 | signoff run, seeds 1 and 2 |
| npn13G2 VCE, largest, at 3.0 / 3.6 V (V) | at most 1.5 | 1.27 / 1.27 | 1.27 / 1.33 | 1.27 / 1.27 | signoff run |
| Analog supply current at 3.3 V (uA) | at most 220 | 69.8 | | | signoff run, seeds 1 and 2 |
| 24 dB step amplitude error, typical run (%) | at most 1.16 | 0.41 | | | signoff run (make typ) |
| 24 dB step amplitude error, every corner (%) | at most 1.16 | 0.41 | 0.44 | 0.47 | signoff run, seeds 1 and 2 |
| Bias start-up after the supply passes 90% (us) | at most 20 | | 4.07 | | signoff run, worst of 1 us and 1 ms ramps |
| Input noise at 10 kHz, 24 dB (nV/rtHz), stretch | at most 20 | 20.2 (unmet) | 18.1 | 21.9 | signoff run at tt, signoff sim noise at the others |
| VOUT on the driven side with VIN at a rail, at 3.0 / 3.6 V (V) | at least 0.2 | 0.68 / 1.21 | 0.57 / 1.10 | 0.80 / 1.33 | signoff run |
| VIN leakage with VDDD off, at 3.0 / 3.6 V (uA) | at most 1 | 5.0e-6 / 5.0e-6 | 5.0e-6 / 5.0e-6 | 5.1e-6 / 5.1e-6 | signoff run |
| Model bandwidth against transistors, drift, logic bench, reset test, OpenROAD flow | | not built | | | signoff/pending |

"signoff run" is the whole `signoff run signoff/gridtrim.toml` that `make test` makes, on this revision (it ends SIGNOFF OPEN, and .ci/run took 22.6 and 26.4 minutes in two runs on clean clones). "signoff sim" figures are single runs of one bench, without mismatch, on this revision. The VIN leakage is mostly the simulator's 1 TOhm shunt on every node (Design failures, "Timestep too small in the bias core").

Rows that are not met, and every part not built yet, stand in signoff/pending with their best figure and reason. Under doc/, Power-up on a 1 ms supply ramp records `make slow-ramp` (outside CI), Design review keeps the review's cases with the runs that cover them, and Design failures lists the failures met on the way with their causes and fixes.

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
| VDDA, VDDD, VSS | supply | | 3.0 to 3.6 V, 1.08 to 1.32 V, common ground |

## Calibration

While RST_N or BIAS_OK is low the amplifier is a unity follower of VCM with the trim at mid-code. Once both are high, the logic waits 16 clocks and then takes seven decisions of 16 clocks each, MSB first. In each decision the amplifier is first reset in unity feedback, then INN is moved from VOUT to VCM (CMN closes half a clock before FB opens, so INN never floats) and the first stage integrates the residual offset on its Miller capacitors. The comparator reads VOUT against VCM at the end of the window, and an output above VCM clears the bit under test. A half-LSB current is added while CAL is high, so the search ends within half an LSB of zero. After the last decision the selected tap closes before CMN opens, VIN is connected and READY rises, about 150 us after RST_N at tt.

## Tools and commands

The project needs ngspice 45 with the IHP SG13G2 kit under PDK_ROOT, Icarus Verilog (for d_cosim), Python 3 with pytest, and `signoff`, the sign-off command installed on this machine. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending, which is the state of this revision.

```
make typ     # the whole amplifier on transistors at 27 C: power-up, calibration, a 24 dB step
make test    # the pytest tests and the whole signoff run, then signoff/pending (what .ci/run calls)
```

Other targets: `make corners` and `make mc SEEDS=20` run every bench at each corner, without and with mismatch; `make slow-ramp` runs the power-up on a 1 ms VDDA ramp at slow_cold and fast_hot; `make datasheet` redraws the plots in doc/ from runs at tt.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one leaf a file (bias, opamp, ladder, calsw, trimdac, comparator, lsup, lsdown, logicdrv), and the levels above them, pga_analog and gridtrim |
| rtl/ | calctl.sv, the calibration and gain logic |
| benches/ | ngspice decks, the trim-search replay (trim_search.py) and the configurations of the runs kept outside CI |
| signoff/ | the configuration, the copy of the locked limits and the pending list |
| tests/ | pytest tests, with their inputs in tests/cases/ |
| doc/ | design review, failure notes, the 1 ms ramp record and the plots with their generator |
