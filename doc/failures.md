# Design failures

Each entry is a failure met while the first-cut circuit was brought up, with its cause and the fix that went in.

## Trim DAC, 0.5 LSB step at the MSB

The first DAC drew each bit as one device of 2^k times the unit width. The 63 to 64 transition at tt moved the output by 124 uV against a 243 uV mean step, because the narrow LSB devices (0.5 um) carry more current per micron than the wide MSB device. Every bit is now drawn as 2^k fingers of the 0.5 um unit, and the same transition gives 288 uV against 288 uV (stand-alone DAC deck with the op amp in unity gain, tt).

## Trim search, open-loop operating points that do not converge

The replay first solved each decision as a DC operating point of the open window (INP and INN on VCM, loop open). With VOUT on a rail, ngspice stopped with "timestep too small" after gmin and source stepping, and optran's supply ramp only helped for some codes (seed 1 at tt failed on its sixth decision). Each decision is now the sign of VOUT - VCM in the unity reset that opens the decision, which converges at every code; the window only integrates that offset. For the same seeds at tt the replay and the power-up transient end on the same codes (57 and 77).

## Trim search, offsets quantised to 10 uV

ngspice's `echo` of a node voltage prints six digits, so VOUT and VCM near 1.5 V came back in 10 uV steps and the 0 dB offset read exactly -50.00 uV. The difference is now formed inside ngspice before it is printed.

## Input noise of 42 nV/rtHz at 24 dB

The first .noise run at tt gave 42 nV/rtHz at 10 kHz against the 20 nV stretch goal. Most of it was flicker noise of the bias cell's 2u by 2u NB reference diode, copied by the 5 uA class-AB control sink in the op amp, which is the one NB-fed source whose current no other device shares. An RC filter on the bias outputs (400 kOhm, 1 pF) was tried and removed: its pole sits at 400 kHz, so it filtered nothing at 10 kHz and its resistor added 9 nV/rtHz. The reference diode is now 6u by 6u, the class-AB control currents are 2.5 uA from longer devices, and the bleed sinks are 1.2u by 4u. The figure is 20.2 nV/rtHz (signoff sim noise, tt, schematic).

## ngspice control blocks

Two bench bugs cost runs. A `>` inside `let` is taken as an output redirect, so the code read back from the trim bits was empty until the comparisons were written with `gt`. `meas` does not work on a noise analysis, so the noise bench runs a single frequency point and reads `inoise_spectrum` directly.

## Bias start-up too slow under the trim DAC's load

With the start-up bench loading the bias with a 5 pF capacitor alone, start_us read well inside 20 us. In the full amplifier the trim DAC's 128 current sources hang several pF on PB and PC, and at slow_cold NB reached 95% of its value only 19.8 us after VDDA (the 200 um kick devices could not pull PB and PC down faster). The trim replay, which starts its transient at zero, then decided on an amplifier without bias. The kick devices are now 20 um long, which gives 3.4 us at slow_cold and 1.7 us at fast_hot (3.6 V) with collectors at most 1.05 V, and the start-up bench loads the bias with the real op amp, trim DAC and comparator in their reset state (signoff sim startup, slow_cold: 4.07 us).

## Timestep too small in the bias core

After the kick devices were shortened, the stress transient at fast_hot (3.6 V) stopped at 5.1 us with "timestep too small" on the core npn, and the AC benches at slow_cold ended their operating-point transient in NaN. The waveforms up to that point are smooth, and the same deck runs through with a 1 ns step limit, so this is the solver and not the circuit. The node voltages of the thermal and substrate nodes inside the npn model float on 1 GOhm or less, and a 1 TOhm shunt on every node (rshunt) lets both runs through. It adds at most 3.6 pA to any node, which is 2.5 pA in the VIN leakage figure.

## AC operating point from a transient

The gain, bandwidth and noise decks first found their operating point with ngspice's transient operating point (optran) from zero. At slow_cold it ended in NaN with stepped supplies. With other ways of starting it, the 24 dB bandwidth at slow_cold read 365, 398, 411 and 433 kHz, and in one trial 17 kHz with node voltages that matched the conducting point within 1 mV. ngspice keeps the matrix of the last transient step as the operating point, so none of these is a settled DC solution. The decks now give starting guesses (nodesets) for the shifters' outputs, the bias core and the trim DAC's steering nodes, and the DC solution converges by gmin stepping with gmin at 1e-15. The same run gives 456.7 kHz. Under mismatch this still failed in 13 of 20 samples at slow_cold, with source stepping stuck near VDDA = 1.05 V in the bias start-up. The gain bench, the one that runs mismatch samples, now settles each setting with a 20 us transient from zero (supplies ramped in 1 us, as at power-up) and seeds the DC solution with every node voltage at its end, which then converges at once (20 of 20 at slow_cold, worst error 0.044 dB). The transient fallback is off in all three benches, so a failed DC solution gives no figure. The bandwidth and noise decks print their figure only when the gain at the setting is within 0.2 dB of 24 dB.

