# gridtrim-pga

gridtrim-pga is a closed-loop programmable-gain amplifier on IHP SG13G2. It sits between a monitor-photodiode transimpedance stage and a diagnostics ADC, amplifies VIN about the common mode VCM by 0, 6, 12, 18 or 24 dB, and trims its own input offset at power-up to within 0.4 mV. An npn13G2 op amp with a class-AB output drives 5 pF; its linear output range at each gain is in the table below. An rppd ladder from VOUT to VCM feeds one tap back to the inverting input. A 7-bit current DAC between the first-stage loads, a clocked comparator and a successive-approximation search in 1.2 V SystemVerilog set the trim. Each output device of the op amp has its own Miller capacitor in series with a triode hv MOS whose overdrive copies that device's, so the nulling resistance follows 1/gm of the device it compensates over the corners.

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

The table gives the worst figure of each row over the runs named beside it, with the sample counts of the locked rows. "CI run" is the whole `signoff run signoff/gridtrim.toml` that `make test` made inside .ci/run on a clean clone of revision 28600bf; it ended SIGNOFF OPEN, with only the supply monitor's rows and goals open. In every run the op amp is the netlist extracted from its drawn core (build/gds/opamp.gds, drawn by layout/opamp.py), and the other blocks are schematics with estimated wire loads.

| Row | Limit | tt | slow_cold | fast_hot | Run |
|---|---|---|---|---|---|
| Input offset after calibration, trim replay, worst gain (uV) | at most 400 | 182.9 | 148.7 | 211.6 | CI run, 20 seeds |
| Input offset after power-up, 24 dB (uV) | at most 400 | 26.2 | 111.8 | 176.5 | CI run, seeds 1 and 2 |
| Trim half-range, smaller side (mV) | at least 10 | 17.43 | 14.37 | 20.59 | CI run, 20 seeds |
| Untrimmed offset inside the trim range, margin (uV) | at least 0 | 14924 | 12624 | 17217 | CI run, 20 seeds |
| Untrimmed offset sigma (uV), stretch | printed | 1284 | 992 | 1608 | CI run, 20 seeds |
| Phase margin at 0 dB into 5 pF (deg) | at least 55 | 74.3 | 76.8 | 70.9 | CI run |
| Bandwidth at 24 dB (kHz) | at least 300 | 559.9 | 467.9 | 691.2 | CI run |
| Gain error at 1 kHz, worst setting (dB) | at most 0.1 | 0.041 | 0.038 | 0.044 | CI run, 20 seeds |
| Power-up to READY (us) | at most 200 | 144.5 | 144.5 | 144.5 | CI run, seeds 1 and 2 |
| npn13G2 VCE, largest, at 3.0 / 3.6 V (V) | at most 1.5 | 1.13 / 1.21 | 1.17 / 1.27 | 1.08 / 1.17 | CI run |
| Reverse VBE of the input pair, at 3.0 / 3.6 V (V) | at most 1.6 | 1.13 / 1.27 | 1.17 / 1.26 | 1.03 / 1.33 | CI run |
| Analog supply current at 3.3 V (uA) | at most 220 | 83.3 | | | CI run, seeds 1 and 2 |
| 24 dB step amplitude error, typical run (%) | at most 1.16 | 0.41 | | | CI run (make typ) |
| 24 dB step amplitude error, every corner (%) | at most 1.16 | 0.46 | 0.43 | 0.50 | CI run, seeds 1 and 2 |
| Bias start-up after the supply passes 90%, both supply and temperature ends (us) | at most 20 | 3.42 | 4.11 | 2.91 | CI run, worst of 1 us and 1 ms ramps at 3.0 and 3.6 V, -40 and 100 C |
| Input noise at 10 kHz, 24 dB (nV/rtHz), stretch | at most 20 | 17.6 | | | CI run |
| VOUT on the driven side with VIN at a rail, at 3.0 / 3.6 V (V) | at least 0.2 | 0.71 / 1.24 | 0.59 / 1.12 | 0.84 / 1.37 | CI run |
| VIN leakage with VDDD off, at 3.0 / 3.6 V (uA) | at most 1 | 5.0e-6 / 5.0e-6 | 5.0e-6 / 5.0e-6 | 5.4e-6 / 5.4e-6 | CI run |
| BIAS_OK rising threshold, mean plus 6 sigma (V) | at most 3.0 | 3.22 (not met) | 3.14 (not met) | 3.31 (not met) | CI run, monitor bench, 20 seeds |
| BIAS_OK falling threshold, mean minus 6 sigma (V) | at least 2.60, the headroom floor | 2.30 (not met) | 2.34 (not met) | 2.23 (not met) | CI run, monitor bench, 20 seeds |
| Headroom floor (V) | | | 2.45 | | make floor at revision cac351f, 20 seeds |
| Model 24 dB bandwidth against the transistors (%) | at most 15 | 4.60 | 3.95 | 5.40 | CI run, model bench |
| Trim DAC DNL, largest at a major carry (LSB), project row | at most 0.3 | 0.087 | 0.104 | 0.074 | CI run, model bench's block runs |
| Offset drift after a 27 C calibration (uV/C), stretch | at most 2 | 3.15 (not met, 18 of 20 seeds) | | | CI run, model |
| Logic bench, failed checks | at most 0 | 0 | | | CI run, RTL alone |
| Reset test, unknown output bits | at most 0 | 0 | | | CI run, RTL alone |
| Setup / hold slack of the routed logic, slow and fast corners, 5% derate (ns) | at least 0 | 298.92 / 0.130 | | | CI run, OpenROAD flow |
| Router violations | at most 0 | 0 | | | CI run, OpenROAD flow |

