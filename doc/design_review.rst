Design review
=============

The plan was reviewed once before any circuit was designed, by reading the
specification, the plan and the locked limits and working cases by hand from
the kit's model files. A second reading of the plan and the specification
added three cases (S1 to S3). Nothing was simulated in either reading. The
table below keeps each case with the fix that went into the plan and the run
that now covers it. The state of a run is one of: run and passing, run and
failing, or not built yet. "signoff run" is the whole sign-off run of this
revision with the sample counts of the locked rows, and "signoff sim" a
single run of one bench at one corner without mismatch. Every figure is from
the schematic.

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
       the first decision. Run and passing: in the signoff run the two agree
       to 0.01 uV for seeds 1 and 2 at every corner (tt 83.7 and 25.2 uV,
       slow_cold 77.6 and 61.0, fast_hot 21.7 and 101.8), and both end on
       the same codes.
   * - R2
     - high
     - A mirror-fed NMOS output with its own "Miller" capacitor is a
       non-inverting path, so the plan's first op amp had less than 55
       degrees of phase margin.
     - Mirror-loaded first stage and a floating class-AB control that carries
       the first-stage output in phase to the NMOS gate. Each output device
       has its own Miller capacitor and tracking nulling device.
     - stability.pm_deg at every corner, with Rz·gm of both nulling devices
       printed beside it. Run and passing: 68.0, 66.5 and 66.9 degrees at
       tt, slow_cold and fast_hot. The AC of both output gates against the
       first-stage output is not built yet (pending).
   * - R3
     - high
     - VIN held at a rail, or G stepped from 24 to 0 dB while driven, left a
       cut-off input's collector high, with VCE of 1.5 to 2.9 V.
     - A 0.3 uA bleed sink on each collector keeps both cascodes on.
     - stress.vce_max_v at 3.0 and 3.6 V at every corner, with VIN held at
       each rail at 0 and 24 dB and G stepped while driven. Run and passing:
       at most 1.33 V (slow_cold, 3.6 V). The largest reverse VBE printed
       beside it is 2.14 V (fast_hot, 3.6 V), which no row judges.
   * - R4
     - medium
     - A fixed half-LSB shift leaves the residual in (-1, 0] LSB, so a
       crossing 0.9 LSB above a code gave 236 uV at fast_hot.
     - A half-LSB cell steered by CAL, on during the search only.
     - tests/test_trim_search.py places the crossing 0.9 LSB above code 40
       and expects code 41; a second case without the cell expects 40. Run
       and passing in the pytest run of CI. trim_search.offset_uv at
       fast_hot is at most 187.5 uV over 20 seeds in the signoff run.
   * - R5
     - medium
     - Base current through the 6 dB tap's 20 kOhm left about 110 uV that
       calibration never sees.
     - 40 kOhm string, at most 10 kOhm at the worst tap, and the offset
       budgeted at the worst gain.
     - trim_search prints offset_0db_uv to offset_24db_uv and offset_uv
       takes the largest magnitude. Run and passing: at slow_cold the 6 dB
       figure is the worst, 42.5 uV (signoff sim trim_search, nominal).
   * - R6
     - medium
     - The trim half-range shrinks to 10.49 mV at -40 C, under the 10 mV row
       once DAC-to-tail mismatch is added.
     - Half-range at least 11.5 mV at -40 C.
     - trim_search.range_mv at slow_cold over 20 seeds in the signoff run,
       14.86 mV at least, and one nominal run, 15.5 mV (signoff sim
       trim_search). Run and passing.
   * - R7
     - medium
     - With a 1 ms VDDA ramp and RST_N high, BIAS_OK rose near 1.8 V and the
       search ran on a starved amplifier.
     - BIAS_OK also needs VDDA above about 2.8 V, with hysteresis.
     - make slow-ramp (outside CI) at slow_cold and fast_hot. The result is
       recorded in Power-up on a 1 ms supply ramp: READY at 1055.5 us with 6.0 uV at slow_cold and at 906.5 us with 110.3 uV at fast_hot, both after VDDA passed 2.8 V. Run and passing.
   * - R8
     - medium
     - With VDDA up and VDDD absent, every up-shifter's outputs rise and the
       switches half-conduct, shorting VIN to VCM.
     - A weak long-channel keeper in each lsup toward its reset level.
     - The stress bench holds VIN 1 V above VCM with VDDD off and prints
       vin_leak_ua, held to 1 uA by the project's row
       unpowered_logic_isolation. Run and passing: at most 5.1 pA, most of it
       the simulator's 1 TOhm node shunt.
   * - R9
     - medium
     - VDDA first and VDDD later with RST_N high: the logic is never reset.
     - RST_N is specified low until both supplies are valid, and every bench
       follows that order.
     - The Icarus reset test that starts from unknown state is not built
       yet (pending: reset test).
   * - R10
     - low
     - Minimum-size input-side transmission gates add 8 to 10 nV/rtHz each.
     - The two switches in series with the inputs are at most 1.5 kOhm.
     - noise.en_nv at tt. Run and failing against the 20 nV stretch row:
       20.2 nV/rtHz. Per-device contributions are not printed yet (pending).
   * - R11
     - low
     - The pair's gm follows R, so GBW spans about 5.8 to 8.5 MHz.
     - Text corrected; output pole placed for the fastest corner.
     - bandwidth.bw24_khz and stability.pm_deg at every corner. Run and
       passing: 467 kHz at slow_cold to 699 kHz at fast_hot.
   * - R12
     - medium
     - One npn13G2 instance a side gives 3.7 mV offset sigma.
     - Four unit instances a side in common centroid, never m=.
     - spice/opamp.spice has XQP1 to XQP4 and XQN1 to XQN4. Over 20 seeds
       the untrimmed offset has a sigma of 1.9 mV at tt, and inside_uv is at
       least 10.5 mV at every corner (signoff run). The common-centroid
       layout is not built yet.
   * - R13
     - medium
     - An npn13G2 with its collector on a supply and its base near a MOS
       gate sits at VCE of 1.55 to 1.7 V.
     - No npn13G2 outside the input pair and the bias core, which sits under
       hv cascodes.
     - stress.vce_max_v is the largest of the pair's two sides and the bias
       core's two branches. Run and passing: the core's devices reach 1.11 V
       at slow_cold and 0.92 V at fast_hot (3.6 V).
   * - S1
     - high
     - VIN at VDDA at 24 dB: INP's emitter follows to about 2.1 V, the input
       cascode runs out of VGS and the output falls to VSS instead of VDDA.
     - The VIN switch is NMOS only, so INP stops one VGS below VDDA and the
       cascodes keep conducting.
     - The stress bench reads VOUT against VCM with VIN at each rail at 0
       and 24 dB, held to 0.2 V on the right side by the project's row
       overdrive_polarity. Run and passing: at least 0.57 V (slow_cold,
       3.0 V).
   * - S2
     - high
     - The offset, phase-margin, bandwidth and model-agreement rows are
       judged on the schematic in a configuration of kind models, so a
       drawn core with parasitics, DRC errors or an LVS mismatch would pass.
     - A configuration of kind analog for the drawn op amp core, holding
       those rows at all three corners.
     - Not built yet (pending: drawn core).
   * - S3
     - medium
     - A start-up that relies on the supply's slope never starts on a 1 ms
       ramp, and a start time measured against that run's own final value
       reads near zero.
     - Measure against the conducting operating point found separately, and
       fail when the current never reaches it.
     - The start-up bench takes its reference from a separate operating
       point of the conducting core, runs 1000 us when the core fails to
       start, and loads the bias with the real op amp, trim DAC and
       comparator. Run and passing: 4.07 us at slow_cold (signoff sim
       startup).