## Input-pair VCE during a gain change

The stress run at fast_hot (3.6 V) gave vce_max_v = 1.475 V. The collector of an input that is cut off by the overdrive lags the common-emitter node when INN jumps at a gain change, and the cascode gate then sits one VGS of a narrow diode above it. XMGA went from 2u by 2u to 8u by 1u, which lowers that VGS, and the same run now gives 1.27 V.

## Trim replay decided before the circuit settled

The replay read each decision at the end of a 20 us transient, and at slow_cold the bias had not finished starting inside that window, so one decision read an amplifier still slewing. Every replay point now also prints the difference at 15 us, and the replay stops with an error when the two differ by more than 1 uV.

## npn thermal node at -40 C

With the kit's default self-heating on, the npn13G2 model's thermal node returned NaN in the first slow_cold transients. Each device here dissipates a few microwatts, which raises it by about 0.02 K, so every npn13G2 instance now sets selft=0.

## Gain error of 0.11 dB under mismatch

In the first sign-off run the gain error at 24 dB reached 0.118 dB in the worst of 20 seeds at every corner (seeds 3 and 20), against 0.1 dB. The ladder's units were 1 um wide, and the kit gives rppd a width sigma of 0.01 um, which is 1% of each unit, so the bottom unit alone set the 24 dB ratio to about 1%. The units are now 8 um by about 77 um, with the same ratios.

## Trim replay stopped in the bias core

In the same run 6 of 60 replays stopped with "timestep too small" on a bias-core npn during the 1 us supply ramp of one point. A second run with a smaller step limit, and a fresh ngspice, stopped at the same instant (tt seed 15, 18 dB, code 61, 0.547 us), while the same point on a 3 us ramp ran through. With retries on 3 us and 5 us ramps, the CI run of the next revision still lost tt seed 19 and fast_hot seed 13, whose runs stopped on every ramp when VDDA passed about 1.75 V, where the start-up kick sets in. Those points run through with trapezoidal integration. A point that fails is now run again on a 3 us ramp, then on 1 us and 3 us ramps with the trapezoidal rule, and the replay fails if all of these fail. The 15 us settling check applies to every run.

## Stress transient stopped at fast_hot and 3.0 V

The stress run at fast_hot and 3.0 V stopped at 22 us, while VDDD ramped, with "timestep too small" in the bias core. Stricter pivoting did not help. The deck used Gear integration from its first version with no recorded reason, and with the trapezoidal rule the same run goes through (vce_max_v 1.27 V, polarity_v 0.80 V), so the stress deck now uses it.

## Sign-off run too long for a small machine

The trim replay ran each of its fifteen points as a 20 us transient from zero, and the gain bench settled each of its five settings the same way, so one mismatch sample took 86 s and 33 s at tt, and the whole CI run about 540 CPU minutes. Each sample is now settled once (a 10 us transient from zero in the reset state), and every further point is a DC solution in one ngspice process, seeded with the node voltages of the solved point whose controls differ least from the new ones, with the switch levels taken from the new controls. A point costs about 1 s. Both processes print the drawn sizes of three comparator and trim DAC devices, and the replay stops if they differ, since both must solve the same mismatch draw. At tt the replay now takes 20 s and the gain bench 11 s a sample, and for seeds 1 and 2 at tt both give the codes and gain errors of the old benches, with offsets within 0.04 uV (signoff sim trim_search gain --samples 2, old and new benches). The power-up deck's print step went from 10 ns to 100 ns, which took its run from 125 s to 80 s with the same figures to the last digit.

## Seeded operating point lost going back to calibration

The first version seeded each replay point with the previous point's voltages. At slow_cold two of four samples failed on the first calibration point after a normal-operation point, where gmin stepping did not converge, although every search step from calibration state to calibration state did. Each point is now seeded from the solved point with the fewest controls unlike its own, which is the settled reset state or an earlier search point for every calibration point.

## Self-heating back on in the extracted op amp

