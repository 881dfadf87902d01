Design review
=============

The plan was reviewed once before any circuit was designed, by reading the
specification, the plan and the locked limits and working cases by hand from
the kit's model files. A second reading of the plan and the specification
added three cases (S1 to S3). Nothing was simulated in either reading. A
review of the first landing added R14 to R22, each with a simulated failing
case. The table below keeps each case with the fix and the run that now
covers it. The state of a run is one of: run and passing, run and
failing, or not built yet. "signoff run" is the whole sign-off run of this
revision with the sample counts of the locked rows, and "signoff sim" a
single run of one bench at one or more corners, with the sample count it
names. The op amp is the extracted drawn core in every run of this revision;
the other blocks are schematics.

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
       the first decision. Run and passing: in the CI run of revision 95f869a
       the two agree to 0.01 uV and end on the same codes for seed 1 at tt
       (103.6 uV) and seeds 1 and 2 at slow_cold (71.0 and 31.6) and
       fast_hot (102.3 and 153.5); tt seed 2's power-up run stops (R22).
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
     - make slow-ramp (outside CI) at slow_cold and fast_hot. The result is
       recorded in Power-up on a 1 ms supply ramp: READY at 1056.5 us with
       32.8 uV at slow_cold and at 906.5 us with 10.9 uV at fast_hot, both
       after VDDA passed about 2.8 V (revision bc05e68, extracted op amp).
       Run and passing.
   * - R8
     - medium
     - With VDDA up and VDDD absent, every up-shifter's outputs rise and the
       switches half-conduct, shorting VIN to VCM.
     - A weak long-channel keeper in each lsup toward its reset level.
     - The stress bench holds VIN 1 V above VCM with VDDD off and prints
       vin_leak_ua, held to 1 uA by the project's row
       unpowered_logic_isolation. Run and passing: at most 5.4 pA (CI run of
       revision 95f869a), most of it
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
     - The start-up bench takes its reference from the end of a separate
       run on a 1 us ramp, 49 us after the supply is up, gives 1000 us when
       the core never reaches it or BIAS_OK stays low, and loads the bias
       with the real op amp, trim DAC and comparator. Run and passing: 2.73,
       4.11 and 2.15 us at tt, slow_cold and fast_hot (the CI run of revision
       95f869a).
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
     - Run and failing, not in this revision: a first redesign met a
       rising sigma of 11.8 to 14.6 mV on 59 of 60 samples but broke the AC
       benches' operating points; a second, with the core's pair as eight
       against 64 units, left 35.8 mV at tt (Design failures, "Supply
       monitor redesign not landed"). The monitor bench comes with the
       monitor. Listed in signoff/pending.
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
     - Two causes removed (VCM driven above an unpowered supply, uic on the
       1 ms start-up ramp). Mismatch samples of the trim and gain benches
       start from the nominal state of their corner, a DC solution at full
       supply. The rest is not found: the blame moves with the order of
       the npn13G2 lines, and no solver setting, model parameter or hold
       device changed how many runs stop (Design failures, "Ramps from zero
       that stop"). Starting the power-up deck from the settled state
       failed at its operating point, where the logic's outputs are all low.
     - Still open for power-up: the start-up bench passes at the three
       corners (2.73, 4.11 and 2.15 us) and stress at all six corner and
       supply pairs, while power-up stops at tt seed 2 (CI run of revision
       95f869a); its four rows stand in signoff/pending. In the crossing
       record (make crossings) the trim replay runs at all eight crossings,
       while the start-up bench's 1 us ramp stops at ss and ff at 3.6 V and
       -40 C (printed as 1000 us) and the stress run stops at ff, 3.6 V,
       -40 C and at fs, 3.0 V.