Every power-up transient now runs to its end. Below about 1 V of VDDA the up-shifters' latches and the bias cell's hold node DL had no DC path, regenerated or were pulled below ground, and stopped the simulation. Each up-shifter now has an unequal cross pair and 54 fF from each output to its reset rail, which add no static current, and DL is pulled up by 3.47 Mohm of rppd, which costs 0.84 to 1.0 uA while DL is low (design review R23; Design failures, "Up-shifters that powered up in either state" and "Bias cell: DL pulled below ground on the supply ramp"). VCM and VIN's source ramp with VDDA in every deck that ramps the supplies, and each trim or gain sample settles in its own run folder from its own DC solution, so no run reads a file that another wrote. The VIN leakage is mostly the simulator's 1 TOhm shunt on every node.

The supply monitor is a window. BIAS_OK must rise below 3.0 V on every part (mean plus 6 sigma) and must not fall above the headroom floor (mean minus 6 sigma), the lowest VDDA at which a calibration made there still leaves under 400 uV there and at 3.0 V. Its edges are 2.79 to 2.81 V (rising) and 2.69 to 2.71 V (falling) on average, with about 100 mV of hysteresis, but their sigma of 57 to 83 mV misses both rules, and the monitor's rows stand in signoff/pending after three recorded redesigns (design review R15; Design failures, "Supply monitor redesign not landed"). The floor is 2.45 V on the draws of this revision, where every seed fails at 2.40 V because the NMOS-only input switch drops the pair's base current; on the draws of an earlier netlist one seed moved two codes at 2.55 V and set it at 2.60 V, which the rows keep.

The drift row is a stretch row and gates nothing; 7 of the 18 seeds that ran are above 2 uV/C, because the trim step is only about 75% PTAT (Design failures, "Offset drift above 2 uV/C"), and two seeds (16 and 20) gave no figure because one operating point of the drift bench did not converge. It stands in signoff/pending. The four planted faults (a light bit in the trim DAC, a start-up pull-up tied off, CMN opening a cycle early in the logic, and a Miller capacitor on the wrong node in the drawn core) were each caught in the same CI run, by the trim DNL row, the start-up row, the logic bench and LVS. The op amp's own sign-off, `signoff run signoff/opamp.toml` (DRC, LVS, extraction and the loop bench at three corners), ended SIGNOFF PASS in the same CI run: a core of 132.3 by 114.9 um.

Linear output range at VDDA = 3.0 V, where the incremental gain leaves 1% of its value at VCM (CI run, swing bench):

| Gain | tt | slow_cold | fast_hot |
|---|---|---|---|
| 0 dB | 0.67 to 2.06 V | 0.77 to 1.97 V | 0.57 to 2.17 V |
| 6 dB | 0.07 to 2.63 V | 0.08 to 2.44 V | 0.07 to 2.83 V |
| 12 dB | 0.09 to 2.92 V | 0.08 to 2.92 V | 0.09 to 2.91 V |
| 18 dB | 0.10 to 2.89 V | 0.09 to 2.90 V | 0.12 to 2.88 V |
| 24 dB | 0.12 to 2.87 V | 0.11 to 2.88 V | 0.15 to 2.85 V |

At 0 dB the NMOS-only input switch stops INP about one body-biased VGS below VDDA, and the pair needs INP above VBE plus the tail's saturation, which sets the narrower range.

.ci/run of revision 28600bf took 1047 s of wall time on this machine's 8 cores and 108.3 CPU minutes, against 120 for a 2-core machine. Against the 96.2 CPU minutes of the run of d16e377 it adds the monitor bench (60 DC sweeps), the start-up row and its planted fault at twelve supply and temperature ends in place of three, and a DC solution of its own for each trim and gain sample, and it saves on the start-up bench's 1 ms ramp.