Every npn13G2 of the schematics sets selft=0, because the kit model's thermal node goes to NaN at -40 C and 100 C. Magic's extraction drops instance parameters, so the extracted pair ran with self-heating on and the DC solution failed at both ends of the temperature range. Every deck and command bench now sets the kit's default with `alterparam npn13g2 selft=0` and a reset before its first analysis. The start-up bench was missed at first; in CI its runs then gave no start-up time at any corner, and it now sets the same.

## Device probes on the extracted op amp

The stability bench read gm and gds of the output and nulling devices by their schematic names. Extraction renames every device and splits each finger into a device of its own, so the probes failed on the drawn core. The bench is now a command bench that finds the devices by their nets in the netlist it is given (a nulling device by its two channel nets, an output device by its gate and OUT), sums gm over the output fingers and gds over the nulling fingers, and seeds its DC solution from a 10 us settling transient.

## Layout: first DRC and LVS runs of the op amp

The first drawn op amp failed the kit's DRC on TGO.a (thick-oxide row too close to tie active), M1.d (gate Metal1 area), Act.b and pSD.b (npn row pitch of 7.2 um) and M2.b and V2.b (same-net stubs 0.25 um apart). A 0.5 um thick-oxide margin, longer gate bars, a 7.5 um npn row pitch and merged same-net stubs fixed them. LVS then found an extra PMOS where a stacked rppd head overlapped a well tie, because the placement cursor did not advance past stacked items. After the class-AB rework the longer PMOS row broke LU.a (P+ in the well more than 20 um from a well tie) near its right end, which a well tie between XMSP and XMRP2 fixed, and a Metal3 track serving a single stub (PC, once XMSC took its gate from it) fell under Metal3's least area until such tracks were stretched to 0.8 um.

## Layout: substrate tie distance by the project's own measure

The kit's deck passed the first layout, but the project's own LU.b measure gave only 0.2 um of margin at the bleed sink XMBP. A substrate tie in the cascode row brought it to 4.8 um.

## Ramps from zero that stop

Transients that ramp the supplies from zero stopped now and then with "timestep too small", the solver naming the bias core's XQ1 or a pair device of the op amp. The 10 us settling transient of the trim and gain benches was run on 60 mismatch samples (20 seeds at each of tt, ss at -40 C and 3.0 V, ff at 100 C and 3.6 V, outside signoff, from headers that name the kit's sections directly), with the extracted op amp and the first redesigned bias cell of the entry "Supply monitor redesign not landed".

- The settling deck held VCM at 1.5 V from time zero, so it drove the unpowered amplifier through its input junctions, and 17 of 120 runs stopped at 45 ns, at 0.15 V of supply. VCM comes from a stage on the same supply, so the start-up bench now brings VCM up with VDDA.
- In the redesigned cell the hold signal DL and the signal OFF are pulled up by 200 um PMOS devices. On a 1 us ramp their channels took their charge partly from DL and OFF, which fell to -0.35 V, so the hold that should keep the core off at low supply was never on. A 0.15 pF capacitor from each to VDDA carried them up with the supply.
- The start-up bench's 1 ms ramp, started with uic, stopped at its first step at fast_hot. Both ramps now start from the operating point at zero supply.
- With these fixes 4 to 9 of 60 mismatch samples still stopped, mostly at 0.4 to 0.65 us (VDDA 1.5 to 2.0 V). Tighter and looser solver settings (abstol 1e-10 and 1e-9, gmin, itl4, the trapezoidal rule, a 10 ns step limit, no device bypass), the kit model's quasi-saturation, avalanche and substrate parameters set to zero in a copy, the npn mismatch turned off, and hold devices on XQ1's and XQ2's collectors each changed which seeds stopped, not how many (abstol 1e-9 stopped 52). Moving XQ1's line after XQ2H's moved the blame to XQ2A with the same count: ngspice names the first npn13G2 in its list whose current test fails, so XQ1 is not the cause. A DC solution from nodesets of the settled state failed as well. Ramping VCM and VIN's source with VDDA and starting from the operating point at zero supply in the stress and power-up decks made them worse on the current bias cell (stress stopped at four of six corner and supply pairs at 3.4 to 4.2 us), so those decks keep their ramps as they were. The cause is not found. Starting the power-up deck from the settled state instead of its ramp failed in two ways: with nodesets of every node at the nominal state, its operating point failed at slow_cold for both seeds, because at time zero the logic's outputs are all low (CAL, FB and T6 open, the amplifier open-loop) and so unlike the reset state of the guesses; with initial conditions and uic, the first step stopped at 1 ns at tt. The power-up deck keeps its ramp, and its one stopped run stands in signoff/pending.

