// Self-checking bench of calctl around the analog model
`timescale 1ns / 1ps

module logic_bench;

    // synchroniser, the 16-cycle wait and seven decisions of 16 cycles
    localparam int READY_EDGES = 2 + 16 + 7 * 16;
    localparam logic [6:0] TRIM_MID = 7'b1000000;

    // rising edges over which the gain pins must hold before the tap has to follow
    localparam int GAIN_LATENCY = 8;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       bias_ok = 1'b0;
    logic [2:0] gain = 3'd0;
    logic       cmp;
    logic [6:0] trim;
    logic [4:0] tap;
    logic       cal, fb, cmn, latch, ready;

    calctl dut (
        .clk, .rst_n, .bias_ok, .cmp, .gain,
        .trim, .tap, .cal, .fb, .cmn, .latch, .ready
    );

    analog_model analog (.trim, .tap, .cal, .fb, .cmn, .latch, .cmp);

    // 1 MHz clock that can be held at either level
    bit running = 1'b1;
    always #500 if (running) clk = !clk;

    // Failure records
    //
    // A check that fails counts once for each case, and its first occurrence is
    // printed with the rising edge since the case began and the cycle of the sequence.
    string case_name = "none";
    int    cases = 0;
    int    checks = 0;
    int    failures = 0;
    int    case_edges = 0;
    bit    checking = 1'b0;
    bit    failed[string];

    typedef enum logic [1:0] {REF_SETTLE, REF_SEARCH, REF_CLOSED} ref_phase_t;

    ref_phase_t ref_phase;
    int         ref_count;
    int         ref_position;
    logic [6:0] ref_code;
    logic       ref_meta, ref_sync;

    function automatic string where_now();
        if (!rst_n) return "in reset";
        case (ref_phase)
            REF_SETTLE: return $sformatf("settle cycle %0d", ref_count);
            REF_SEARCH: return $sformatf("decision %0d cycle %0d", 6 - ref_position, ref_count);
            default:    return "closed loop";
        endcase
    endfunction

    function automatic void check(bit ok, string name, string signal, string detail);
        string key;
        checks++;
        if (ok) return;
        key = {case_name, " / ", name};
        if (failed.exists(key)) return;
        failed[key] = 1'b1;
        failures++;
        $display("FAIL %s / %s: edge %0d, %s, t %0.1f us, %s %s",
                 case_name, name, case_edges, where_now(), $realtime / 1000.0, signal, detail);
    endfunction

    function automatic logic [4:0] decode(logic [2:0] code);
        return code > 3'd4 ? 5'b10000 : 5'b00001 << code;
    endfunction

    // Reference sequence
    //
    // The phases of the architecture's calibration sequence, driven by the same pins:
    // a two-flop synchroniser on BIAS_OK, a 16-cycle wait and seven decisions of 16
    // cycles, each deciding on the comparator at the end of its cycle 14.
    always @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            {ref_sync, ref_meta} <= 2'b00;
            ref_phase    <= REF_SETTLE;
            ref_count    <= 0;
            ref_position <= 6;
            ref_code     <= TRIM_MID;
        end else begin
            {ref_sync, ref_meta} <= {ref_meta, bias_ok};
            if (!ref_sync) begin
                ref_phase    <= REF_SETTLE;
                ref_count    <= 0;
                ref_position <= 6;
                ref_code     <= TRIM_MID;
            end else
                case (ref_phase)
                    REF_SETTLE:
                        if (ref_count == 15) begin
                            ref_phase <= REF_SEARCH;
                            ref_count <= 0;
                        end else
                            ref_count <= ref_count + 1;

                    REF_SEARCH: begin
                        if (ref_count == 14 && cmp) ref_code[ref_position] <= 1'b0;
                        if (ref_count == 15) begin
                            ref_count <= 0;
                            if (ref_position == 0)
                                ref_phase <= REF_CLOSED;
                            else begin
                                ref_position <= ref_position - 1;
                                ref_code[ref_position - 1] <= 1'b1;
                            end
                        end else
                            ref_count <= ref_count + 1;
                    end

                    default: ;
                endcase
        end

    // Pin history
    logic [2:0] gain_seen[GAIN_LATENCY];
    int         gain_stable = 0;
    int         start_edges = 0;
    int         ready_edge = -1;
    logic       ready_before = 1'b0;
    logic [4:0] tap_before = '0;
    logic       fb_before = 1'b1;
    logic [6:0] held_before = '0;
    realtime    fb_opened = 0.0;

    always @(posedge clk) begin
        if (gain == gain_seen[0]) gain_stable++;
        else                      gain_stable = 1;
        for (int i = GAIN_LATENCY - 1; i > 0; i--) gain_seen[i] = gain_seen[i - 1];
        gain_seen[0] = gain;
        start_edges++;
        case_edges++;
    end

    function automatic logic [4:0] recent_taps();
        logic [4:0] taps = '0;
        for (int i = 0; i < GAIN_LATENCY; i++) taps |= decode(gain_seen[i]);
        return taps;
    endfunction

    always @(negedge fb) fb_opened = $realtime;

    // Cycle checks
    //
    // Each output after every rising edge against the reference sequence. A tap may be
    // closed in SETTLE for the one cycle in which FB has just closed (make before
    // break after a bias drop), and in a decision only once the last one has handed
    // INN over.
    function automatic void check_tap_choice(string what);
        check($onehot(tap) || ($countones(tap) == 2 && $countones(tap_before) < 2),
              {what, " tap count"}, "tap", $sformatf("%b", tap));
        check((tap & ~recent_taps()) == '0, {what, " stray tap"}, "tap",
              $sformatf("%b with gain %0d", tap, gain));
        if (gain_stable >= GAIN_LATENCY)
            check(tap == decode(gain), {what, " tap decode"}, "tap",
                  $sformatf("%b, expected %b for gain %0d", tap, decode(gain), gain));
    endfunction

    function automatic void check_cycle();
        int  count = ref_count;
        bit  last = ref_position == 0;

        case (ref_phase)
            REF_SETTLE: begin
                check(trim == TRIM_MID, "settle trim", "trim", $sformatf("%b", trim));
                check(cal, "settle cal", "cal", "low");
                check(fb, "settle fb", "fb", "open");
                check(!latch, "settle latch", "latch", "high");
                check(!ready, "settle ready", "ready", "high");
                check(tap == '0 || (tap == tap_before && !fb_before),
                      "tap left closed with FB", "tap", $sformatf("%b", tap));
            end

            REF_SEARCH: begin
                check(trim == ref_code, "search trim", "trim",
                      $sformatf("%b, expected %b", trim, ref_code));
                check(fb == (count <= 6 || (count == 15 && !last)), "search fb", "fb",
                      fb ? "closed" : "open");
                check(latch == (count == 14), "search latch", "latch", latch ? "high" : "low");
                check(cal, "search cal", "cal", "low");
                check(!ready, "search ready", "ready", "high");
                if (last && count == 15) begin
                    check(tap != '0, "no tap at the hand-over", "tap", "none closed");
                    check_tap_choice("hand-over");
                end else
                    check(tap == '0, "tap closed while a decision runs", "tap",
                          $sformatf("%b", tap));
            end

            default: begin
                check(trim == ref_code, "ready trim", "trim",
                      $sformatf("%b, expected %b", trim, ref_code));
                check(!cal, "ready cal", "cal", "high");
                check(!fb, "ready fb", "fb", "closed");
                check(!latch, "ready latch", "latch", "high");
                check(ready, "ready low in closed loop", "ready", "low");
                check(tap != '0, "no tap in closed loop", "tap", "none closed");
                check_tap_choice("closed-loop");
            end
        endcase
    endfunction

    always @(posedge clk) begin
        #1;
        if (checking && rst_n) check_cycle();
        if (ready && !ready_before && ready_edge < 0) ready_edge = start_edges;
        ready_before = ready;
        tap_before = tap;
        fb_before = fb;
    end

    always @(negedge clk) begin
        #1;
        if (checking && rst_n)
            check(cmn == (ref_phase == REF_SEARCH && ref_count >= 6 && ref_count <= 14),
                  "cmn", "cmn", cmn ? "closed" : "open");
    end

    // INN holders
    //
    // After every clock edge INN must be held by FB, CMN or a tap, and one switch
    // that held it before the edge must still hold it after, since switches that open
    // and close on one edge race. The asynchronous reset is left out of the second
    // check: it closes FB and opens the others at one instant by design.
    always @(clk) begin
        #1;
        if (checking && rst_n) begin
            check({tap, fb, cmn} != '0, "INN floats", "fb cmn tap", $sformatf("%b %b %b", fb, cmn, tap));
            check(({tap, fb, cmn} & held_before) != '0, "break before make on INN", "fb cmn tap",
                  $sformatf("%b %b %b after %b %b %b", fb, cmn, tap,
                            held_before[1], held_before[0], held_before[6:2]));
        end
        held_before = {tap, fb, cmn};
    end

    always @(rst_n) begin
        #1;
        held_before = {tap, fb, cmn};
    end

    always #100
        if (checking && rst_n)
            check({tap, fb, cmn} != '0, "INN floats", "fb cmn tap", $sformatf("%b %b %b", fb, cmn, tap));

    // every strobe in the open window, after at least six cycles of it
    always @(posedge latch) begin
        #1;
        if (checking) begin
            check(cal && cmn && !fb && tap == '0, "strobe outside the open window", "cal cmn fb tap",
                  $sformatf("%b %b %b %b", cal, cmn, fb, tap));
            check($realtime - fb_opened >= 6000.0, "open window too short", "fb",
                  $sformatf("open %0.0f ns", $realtime - fb_opened));
        end
    end

    // Stimulus helpers

    int unsigned random_state = 32'h2545f491;

    function automatic real uniform();
        random_state ^= random_state << 13;
        random_state ^= random_state >> 17;
        random_state ^= random_state << 5;
        return real'(random_state) / 4294967296.0;
    endfunction

    // largest code whose search residual (half-LSB cell in) is not above zero
    function automatic int ideal_code(real offset_lsb);
        int best = 0;
        for (int code = 0; code < 128; code++)
            if (offset_lsb + real'(code) - 64.5 <= 0.0) best = code;
        return best;
    endfunction

    int expected_code;

    function automatic void set_offset(real offset_lsb, real lsb_uv);
        analog.offset_uv = offset_lsb * lsb_uv;
        analog.lsb_uv = lsb_uv;
        expected_code = ideal_code(offset_lsb);
    endfunction

    function automatic void check_reset_state();
        check(trim == TRIM_MID, "reset trim", "trim", $sformatf("%b", trim));
        check(tap == '0, "reset tap", "tap", $sformatf("%b", tap));
        check(cal, "reset cal", "cal", "low");
        check(fb, "reset fb", "fb", "open");
        check(!cmn, "reset cmn", "cmn", "closed");
        check(!latch, "reset latch", "latch", "high");
        check(!ready, "reset ready", "ready", "high");
    endfunction

    function automatic void restart_count();
        start_edges = 0;
        ready_edge = -1;
    endfunction

    // Reset at a falling edge, released 300 ns after a rising one with BIAS_OK high.
    task automatic begin_case(string name, real offset_lsb, real lsb_uv, logic [2:0] code);
        checking = 1'b0;
        case_name = name;
        cases++;
        @(negedge clk);
        #100;
        rst_n = 1'b0;
        bias_ok = 1'b1;
        gain = code;
        set_offset(offset_lsb, lsb_uv);
        #1;
        check_reset_state();
        repeat (3) @(posedge clk);
        #300;
        case_edges = 0;
        rst_n = 1'b1;
        restart_count();
        checking = 1'b1;
    endtask

    // READY on the right edge after the last start, the ideal code, and the tap of the
    // pins once they have been still long enough
    task automatic finish_case();
        int waited = 0;
        while (ready_edge < 0 && waited < 2 * READY_EDGES) begin
            @(posedge clk);
            #2;
            waited++;
        end
        check(ready_edge == READY_EDGES, "READY edge", "ready",
              $sformatf("rose on edge %0d of the calibration, expected %0d", ready_edge, READY_EDGES));
        check(int'(trim) == expected_code, "final code", "trim",
              $sformatf("%0d, expected %0d", trim, expected_code));
        repeat (GAIN_LATENCY + 2) @(posedge clk);
        #2;
        check(ready && tap == decode(gain), "tap after READY", "tap",
              $sformatf("%b, expected %b for gain %0d", tap, decode(gain), gain));
    endtask

    // waits for a rising edge that starts the given cycle of the reference sequence
    task automatic wait_cycle(ref_phase_t phase, int decision, int count);
        int waited = 0;
        do begin
            @(posedge clk);
            #2;
            waited++;
        end while (!(ref_phase == phase && ref_count == count &&
                     (phase != REF_SEARCH || ref_position == 6 - decision)) && waited < 400);
        check(waited < 400, "sequence", "-", $sformatf("%s not reached", where_now()));
    endtask

    // BIAS_OK low from the next falling edge across the given number of rising edges
    task automatic drop_bias(int edges);
        @(negedge clk);
        #50;
        bias_ok = 1'b0;
        repeat (edges) @(posedge clk);
        @(negedge clk);
        #50;
        bias_ok = 1'b1;
        restart_count();
    endtask

    task automatic pulse_reset(int edges, real offset_lsb, real lsb_uv);
        @(negedge clk);
        #200;
        rst_n = 1'b0;
        #1;
        check_reset_state();
        set_offset(offset_lsb, lsb_uv);
        if (edges == 0)
            #150;
        else
            repeat (edges) begin
                @(posedge clk);
                #1;
                check_reset_state();
            end
        #100;
        rst_n = 1'b1;
        restart_count();
    endtask

    task automatic stop_clock(bit high, int microseconds);
        logic [16:0] outputs;
        if (high) @(posedge clk);
        else      @(negedge clk);
        running = 1'b0;
        #1;
        outputs = {trim, tap, cal, fb, cmn, latch, ready};
        repeat (microseconds * 10) begin
            #100;
            check({trim, tap, cal, fb, cmn, latch, ready} == outputs, "outputs move with the clock stopped",
                  "outputs", $sformatf("%b, held %b", {trim, tap, cal, fb, cmn, latch, ready}, outputs));
        end
        running = 1'b1;
    endtask

    // Cases

    localparam real LSB_UV[3] = '{180.0, 231.0, 290.0};

    // edges of the range and beyond, in LSB
    localparam int EDGE_COUNT = 24;
    localparam real EDGE_OFFSETS[EDGE_COUNT] = '{
        -200.0, -100.0, -64.9, -64.2, -63.8, -63.3, -62.7, -62.3, -32.2, -1.2, -0.8, -0.3,
        0.0, 0.3, 0.8, 1.2, 31.9, 63.2, 63.3, 63.7, 64.2, 64.8, 100.0, 200.0
    };

    localparam int RANDOM_COUNT = 276;

    task automatic sweep();
        real offset_lsb, fraction;
        for (int index = 0; index < EDGE_COUNT + RANDOM_COUNT; index++) begin
            if (index < EDGE_COUNT)
                offset_lsb = EDGE_OFFSETS[index];
            else begin
                offset_lsb = -80.0 + 160.0 * uniform();
                // keep 0.1 LSB from a decision threshold, which the comparator's
                // input-referred offset could move
                fraction = offset_lsb - $floor(offset_lsb);
                if (fraction > 0.4 && fraction < 0.6) offset_lsb += 0.25;
            end
            begin_case($sformatf("offset %0.3f LSB, LSB %0.0f uV, gain %0d", offset_lsb,
                                 LSB_UV[index % 3], index % 8),
                       offset_lsb, LSB_UV[index % 3], 3'(index % 8));
            finish_case();
        end
    endtask

    // BIAS_OK drops that reach the logic at the given cycle
    task automatic bias_drop_cases();
        int targets[4] = '{3, 10, 14, 15};
        int decisions[3] = '{0, 3, 6};
        int lengths[2] = '{1, 5};

        foreach (lengths[l]) begin
            begin_case($sformatf("BIAS_OK low %0d edges in the wait", lengths[l]), 12.3, 231.0, 3'd4);
            wait_cycle(REF_SETTLE, 0, 6);
            drop_bias(lengths[l]);
            finish_case();

            foreach (decisions[d])
                foreach (targets[t]) begin
                    begin_case($sformatf("BIAS_OK low %0d edges from decision %0d cycle %0d",
                                         lengths[l], decisions[d], targets[t]),
                               -23.8, 231.0, 3'(1 + d));
                    wait_cycle(REF_SEARCH, decisions[d], targets[t] - 2);
                    drop_bias(lengths[l]);
                    finish_case();
                end

            begin_case($sformatf("BIAS_OK low %0d edges after READY", lengths[l]), 40.2, 290.0, 3'd2);
            finish_case();
            repeat (7) @(posedge clk);
            drop_bias(lengths[l]);
            finish_case();
        end

        // shorter than a clock, between two edges: not seen
        begin_case("BIAS_OK glitch between two edges", -5.3, 180.0, 3'd3);
        wait_cycle(REF_SEARCH, 2, 9);
        @(negedge clk);
        #100 bias_ok = 1'b0;
        #200 bias_ok = 1'b1;
        finish_case();
    endtask

    task automatic reset_cases();
        begin_case("RST_N in the wait", 7.7, 231.0, 3'd4);
        wait_cycle(REF_SETTLE, 0, 5);
        pulse_reset(2, -17.2, 231.0);
        finish_case();

        begin_case("RST_N in the reset part of decision 0", 30.2, 180.0, 3'd0);
        wait_cycle(REF_SEARCH, 0, 3);
        pulse_reset(2, -44.1, 180.0);
        finish_case();

        begin_case("RST_N in the window of decision 2", -9.9, 290.0, 3'd1);
        wait_cycle(REF_SEARCH, 2, 9);
        pulse_reset(3, 22.7, 290.0);
        finish_case();

        begin_case("RST_N in the strobe of decision 3", 50.1, 231.0, 3'd2);
        wait_cycle(REF_SEARCH, 3, 14);
        pulse_reset(1, 3.3, 231.0);
        finish_case();

        begin_case("RST_N at the hand-over of decision 6", -60.2, 231.0, 3'd4);
        wait_cycle(REF_SEARCH, 6, 15);
        pulse_reset(2, 58.8, 231.0);
        finish_case();

        begin_case("RST_N pulse shorter than a clock in decision 5", 1.8, 180.0, 3'd3);
        wait_cycle(REF_SEARCH, 5, 10);
        pulse_reset(0, -1.8, 180.0);
        finish_case();

        begin_case("RST_N after READY", -33.3, 290.0, 3'd6);
        finish_case();
        repeat (5) @(posedge clk);
        pulse_reset(2, 33.8, 290.0);
        finish_case();
    endtask

    task automatic clock_stop_cases();
        int decisions[4] = '{1, 2, 3, 6};
        int counts[4] = '{4, 10, 14, 15};
        bit levels[2] = '{1'b0, 1'b1};
        foreach (levels[l])
            foreach (decisions[i]) begin
                begin_case($sformatf("clock held %s for 20 us in decision %0d cycle %0d",
                                     levels[l] ? "high" : "low", decisions[i], counts[i]),
                           -11.2 + 7.0 * i, 231.0, 3'(i + l));
                wait_cycle(REF_SEARCH, decisions[i], counts[i]);
                stop_clock(levels[l], 20);
                finish_case();
            end
    endtask

    task automatic gain_cases();
        logic [2:0] steps[12] = '{3'd4, 3'd0, 3'd1, 3'd2, 3'd3, 3'd4, 3'd5, 3'd7, 3'd2, 3'd6, 3'd0, 3'd3};
        int decisions[8] = '{-1, 0, 3, 6, 6, 6, 6, 6};
        int counts[8] = '{5, 8, 12, 5, 11, 12, 13, 15};

        begin_case("gain steps while READY", 14.4, 231.0, 3'd0);
        finish_case();
        foreach (steps[i]) begin
            @(negedge clk);
            repeat (i) #37;
            gain = steps[i];
            repeat (GAIN_LATENCY + 4) @(posedge clk);
            #2;
            check(tap == decode(gain), "tap after a gain step", "tap",
                  $sformatf("%b, expected %b for gain %0d", tap, decode(gain), gain));
        end

        // a skewed change from 1 to 2 that reads 3 on one edge must not close tap 3
        begin_case("gain skew while READY", -4.4, 231.0, 3'd1);
        finish_case();
        @(negedge clk);
        #300 gain = 3'd3;
        #400 gain = 3'd2;
        repeat (GAIN_LATENCY + 4) begin
            @(posedge clk);
            #2;
            check(!tap[3], "stray tap from a skewed gain change", "tap", $sformatf("%b", tap));
        end
        check(tap == decode(3'd2), "tap after a skewed gain change", "tap", $sformatf("%b", tap));

        foreach (decisions[i]) begin
            if (decisions[i] < 0) begin
                begin_case("gain change in the wait", 20.6, 180.0, 3'd2);
                wait_cycle(REF_SETTLE, 0, counts[i]);
            end else begin
                begin_case($sformatf("gain change in decision %0d cycle %0d", decisions[i], counts[i]),
                           -37.3 + 9.0 * i, 231.0, 3'((i + 2) % 5));
                wait_cycle(REF_SEARCH, decisions[i], counts[i]);
            end
            @(negedge clk);
            #120;
            gain = 3'(i % 5);
            finish_case();
        end
    endtask

    initial begin
        // watchdog, far beyond the cases' own limits
        #(200_000_000);
        $fatal(1, "logic bench: no end after 200 ms of simulated time");
    end

    initial begin
        sweep();
        bias_drop_cases();
        reset_cases();
        clock_stop_cases();
        gain_cases();
        checking = 1'b0;
        $display("logic bench: %0d cases, %0d checks, %0d failures", cases, checks, failures);
        $finish;
    end

endmodule
