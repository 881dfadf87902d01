Design review
=============

The plan was reviewed once before any circuit was designed, by reading the
specification, the plan and the locked limits and working cases by hand from
the kit's model files. A second reading of the plan and the specification
added three cases (S1 to S3). Nothing was simulated in either reading. A
review of the first landing added R14 to R22, and a review of the second
landing R23 to R28, each with a simulated failing case; a reading of the
plan's changes after the second landing added R29 to R33. The table below keeps each case with the fix and the run that now
covers it. The state of a run is one of: run and passing, run and
failing, or not built yet. "signoff run" is the whole sign-off run of this
revision with the sample counts of the locked rows, and "signoff sim" a
single run of one bench at one or more corners, with the sample count it
names. "CI run" is the signoff run that .ci/run made on a clean clone of
revision 28600bf. The op amp is the extracted drawn core in every run of this
revision; the other blocks are schematics.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 25 32

   * - Case
     - Severity
     - Failing case
     - Fix
     - Covering run and state
   * - R1
     - high
     - FB opened half a clock before CMN closed, so INN floated for 0.5 us
       and the pair's base current drooped it by tens of mV in every
       decision. The DC replay cannot see this.
     - Make before break: CMN closes on the falling edge of cycle 6 while FB
       is on, FB opens on the rising edge of cycle 7. The same order at the
       end of the search and at a gain change (rtl/calctl.sv).
     - powerup.offset_uv beside the 24 dB figure of trim_search for the same
       seeds, and the plot doc/r1_transition.png of V(INN) and VOUT across
       the first decision. Run and passing: in the CI run the two end on the same code
       and agree to 0.01 uV for five of the six locked seeds (tt 26.2 and
       0.7 uV, slow_cold 54.9 and 111.8 uV, fast_hot seed 1 129.9 uV); at
       fast_hot seed 2 the transient ends on code 58 (176.5 uV) and the
       replay on 57 (144.9 uV at 24 dB), one code apart as in R28.
   * - R2
     - high
     - A mirror-fed NMOS output with its own "Miller" capacitor is a
       non-inverting path, so the plan's first op amp had less than 55
       degrees of phase margin.
     - Mirror-loaded first stage and a floating class-AB control that carries
       the first-stage output in phase to the NMOS gate. Each output device
       has its own Miller capacitor and tracking nulling device.
     - stability.pm_deg at every corner, with Rz·gm of both nulling devices
       printed beside it. Run and passing on the extracted core: 74.3, 76.8
       and 70.9 degrees at tt, slow_cold and fast_hot (CI run of revision
       95f869a, and the same in the CI run of 87eca2d). The stability
       bench now also prints the NMOS gate (NG) against the first-stage
       output, which is the PMOS gate itself. NG follows it at -0.9 dB and
       -11 degrees at 10 kHz (the bench's deck at tt, rerun with a print), but in the CI run
       of 87eca2d it lags by 86, 96 and 76 degrees at 100 kHz (-2.9, -3.1
       and -2.6 dB at tt, slow_cold and fast_hot) and by 170 to 177 degrees
       at 1 MHz. So the floating control carries the first-stage output in
       phase only up to some tens of kHz, and above that NG is held by its
       own Miller capacitor. The fix as planned does not hold over the
       loop's band, but the loop gain, and with it the phase margin above,
       includes that path, and the margin holds at every corner.
   * - R3
     - high
     - VIN held at a rail, or G stepped from 24 to 0 dB while driven, left a
       cut-off input's collector high, with VCE of 1.5 to 2.9 V.
     - A 0.3 uA bleed sink on each collector keeps both cascodes on.
     - stress.vce_max_v at 3.0 and 3.6 V at every corner, with VIN held at
       each rail at 0 and 24 dB and G stepped while driven. Run and passing:
       at most 1.24 V (slow_cold, 3.6 V; CI run of revision 95f869a). The
       reverse VBE printed beside it is held by the row of R17.
   * - R4
     - medium
     - A fixed half-LSB shift leaves the residual in (-1, 0] LSB, so a
       crossing 0.9 LSB above a code gave 236 uV at fast_hot.
     - A half-LSB cell steered by CAL, on during the search only.
     - tests/test_trim_search.py places the crossing 0.9 LSB above code 40
       and expects code 41; a second case without the cell expects 40. Run
       and passing in the pytest run of CI. trim_search.offset_uv at
       fast_hot is at most 218.3 uV over 20 seeds (CI run of revision
       95f869a).
   * - R5
     - medium
     - Base current through the 6 dB tap's 20 kOhm left about 110 uV that
       calibration never sees.
     - 40 kOhm string, at most 10 kOhm at the worst tap, and the offset
       budgeted at the worst gain.
     - trim_search prints offset_0db_uv to offset_24db_uv and offset_uv
       takes the largest magnitude. Run and passing: in the CI run of
       revision 95f869a the 6 dB figure is the worst in 42 of 60 samples
       and the 0 dB one in the other 18; offset_uv is at most 218.3 uV.
   * - R6
     - medium
     - The trim half-range shrinks to 10.49 mV at -40 C, under the 10 mV row
       once DAC-to-tail mismatch is added.
     - Half-range at least 11.5 mV at -40 C.
     - trim_search.range_mv at slow_cold over 20 seeds, 14.61 mV at least
       (CI run of revision 95f869a). Run and passing.
   * - R7
     - medium
     - With a 1 ms VDDA ramp and RST_N high, BIAS_OK rose near 1.8 V and the
       search ran on a starved amplifier.
     - BIAS_OK also needs VDDA above about 2.8 V, with hysteresis.
     - make slow-ramp (outside CI) at slow_cold and fast_hot, with VCM
       rising with VDDA. The result is recorded in Power-up on a 1 ms supply
       ramp: READY at 1056.5 us with 32.8 uV at slow_cold and at
       906.5 us with 10.9 uV at fast_hot, both after VDDA passed about
       2.8 V (revision 691df83, extracted op amp). Run and passing.
   * - R8
     - medium
     - With VDDA up and VDDD absent, every up-shifter's outputs rise and the
       switches half-conduct, shorting VIN to VCM.
     - A weak long-channel keeper in each lsup toward its reset level, and
       since R23 an unequal cross pair and a capacitor from each output to
       its reset rail.
     - The stress bench holds VIN 1 V above VCM with VDDD off and prints
       vin_leak_ua, held to 1 uA by the project's row
       unpowered_logic_isolation. Run and passing: at most 5.4 pA (CI run), most of it
       the simulator's 1 TOhm node shunt.
   * - R9
     - medium
     - VDDA first and VDDD later with RST_N high: the logic is never reset.
     - RST_N is specified low until both supplies are valid, and every bench
       follows that order.
     - reset_test.unknown_outputs, held to 0 by the locked row
       logic_reset: Icarus starts with every pin and flop unknown, asserts
       RST_N and counts every output bit still unknown, over two
       calibrations. Run and passing: 0 (signoff sim reset_test).
   * - R10
     - low
     - Minimum-size input-side transmission gates add 8 to 10 nV/rtHz each.
     - The two switches in series with the inputs are at most 1.5 kOhm.
     - noise.en_nv at tt. Run and passing against the 20 nV stretch row:
       17.6 nV/rtHz on the extracted core (CI run of revision 95f869a).
       The bench now splits it by block from the per-device densities
       (benches/noise_parts.py): op amp 15.4, ladder 7.3, trim DAC 4.2,
       input switches 1.6 and bias 0.1 nV/rtHz at tt (signoff sim noise,
       extracted core). The switches meet the fix; the op amp's share is
       above the plan's 9.3 nV for the pair, and the largest single device
       is the ladder's bottom resistor (6.1 nV/rtHz).
   * - R11
     - low
     - The pair's gm follows R, so GBW spans about 5.8 to 8.5 MHz.
     - Text corrected; output pole placed for the fastest corner.
     - bandwidth.bw24_khz and stability.pm_deg at every corner. Run and
       passing: 467.9 kHz at slow_cold to 691.2 kHz at fast_hot (CI run of
       revision 95f869a).
   * - R12
     - medium
     - One npn13G2 instance a side gives 3.7 mV offset sigma.
     - Four unit instances a side in common centroid, never m=.
     - spice/opamp.spice has four unit instances a side, and layout/opamp.py
       draws them as an ABBA/BAAB pair. Over 20 seeds the untrimmed offset
       has a sigma of 1.55 mV at tt, and inside_uv is at least 12.6 mV at
       every corner (CI run of revision 95f869a, extracted core).
   * - R13
     - medium
     - An npn13G2 with its collector on a supply and its base near a MOS
       gate sits at VCE of 1.55 to 1.7 V.
     - No npn13G2 outside the input pair and the bias core, which sits under
       hv cascodes.
     - stress.vce_max_v is the largest of the pair's two sides and the bias
       core's two branches. Run and passing: at most 1.24 V (slow_cold,
       3.6 V; the CI run of revision 95f869a).
   * - S1
     - high
     - VIN at VDDA at 24 dB: INP's emitter follows to about 2.1 V, the input
       cascode runs out of VGS and the output falls to VSS instead of VDDA.
     - The VIN switch is NMOS only, so INP stops one VGS below VDDA and the
       cascodes keep conducting.
     - The stress bench reads VOUT against VCM with VIN at each rail at 0
       and 24 dB, held to 0.2 V on the right side by the project's row
       overdrive_polarity. Run and passing: at least 0.59 V (slow_cold,
       3.0 V; CI run of revision 95f869a).
   * - S2
     - high
     - The offset, phase-margin, bandwidth and model-agreement rows are
       judged on the schematic in a configuration of kind models, so a
       drawn core with parasitics, DRC errors or an LVS mismatch would pass.
     - A configuration of kind analog for the drawn op amp core, holding
       those rows at all three corners.
     - signoff/opamp.toml, of kind analog, draws the op amp core, runs the
       kit's DRC and LVS, extracts it and holds the loop's phase margin at
       three corners. Every bench of the whole amplifier simulates the
       extracted core in place of the op amp's schematic. Run and passing
       (signoff run signoff/opamp.toml: phase margin 74.2 to 80.5 degrees).
   * - S3
     - medium
     - A start-up that relies on the supply's slope never starts on a 1 ms
       ramp, and a start time measured against that run's own final value
       reads near zero.
     - Measure against the conducting operating point found separately, and
       fail when the current never reaches it.
     - The start-up bench loads the bias with the real op amp, trim DAC and
       comparator, and gives 1000 us when the core carries less than 0.2 uA
       at the end of a ramp or BIAS_OK stays low. Since R26 each ramp takes
       its reference from its own end, 30 us (1 ms ramp) and 49 us (1 us
       ramp) after the supply is up. Run and passing: 3.42, 4.11 and 2.91 us at tt,
       slow_cold and fast_hot, worst of both ramps at 3.0 and 3.6 V and
       -40 and 100 C (CI run).
   * - R14
     - high
     - The whole .ci/run took about 540 CPU minutes; each trim replay
       sample ran 15 transients from zero.
     - Each sample settled once, further points solved as DC solutions
       seeded from that state; print steps no finer than the figures need.
     - .ci/run prints its wall time and CPU minutes. Run and passing: the
       CI run of revision 95f869a took 82.1 CPU minutes in 698 s. On the
       schematic op amp, before the drawn core, the trim replay took 20 s
       and the gain bench 11 s a sample at tt, with the same codes and gain
       errors as the old benches for seeds 1 and 2 (Design failures, "Sign-off
       run too long for a small machine").
   * - R15
     - high
     - BIAS_OK's rising threshold had a sigma of 60 to 81 mV, from the
       single-unit npn of the reference, so some parts would never assert
       it at 3.0 V.
     - A new monitor: a comparator of eight npn units against 64 across a
       divider of VDDA, latched with hysteresis from the divider, and
       thresholds set from the amplifier's headroom.
     - The monitor bench (DC sweeps up and down, 20 seeds a corner) feeds a
       mean and a sigma row of each edge at each corner, and goals hold the
       mean plus 6 sigma of the rising edge under 3.0 V and the mean minus
       6 sigma of the falling edge over the 2.60 V headroom floor (R30).
       Run and failing, unmet after three recorded attempts: sigma 69.9 and 67.4 mV at tt,
       59.1 and 56.9 mV at slow_cold and 82.6 and 79.7 mV at fast_hot
       (rising, falling), so the rising edge's mean plus 6 sigma is 3.22,
       3.14 and 3.31 V and the falling edge's mean minus 6 sigma 2.30, 2.34
       and 2.23 V (CI run). The
       best attempt, a comparator of four npn13G2 units against 32, reached
       2.978 to 3.015 V and 2.667 to 2.697 V but stopped the start-up bench
       and was not landed (Design failures, "Supply monitor redesign not
       landed"). Listed in signoff/pending.
   * - R16
     - medium
     - A one-cycle drop of BIAS_OK after READY left a gain tap closed
       through all seven decisions.
     - SETTLE clears the tap once FB is closed.
     - An Icarus test drops BIAS_OK for one cycle at eleven points of the
       sequence and fails on a closed tap during any decision. Run and
       passing; the old logic fails it at four of them. The logic bench
       (Verilator, locked row logic_bench) drops BIAS_OK for one and five
       edges in every phase and checks that no tap is closed while a
       decision runs: 0 failures (signoff sim logic_bench).
   * - R17
     - medium
     - A VIN step from 0 V to VDDA at 0 dB put 2.14 V of reverse VBE on
       the pair at fast_hot, 3.6 V.
     - PMOS diode clamps between INP and INN in the calibration switches.
     - stress.vbe_reverse_v held to 1.6 V by the project's row
       reverse_vbe. Run and passing: at most 1.32 V (fast_hot, 3.6 V; the
       CI run of revision 95f869a).
   * - R18
     - medium
     - The output range at low gains was unstated, and the README called
       the output rail-to-rail.
     - The range is measured and stated at each gain and corner, and the
       README gives it.
     - The swing bench finds where the incremental gain leaves a 1% band
       at each gain, held by the project's rows output_low_* and
       output_high_* at 3.0 V. Run and passing: 0 dB spans 0.77 to 1.97 V at
       slow_cold, its narrowest (CI run of revision 95f869a); README gives
       every gain and corner.
   * - R19
     - medium
     - The NMOS nulling device's Rz times gm spread from 4.6 to 15.6 over
       the crossings.
     - Both nulling devices biased from replicas that follow their output
       devices' overdrive.
     - stability prints both ratios at every corner. Run and passing on the
       extracted core: 5.15 to 5.44 (PMOS) and 7.27 to 7.56 (NMOS) at the
       three corners (CI run of revision 95f869a), 5.18 to 5.53 and 6.89 to
       8.21 at the eight crossings (make crossings, Crossing corners).
   * - R20
     - low
     - The trim replay did not include the comparator's offset.
     - Each sample's comparator trip is measured on the same netlist and
       referred to the input through the open window's gain.
     - trim_search prints cmp_trip_mv and cmp_share_uv. Run: -12.6 to
       14.0 uV over the 60 samples (CI run of revision 95f869a).
   * - R21
     - low
     - 1.9 to 2.1 mV of systematic offset at mid-code.
     - The trim DAC's centre unit and the class-AB control's currents
       balanced.
     - trim_search prints untrimmed_uv. Run and passing: without mismatch
       -33 to +26 uV over the eight crossings (make crossings, Crossing
       corners).
   * - R22
     - high
     - Transients from zero stopped with "timestep too small", the solver
       naming the bias core's XQ1.
     - The cause was found in the circuit (R23): latches and hold nodes with
       no path from 0 V of supply, which regenerated or were pulled below
       ground below about 1 V of VDDA while the PSP model returned NaN. XQ1
       was a bystander, named only as the first npn13G2 in ngspice's list.
       Two bench faults were removed as well: VCM driven above an unpowered
       supply (R24), and the co-simulated logic held out of reset while
       VDDD rose in the stress deck.
     - Run and passing: power-up at both locked seeds of every
       corner, stress at all six corner and supply pairs and the start-up
       row at all twelve ends run to their end (CI run). In the crossing
       record all 16 stress runs and all 32 start-up ends run through
       (Crossing corners).
   * - R23
     - high
     - Ramps from zero stopped because nodes with no DC path regenerated or
       were pulled below ground below about 1 V of VDDA: the up-shifters'
       latches while VDDD was still low (T6 at tt seed 2 at 2.45 us), and
       the bias cell's DL (to -0.54 V at ff, 3.6 V, -40 C).
     - The up-shifter's cross pair is unequal (XMP2 eight times the W/L of
       XMP1) and each output has 54 fF to its reset rail, so it powers up
       in its reset state from 0 V of supply; no static current. DL is
       pulled up by 3.47 Mohm of rppd from 0 V of supply (0.84 to 1.0 uA
       while DL is low). The comparator's latch is precharged by devices
       whose gate is the strobe's shifter output, low from 0 V, and the
       down-shifters have no latch, so neither changed. The start-up node X
       keeps its pull-up chain, since 10 Mohm pull-downs on it slowed the
       start-up to 26 to 85 us (Design failures, "Up-shifters that powered
       up in either state" and "Bias cell: DL pulled below ground on the
       supply ramp").
     - Run and passing. In the CI run the power-up transient
       runs to its end at both seeds of every corner (offset at most
       176.5 uV, READY at 144.5 us, supply current 83.3 uA at tt, step
       error at most 0.50%), and bias_startup is met at all twelve ends
       (at most 4.11 us). make slow-ramp at revision 691df83 runs through at
       slow_cold and fast_hot (R7). The settling transient from zero (make
       settle-zero, 20 seeds at each corner, revision d8993c7) stopped on 1
       of 60 samples, slow_cold seed 20 at 4.34 us, with VDDA already full,
       as BIAS_OK rose; 22 of 60 had stopped with the first shifter change
       alone (Design failures, "Settling from zero on 60 mismatch
       samples"). The start-up bench needed a tighter step control at -40 C
       and 3.6 V as well (Design failures, "Start-up bench: stops near 2.6 V
       at -40 C and 3.6 V").
   * - R24
     - medium
     - The power-up and stress decks held VCM at 1.5 V from time zero while
       VDDA ramped, driving the unpowered amplifier through its inputs.
     - VCM and VIN's source ramp with VDDA in every deck that ramps the
       supplies (power-up, typ, stress, slow ramp, the loop and settling
       decks), as the start-up bench did.
     - Run and passing: power-up, typ and stress at every corner
       in the CI run, with VCM ramped.
   * - R25
     - medium
     - Each corner's nominal state was kept under build/settled and shared
       by every sample through a file lock, across runs.
     - Removed. Each sample settles in its own run folder from its own DC
       solution on the fixture's starting guesses, or from its own ramp
       from zero where that DC solution fails; nothing is written for
       another run.
     - Run and passing: the trim and gain benches' 60 samples each
       in the CI run, every one settled by its own DC solution in the run
       of revision d8993c7 (47 of 60 by dynamic gmin stepping). For tt seeds
       1 and 2 the trim and gain figures are identical before and after the
       change on the same netlist (signoff sim at edd14f0 and 9d546da: codes
       74 and 61, 120.41 and 128.92 uV, worst gain errors 0.0376 and 0.0296
       dB). The whole .ci/run of 28600bf took 108.3 CPU minutes.
   * - R26
     - medium
     - A stopped 1 us ramp turned a normal 1 ms start-up into 1000 us, and
       the crossing record listed figures of stopped stress runs.
     - Each start-up ramp takes its own reference from its own end, and a
       ramp that stops ends the run with an error. doc/crossings.py marks
       every run whose log shows a stopped analysis as failed.
     - Run and passing: tests/test_crossings.py reads a stopped
       stress log (tests/cases/stress_stopped.log) as failed. make
       crossings at revision cac351f listed three start-up runs as failed
       and no figure of a stopped run; the start-up bench's step control
       then let those runs through (Crossing corners).
   * - R27
     - low
     - The pair's routing is not matched: INP to E 1.75 fF against INN to E
       4.20 fF, CP to E 5.72 fF against CN to E 2.52 fF.
     - Not built yet: the pair channel's tracks are to be mirrored about E.
     - Not built yet. DC offset and the replay are unaffected.
   * - R28
     - low
     - On one unused fast_hot draw the power-up transient ended one code
       away from the replay of the same sample.
     - None needed: a code near a decision boundary is within the replay's
       accuracy.
     - powerup.offset_uv beside trim_search.offset_uv for the locked seeds
       (R1). Open, with this reason.
   * - R29
     - high
     - With the drawn bias cell, ladder and trim DAC extracted, the whole
       amplifier grows from about 366 to 606 transistors and CI to about
       155 CPU minutes.
     - Time one extracted sample first and make the benches cheaper.
     - Not built yet: the three blocks are not drawn in this revision.
   * - R30
     - high
     - The headroom floor, defined by the code a calibration lands on, was
       set by the seed nearest a code boundary and left out the comparator.
     - The floor is the lowest VDDA at which the offset after calibration,
       calibrated there with the comparator's share, stays under 400 uV
       read there and at 3.0 V, at slow_cold over 20 seeds.
     - Run: make floor at revision cac351f gives 2.45 V, every
       seed failing at 2.40 V, where the NMOS-only input switch drops the
       pair's base current (Headroom floor); on the draws of revision
       746795f it was 2.60 V, which the monitor's rows keep. A PMOS diode
       for the cascode gate's upper drop gave XMGS about 0.3 V more headroom
       but stopped the start-up bench and was taken out (Design failures,
       "Op amp: more headroom for the cascode gate, not landed").
   * - R31
     - medium
     - The ladder's and DAC's rows cannot see the matching their layouts
       are drawn for, and extraction has no resistance.
     - Centroid tests on the drawn GDS, and printed wire resistances.
     - Not built yet: the blocks are not drawn in this revision.
   * - R32
     - medium
     - Identical ladder units at binary ratios leave 0.082 dB at 24 dB.
     - The ladder keeps its exact sections, each split into equal segments.
     - The exact sections are kept (spice/ladder.spice); the drawn,
       interleaved ladder is not built yet.
   * - R33
     - low
     - A PTAT trim step widens the hot range and LSB, and leaves the worst
       seed near 1.8 uV/C.
     - DAC ratio for about 12 mV half-range at slow_cold, budget redone,
       larger class-AB and bleed devices.
     - Not built yet: the drift stretch row stands unmet in
       signoff/pending (4.49 uV/C).