Benches whose subject is not start-up therefore started a mismatch sample from the settled state of its corner on the nominal models, and that state came from no ramp: it was a DC solution at full supply from the fixture's starting guesses, followed by a 10 us transient, run once a corner (its result was kept under build/settled, named by a hash of the netlist, the nominal header, the deck and the fixture). The sample's own 10 us transient then started with every node held at the nominal state for its initial solution. That shared state has since been removed, and the cause of the stops found (entries "Up-shifters that powered up in either state" and "Settling without shared state"). In the 60 samples above all 60 settled this way. A first version took the nominal state from the 1 us ramp with VCM rising; in CI that ramp stopped at tt, so all 20 tt samples of the trim and gain benches failed, and outside CI it stopped at 2 of 11 corners and crossings with VCM rising, 1 of 11 with VCM fixed and 8 of 11 on a 3 us ramp. The DC start passed at all 11 (ss at 3.6 V and -40 C through ngspice's transient fallback, which the 10 us transient then settles; the state must show NB above 0.4 V and BIAS_OK high). The start-up, power-up and stress benches keep their ramps from zero; they run without mismatch or at two fixed seeds, so their result repeats, but a new seed or a changed netlist can stop one, as power-up at tt seed 2 stops.

## Supply monitor redesign not landed

BIAS_OK's rising threshold had a sigma of 60 to 81 mV, mostly from the single-unit npn behind the monitor's reference. A new monitor compares eight npn units against 64 across a divider of VDDA, with a latch and hysteresis from the divider. On a slow supply sweep of the bias cell's schematic (its monitor bench, signoff sim with 20 seeds at each corner, run on a working copy of that design) its rising threshold had a sigma of 14.6 mV at tt and 11.8 mV at slow_cold, at most 2.923 V, and its falling threshold was at least 2.805 V; one fast_hot sample of 20 stopped at its rising edge. With it, however, the DC operating points of the bandwidth and noise benches failed at tt and fast_hot and that of the stability bench at fast_hot; without its 72 npn13G2 units (replaced by resistors) the bandwidth bench's operating point converged again, and source stepping of the cell alone stopped between 0.14 and 0.26 V of supply. It also puts npn13G2 devices outside the bias core and the input pair, which the plan rules out. A second attempt kept the old monitor and split the core's delta-VBE pair into eight units against 64 (the same ratio, so the same current): on the supply sweep with 20 seeds at tt (signoff sim monitor on a working copy) the rising threshold's sigma fell from the review's 69 mV to 35.8 mV, with a mean of 2.66 V and the falling threshold about 95 mV lower. That is still short of 6 sigma below 3.0 V with a falling threshold above the amplifier's headroom; the rest of the spread is left to the PMOS mirror, the reference branch and the comparator pair, which that attempt did not change. This revision keeps the old monitor, and its unmet spread stands in signoff/pending. Neither design is in the repository; this note keeps what each gave.

A third attempt compared unit npn13G2 groups inside the bias cell, as the plan now allows: four units against 32, the four-unit side at eight times the current (eight PMOS load units against one, each 4u by 16u), balanced at VT ln 64 across 16 divider segments, with the bases on a 65-segment divider tap and the cascodes gated from a higher tap. On 20 seeds a corner (the monitor bench on a working copy, 19 seeds at slow_cold) the rising threshold was 2.865 V with a sigma of 18.7 mV at tt, 2.858 V and 23.1 mV at slow_cold and 2.874 V and 23.5 mV at fast_hot, so its mean plus 6 sigma was 2.978, 2.997 and 3.015 V, and the falling threshold's mean minus 6 sigma was 2.687, 2.697 and 2.667 V with about 70 mV of hysteresis. The npn units set most of that spread (23.6 mV with only their mismatch drawn, 4.6 mV from the loads and 2.4 mV from the resistors, at tt on an earlier eight-against-64 version). It was not landed. The start-up bench stopped at the comparator's flip on the 1 ms ramp at slow_cold, -40 C and 3.0 V and on the 1 us ramp at fast_hot, -40 C and 3.0 V (a 0.25 pF capacitor on LOW cured only some of these), two slow_cold seeds came to rest in DC on other core states (2.2 times the current, or 95 nA) for a reason not found, and fast_hot missed 3.0 V by 15 mV. With three attempts recorded, the landed cell keeps the old monitor, and its rows stand in signoff/pending with its figures.

## Op amp: 2 mV of offset at mid-code

With no mismatch the op amp sat 1.9 to 2.1 mV off at trim code 64 at every corner. The class-AB control current into the PMOS output gate (XMSP) and the one out of the NMOS gate (XMSN) came from separate mirrors and differed by about 0.29 uA, and the difference flowed into the first stage. The sink now mirrors XMSR, a copy of XMSP whose drain XMSC holds at the rest level of TRIML, so the two match at every corner, and the trim DAC's fixed centre unit feeds TRIML so that mid-code is balanced in normal operation. Without mismatch the untrimmed offset is now -21, -33 and +11 uV at tt, slow_cold and fast_hot (signoff sim trim_search, no mismatch, on the schematic op amp of the rework).

## Op amp: NMOS nulling resistance that did not follow its output device

The NMOS side's Rz times gm spread from 4.6 to 15.6 over the crossings. The floating NMOS XMA was 0.5 um long, and its DIBL over a drain voltage that follows VDDA (1.4 to 2.4 V) moved its VGS, and with it the nulling device's resistance, by a factor of three. XMA is now 2 um long, each nulling device shares gate and source with its floating device and has its length, and the output NMOS is 1 um long. Rz times gm then holds 5.15 to 5.53 (PMOS) and 6.89 to 8.21 (NMOS) over the three corners and eight crossings (signoff sim stability on the schematic).

## Op amp: a bias loop that could rest at zero current

With XMSC's gate on the replica node VBP, a loop through XMRK had a second operating point at zero current. Its gate now sits on PC from the bias cell.

## Input clamp: NMOS diodes stopped the operating point

The first clamp between INP and INN, against the reverse VBE of R17, used NMOS diodes; the operating point then failed at slow_cold and the stress bench stopped at start-up. PMOS diodes in their place carry nothing in closed loop and converge.

## Op amp: VCE peak at bias start-up

While the bias started, the pair's common-emitter node lagged and the collectors reached 1.41 V of VCE. A capacitor on the common-emitter node (an NMOS gate, since the MIM capacitor's series resistor upset an operating point) holds the peak down; the largest VCE over the stress run is now 1.24 V (CI run of revision 95f869a, extracted op amp).

