// Trim search of calctl against a fixed comparator threshold
`timescale 1ns / 1ps

module calctl_search_tb;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       bias_ok = 1'b1;
    logic [2:0] gain = 3'd4;
    logic       cmp;
    logic [6:0] trim;
    logic [4:0] tap;
    logic       cal, fb, cmn, latch, ready;

    real     threshold;
    int      expected, cycles;
    int      errors = 0;
    realtime release_time, ready_time;

    calctl dut (.*);

    always #500 clk = ~clk;

    // The amplifier output is above VCM once the code exceeds the threshold, and the
    // comparator only answers while it is strobed.
    assign cmp = latch && (real'(trim) > threshold);

    // INN must always have a closed switch once reset is released
    always @(fb, cmn, tap)
        if (rst_n && !fb && !cmn && tap == '0) begin
            errors++;
            $display("ERROR: INN floats at %0t", $realtime);
        end

    always @(posedge ready) ready_time = $realtime;

    initial begin
        if (!$value$plusargs("threshold=%f", threshold)) $fatal(1, "threshold missing");
        if (!$value$plusargs("expected=%d", expected)) $fatal(1, "expected missing");

        // outputs are unknown until rst_n is asserted
        #1200 rst_n = 1'b0;
        #5;
        if (trim !== 7'd64 || tap !== '0 || cal !== 1'b1 || fb !== 1'b1 || cmn !== 1'b0 ||
            latch !== 1'b0 || ready !== 1'b0) begin
            errors++;
            $display("ERROR: reset state trim=%b tap=%b cal=%b fb=%b cmn=%b latch=%b ready=%b",
                     trim, tap, cal, fb, cmn, latch, ready);
        end

        #2300 rst_n = 1'b1;
        release_time = $realtime;
        repeat (200) @(posedge clk);
        #20;

        cycles = (ready_time - release_time) / 1000.0 + 0.5;
        if (!ready) begin
            errors++;
            $display("ERROR: ready low after 200 cycles");
        end
        if (trim !== expected[6:0]) begin
            errors++;
            $display("ERROR: final code %0d, expected %0d", trim, expected);
        end
        if (tap !== 5'b10000 || cal !== 1'b0 || fb !== 1'b0 || cmn !== 1'b0) begin
            errors++;
            $display("ERROR: closed-loop state tap=%b cal=%b fb=%b cmn=%b", tap, cal, fb, cmn);
        end

        $display("threshold=%0.2f code=%0d ready_cycles=%0d errors=%0d", threshold, trim, cycles, errors);
        if (errors == 0) $display("RESULT PASS");
        else $display("RESULT FAIL");
        $finish;
    end

endmodule