Rows that are not met, and every part not built yet, stand in signoff/pending with their best figure and reason. Under doc/, the Datasheet gives the electrical characteristics over the three corners, Crossing corners records `make crossings` (outside CI), Power-up on a 1 ms supply ramp records `make slow-ramp` (outside CI), Headroom floor records `make floor` (outside CI), the two long records on the model record `make drift` and `make mc-long` (outside CI), Design review keeps the review's cases with the runs that cover them, and Design failures lists the failures met on the way with their causes and fixes. The README under layout/ describes the drawn op amp, and the one under flow/ the logic's flow.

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

The logic is checked on its own in two benches. The logic bench (Verilator) runs rtl/calctl.sv against a behavioural op amp, trim DAC and comparator, and follows a reference of the sequence above cycle by cycle. It calibrates 300 offsets across and beyond the trim range and disturbs the sequence in every phase with BIAS_OK drops, RST_N pulses, a stopped clock and gain changes. It checks the final code, READY on exactly the 130th rising edge after the start, that INN is held after every clock edge by a switch that also held it before the edge, and that no tap is closed while a decision runs. The reset test (Icarus) starts with every pin and flop unknown and fails on any output bit that is unknown once RST_N is low. Note that RST_N itself closes FB and opens CMN and the taps at one instant, so on a reset the hand-over rests on the switch delays rather than on the logic.

## Tools and commands

The project needs ngspice 45 with the IHP SG13G2 kit under PDK_ROOT, Icarus Verilog (for d_cosim and the reset test), Verilator 5 (the logic bench), OpenVAF (the Verilog-A model), OpenROAD-flow-scripts under FLOW_HOME with OpenROAD and Yosys (the logic's flow), KLayout's Python module (the drawn core), Magic and Netgen (the sign-off's extraction and LVS), Python 3 with numpy, matplotlib and pytest, and `signoff`, the sign-off command installed on this machine. SciPy is not installed here, so the fits are written with numpy alone. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending, which is the state of this revision.

```
make typ     # the whole amplifier on transistors at 27 C: power-up, calibration, a 24 dB step
make test    # the pytest tests and the whole signoff run, then signoff/pending (what .ci/run calls)
```

Other targets: `make corners` and `make mc SEEDS=20` run every bench at each corner, without and with mismatch; `make core` draws the op amp, checks its rule margins, runs its own sign-off and then the stability, bandwidth and trim benches on its extracted netlist; `make crossings` runs each block's shortest bench at the eight crossing corners and writes doc/crossings.md; `make slow-ramp` runs the power-up on a 1 ms VDDA ramp at slow_cold and fast_hot; `make datasheet` runs the characterisation benches of benches/datasheet.toml at the three corners and the plot benches at tt, and writes the tables and plots of doc/datasheet.md from them and from the last sign-off run's values; `make logic` runs the reset test, the logic bench and the OpenROAD flow (`make flow` alone); `make model` compiles the Verilog-A model and runs the model bench at the three corners; `make drift` and `make mc-long` run the long records on the model and write them under doc/ ("Offset drift on the model, fine temperature sweep" and "Long mismatch record of the calibration on the model") whether they pass or not. `make floor` steps VDDA down from 3.0 V in 50 mV steps at slow_cold over 20 seeds, calibrates and reads the offset at each supply and at 3.0 V, and writes the headroom floor into doc/ ("Headroom floor"); `make settle-zero` settles the reset state from zero on a 1 us ramp on 20 seeds a corner, all three outside CI.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one leaf a file (bias, opamp, ladder, calsw, trimdac, comparator, lsup, lsdown, logicdrv), and the levels above them, pga_analog and gridtrim |
| rtl/ | calctl.sv, the calibration and gain logic |
| model/ | gridtrim.va, the Verilog-A model of the amplifier, and fit.py, its fit to block runs and the runs of the compiled model |
| flow/ | the OpenROAD flow of the logic: configuration, constraints and the script that runs it and reads its slack |
| benches/ | ngspice decks, the command benches (the trim replay, gain, stability; settled.py settles each mismatch sample in its own run folder from its own DC solution, or from its own ramp from zero where that fails), the logic bench and reset test (logic/, run by logic_bench.py and reset_test.py) and the configurations of the runs kept outside CI |
| layout/ | the op amp's drawing on the kit's PCells (opamp.py), the project's own rule margins (rule_margins.py) and the picture's generator |
| signoff/ | the configurations (gridtrim.toml for the whole amplifier, opamp.toml for the drawn core), the copies of the locked limits and the pending list |
| tests/ | pytest tests, with their inputs in tests/cases/ |
| doc/ | the datasheet, design review, failure notes, the crossing and 1 ms ramp records with their generators, and the plots |