## Nominal state computed once a sample instead of once a corner

The first version of the shared nominal state named its stored file by a hash of the deck text, which held the path of each sample's own netlist file, so every sample of a corner computed the nominal state again (120 files in one CI run). The hash now takes the netlist's text in place of its path, and one CI run keeps one state a corner and bench.

## Datasheet curves on a removed interface

benches/curves.py still called the gain bench's settling and seed functions that the seeded-point rework had removed, so `make datasheet` could not run. It now settles through benches/settled.py and sweeps each setting in the same ngspice process (signoff sim benches/plots.toml curves at tt, five curves written).

## Model: a false operating point at a rail

The first Verilog-A model clipped VIN to its input reach and VOUT to its output limits with two soft clips. At unity gain, ngspice's DC solution from zero came back with VOUT at the lower clip (0.05 V) and the first-stage node at -1.8e4 V, a point whose residual was far from zero, and the model's search then kept every bit (code 127 at tt). A nodeset on VOUT did not cure it while the input clip stayed. The input reach is now taken to the output through the gain of the selected tap, so one clip holds both ends, the first stage saturates at 5 V through a tanh, VOUT starts from a nodeset at VCM, and the search stops with an error wherever the model's output sits more than 0.5 V from VCM.

## Model: altermod sets one parameter

The long record's first pass gave codes one step off the expected ones. ngspice's `altermod gtm vos=... lsb=...` had set vos and left lsb at its default, with no message. Each parameter now has its own altermod command, and a test runs two samples with known codes through the compiled model.

## Trim DAC DNL from single bits

The model bench first took each bit's weight from its own code against code 0 and built the DNL by superposition. The low bits came out 7% heavier than the MSB, and the 63 to 64 carry read -3.0 LSB at tt, while the offsets at codes 63 and 64 were 0.95 LSB apart. The steering currents do not add exactly, since the load nodes move with the code. The bench now solves both codes of every major carry (2^k - 1 and 2^k) and the ends, and reads 0.087 LSB at tt (signoff sim model, tt, extracted op amp).

## Drift: slow points at -40 C

Each drift sample solved its -40 C points from the 27 C state, and each took about 10 s of gmin stepping, twice over because the AC analysis that gives the gain repeats the DC solution. The first point at a new temperature is now solved alone, the others start from it, and the gain is read once a temperature: a sample takes 24 s in place of 43 s at tt.

## Model bench: swing transient that stopped

The model bench's swing ramp at 24 dB stopped with "timestep too small" in the bias core's XQ1 at 621 us, as the output reached the upper rail. With gear integration and trtol=1 for that transient, as the swing bench uses, it runs through at tt.

## Start-up bench: a core that never starts voided its run

With the start-up pull-up's gate planted on VDDA, the bias never started and the deck printed its 1000 us, but the measures of the rising supply and BIAS_OK failed with an error, and an ngspice error voids a run, so the row read "not measured" rather than missed. The three measures are listed as may fail, since the deck already turns their failure into 1000 us.

## Offset drift above 2 uV/C

The model's drift record (`make drift`, "Offset drift on the model, fine temperature sweep") gives up to 4.5 uV/C over 20 seeds at tt against the specification's 2 uV/C stretch row. The model fit shows the trim step rising only 0.25 %/K against the 0.33 %/K of a PTAT step, while the untrimmed offsets are close to PTAT, so a seed trimmed by many steps at 27 C leaves a residual that grows with temperature. An operating point of the nominal amplifier at -40, 27 and 100 C (schematic, tt) finds the cause: the trim DAC's unit source (0.5 by 12 um) carries 0.0244, 0.0226 and 0.0214 of the bias cell's 4 by 2 um unit, a fall of 12% over the range, while the tail's ratio to the same unit holds within 0.5%. The two geometries share a gate voltage but not their threshold's temperature dependence. The fix, not made in this revision, is a reference diode for the DAC drawn with the units' own geometry and fed from an NMOS copy of the tail's unit, so that the trim current follows the tail current.

## Model record: a deck that timed out

The first `make mc-long` ran 2000 model calibrations a corner in one ngspice deck and stopped at the run's 600 s time-out at tt: every `op` leaves a plot, and the search slowed as they piled up (200 samples took 12 s, 2000 did not end in 600 s). Each sample now ends with `destroy all`, and 800 samples take 28 s, in proportion.

## Drift blocks: a point that did not converge at slow_cold

In the same record, seed 8 at slow_cold stopped at its code-0 point: the DC solution from the mid-code state did not converge in one step at -40 C. When a code's point fails, the bench now solves the code halfway from mid-code first and then the code again from that state. All 20 seeds at slow_cold then run (`signoff sim benches/longruns.toml mc_blocks`, 8 seeds, and the next `make mc-long`).

## CI: a test case that was never committed

The first CI run of this revision stopped in pytest after 27 s: the noise split's test case was named noise_parts.raw, which the ignore list keeps out of git, so the clean clone had no such file. It is now tests/cases/noise_parts_raw.txt.

## Up-shifters that powered up in either state

The power-up transient of tt seed 2 stopped at 2.93 us while the supplies ramped, and the cause was in the up-shifters, not in the solver. With VDDD near 0.3 V neither pull-down of an lsup conducts, both cross-coupled loads pull their outputs up together, and the matched pair regenerates from its own mismatch near 0.8 V of VDDA. A scratch copy of the power-up deck that saved the shifter outputs showed T0's shifter settling in its set state and T6's outputs crossing at 2.45 us, and Newton then diverged. We made the cross pair unequal (XMP2 has eight times the W/L of XMP1, and XMNK is 1u by 1u), so OUTB leads from 0 V of supply in weak inversion as well, and XMP1 turns off before the pair has gain. On a 1 us ramp this was not enough, because the PMOS switch gates on OUT sit over wells at VDDA and lifted it with the ramp: the settling transient from zero stopped on 22 of 60 mismatch samples with T0's and FB's shifters flipped (make settle-zero on a working copy with the unequal pair alone). A 54 fF MIM capacitor from each output to its reset rail holds them. In a scratch deck outside the repository, four shifters loaded with 4u by 0.5u PMOS gates, OUTB stayed above OUT for the whole ramp on 10 us, 1 us and 1 ms ramps and with VDDD held off, at tt, slow_cold, fast_hot and ff at -40 C, 3 to 20 seeds each. The fix adds no static current, and the set edge takes 10 to 27 ns (fall 2 to 5 ns).

Two other fixes were tried and dropped. Always-on long-channel pull-ups and pull-downs (a PMOS with its gate on VSS on OUTB, an NMOS with its gate on VDDA on OUT) drew 18 uA a shifter at full supply at 3 x 0.5u by 4u, and at 0.5u by 40u their gate capacitance lifted OUT on a 10 us ramp, so every shifter came up set.

## Stress run: logic out of reset while VDDD rose

With the shifters mended, the stress run at fast_hot and 3.6 V still stopped at 23.3 us, while VDDD ramped with VDDA already up, and VDDA then drew 0.6 mA. The deck holds RST_N low from time zero, but the co-simulated logic only applies its asynchronous reset on an edge, so its flip-flops kept their unknown start (all outputs low) until the first clock edge at 25.5 us. The shifters followed those lows as VDDD rose: CAL and FB opened, no tap was closed, INN was left on no switch and the output ran toward VIN. RST_N in the stress deck now opens with a falling edge at 2 ns, so the logic is held in reset from time zero, as flip-flops held in reset are while VDDD comes up. The power-up deck needs no change, because its clock runs from 0.5 us.

## Bias cell: DL pulled below ground on the supply ramp

DL, which holds BIAS_OK low below about 2 V of VDDA, was pulled up by a 200 um PMOS in series with a short one. Below a PMOS threshold of supply neither that pull-up nor XDN conducts, and on a 1 us ramp the long channel took its charge from the node between the two devices, which fell to -1.17 V and dragged DL to -0.38 V at tt (-0.54 V at ff, 3.6 V, -40 C). The start-up bench stopped there at 0.66 us (fast_hot, -40 C, 3.6 V) and 0.78 us (slow_cold, -40 C, 3.6 V). DL is now pulled up by 3.47 Mohm of rppd, which conducts from 0 V of supply. It costs 0.84 uA at 3.0 V and 1.0 uA at 3.6 V while XDN holds DL low, and DL releases at 1.83 V (fast_hot), 2.09 V (tt) and 2.31 V (slow_cold) of VDDA (DC sweep of the cell). We also tried 10 Mohm pull-downs on the start-up node X, with one or two diodes in its pull-up, XSU from 10 to 40 um long, XSD up to 8 um wide and a 0.2 pF kick from VDDA. Every variant made start-up slower (26 to 85 us at slow_cold, -40 C) or stopped new runs, so X keeps its pull-up chain and sink.

## Start-up bench: a stopped ramp read as a slow start

Both ramps of the start-up bench took their conducting current and full supply from the end of the 1 us ramp, so a 1 us ramp that stopped judged the normal 1 ms start-up against a dummy reference and printed 1000 us. Each ramp now takes both from its own end, and a ramp that does not reach its end time prints an error and ends the run, which then gives no figure at all.

## Loop and swing decks: a guess for a removed node

After DL's pull-up became a resistor, the node between the old pull-up devices (DP) no longer existed, but the loop deck and the swing deck still set a starting guess on it. ngspice rejects a .nodeset on a missing node, so the loop bench of the op amp's own sign-off gave no phase margin at any corner. Both decks now guess only nodes that exist.

## Settling without shared state

The trim and gain benches kept each corner's nominal state under build/settled and shared it between samples and runs, so a sample's figure could depend on a state that another run wrote. Each sample now settles in its own run folder. The first version started every sample from its own DC solution on the fixture's starting guesses, and before the hold-node fixes 8 of 20 samples failed at slow_cold: gmin stepping and source stepping both failed, source stepping near 0.99 V of VDDA, and ngspice's transient fallback followed (signoff sim trim_search gain --samples 20). A committed table of starting levels for every node, fitted on seed 1 of each corner, let all 120 runs of both benches through, but it had to be fitted again after every change of the netlist, so it was dropped. With the up-shifters and DL mended, the DC solution failed on one sample in 60 at tt (seed 15), and with the op amp's trial PMOS diode on another (seed 4, then seed 10), each time in gmin and source stepping alike. Guesses for the monitor's state and for the rest of the bias cell (its mirror, cascode and start-up nodes, as the swing deck already had them) brought it to 60 of 60 for both benches at the three corners (signoff sim trim_search gain --samples 20 at revision d8993c7, 47 of the 60 trim samples by dynamic gmin stepping). Where a sample's DC solution still fails, or rests without a running bias, the sample settles from its own ramp from zero instead, and the run fails only when both fail; no sample needed it in that run. For tt seeds 1 and 2 the figures before and after the change are identical on the same netlist (signoff sim trim_search gain --samples 2 at revisions edd14f0 and 9d546da): codes 74 and 61, offsets 120.41 and 128.92 uV, trim ranges 18.52 and 18.15 mV, worst gain errors 0.0376 and 0.0296 dB, at 18.4 to 19.2 s (trim) and 9.5 to 9.6 s (gain) of CPU a sample either way.

## Settling from zero on 60 mismatch samples

The reset state was settled from zero on a 1 us ramp of VDDA, VDDD and VCM on the 20 locked seeds at each of tt, slow_cold and fast_hot (make settle-zero, benches/settle.sp). With DL's resistor and the unequal cross pair of the up-shifters alone, 22 of 60 runs stopped, at 0.19 to 0.70 us of the ramp. With the shifters' capacitors added, 1 of 60 stopped (slow_cold seed 20, at 4.34 us with VDDA already full, while the monitor's output LOW fell and BIAS_OK rose through its NOR gate and the hysteresis switch), at revision d8993c7. The cause in that sample is not found.

## Floor bench: a supply read at the wrong moment, and a shared session

The first floor bench read VDDA after the phase's AC analysis and got 0 V, because the current plot had changed; it now reads VDDA before any other command. Its readings at 3.0 V shared the ngspice session of the supply steps and became the seed of the next step, so DC points failed at 2.75 V (seed 1) and 2.65 V (seed 4). The 3.0 V readings now have a session of their own, and a point that still fails is reached through three supplies between it and the step before.

## Op amp: more headroom for the cascode gate, not landed

At slow_cold and 3.0 V the cascode gate's current source XMGS had 0.144 V of saturation margin and left saturation near 2.86 V of VDDA, because the NMOS diode XMGB above XMGA sits 1.6 V above the substrate and its body effect raises VG. We made XMGB a PMOS diode in a well of its own on VG (8u by 1u, XMGA 16u by 1u), which holds XMGS to about 2.57 V and XMCN to about 2.45 V at slow_cold, and took the pair's largest VCE from 1.24 to 1.10 V. A first drawing broke the well rules NW.e1 and NW.f1 (0.62 um), fixed by a larger well; the bandwidth deck's DC solution at slow_cold then needed guesses for E, VG, CP and CN; a bulk on VDDA instead of VG lifted VG with the supply and took VCE to 1.30 V at 3.6 V. On 8 seeds the floor fell from 2.60 to 2.45 V, and the op amp's own sign-off passed (make floor's bench and signoff run signoff/opamp.toml on a working copy with the change). With it, however, the start-up bench stopped at fast_hot and -40 C, at 0.79 us of the 1 us ramp at 3.0 V and at 768 us of the 1 ms ramp at 3.6 V, where the drawn core without it passes all twelve ends. The change was taken out. Without it the floor is 2.60 V on the draws of revision 746795f, where seed 1's calibration moved two codes at 2.55 V and read 434 uV at 3.0 V, and 2.45 V on the draws of the final netlist (make floor at revision cac351f), so the monitor's rows take the higher record. Below 2.45 V the limit is the NMOS-only input switch XNIN, whose drop under the pair's base current grows from 10 uV at 2.6 V to 284 uV at 2.45 V and 1.95 mV at 2.4 V.

## Start-up bench: stops near 2.6 V at -40 C and 3.6 V

With the hold nodes mended, the start-up bench still stopped on its 1 us ramp at -40 C and 3.6 V whenever the netlist changed a little: at three crossings (sf, fs, and tt with resistors bcs and capacitors wcs; make crossings at revision cac351f), with the op amp's trial PMOS diode at fast_hot, and with the planted start-up fault, which then gave no figure at two of its twelve ends and so was not caught (.ci/run of revision caa241b). The stops came at 0.68 to 0.79 us, near 2.4 to 2.6 V of VDDA, while the bias had not started yet and the unbiased op amp's output slewed up with VCM at about 7 V/us; no node had left the rails. With trtol=1 in the start-up deck, a tighter control of the time step, all 12 ends and all 32 crossing ends run through with the same start-up times to 1 ns (signoff sim startup at revision 28600bf), and with the planted fault every end misses the row (1000 us on at least one ramp at eleven ends, 38.5 us at the twelfth). Its 1 ms ramp now takes 0.5 us steps, which gave the same figures at a third of the time.

## Datasheet: supply rejection without an operating point at slow_cold

After the up-shifters and DL were changed, `make datasheet` stopped at slow_cold: the supply-rejection deck (normal operation at 0 dB, DC solution straight from the fixture's guesses, with ngspice's transient fallback off) no longer converged, with or without the fixture's new guesses for the bias cell, and with the swing deck's guesses for the op amp's inner nodes added as well. The cause is not found. The datasheet's characteristics tables therefore stay those of revision 87eca2d, say so, and stand in signoff/pending; its supply monitor table was written from the CI run of revision 28600bf.
