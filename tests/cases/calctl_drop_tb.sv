// calctl with bias_ok dropped for one clock at a chosen cycle after reset
`timescale 1ns / 1ps

module calctl_drop_tb;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       bias_ok = 1'b1;
    logic [2:0] gain = 3'd4;
    logic       cmp;
    logic [6:0] trim;
    logic [4:0] tap;
    logic       cal, fb, cmn, latch, ready;

    real threshold;
    int  drop_cycle, expected, cycle;
    int  errors = 0;
    int  taps_in_search = 0;
    bit  dropped = 1'b0;

    calctl dut (.*);

    always #500 clk = ~clk;

    assign cmp = latch && (real'(trim) > threshold);

    // a tap may close during a decision only as the last one hands INN over
    function automatic bit handing_over();
        return dut.position == 3'd0 && dut.count == 4'd15;
    endfunction

    always @(clk) begin
        #10;
        if (rst_n && dut.phase == dut.SEARCH && tap != '0 && !handing_over()) begin
            taps_in_search++;
            if (taps_in_search == 1)
                $display("ERROR: tap=%b closed during decision %0d, count %0d, at %0t",
                         tap, 6 - dut.position, dut.count, $realtime);
        end
        if (rst_n && !fb && !cmn && tap == '0) begin
            errors++;
            $display("ERROR: INN floats at %0t", $realtime);
        end
    end

    // bias_ok low from the falling edge before the chosen rising edge to the next
    // falling edge, so the synchroniser samples it once
    always @(negedge clk) begin
        if (rst_n) cycle++;
        if (cycle == drop_cycle && !dropped) begin
            bias_ok = 1'b0;
            dropped = 1'b1;
            @(negedge clk);
            cycle++;
            bias_ok = 1'b1;
        end
    end

    initial begin
        if (!$value$plusargs("threshold=%f", threshold)) $fatal(1, "threshold missing");
        if (!$value$plusargs("expected=%d", expected)) $fatal(1, "expected missing");
        if (!$value$plusargs("drop=%d", drop_cycle)) $fatal(1, "drop missing");

        cycle = 0;
        #2300 rst_n = 1'b1;
        repeat (drop_cycle + 300) @(posedge clk);
        #20;

        if (!dropped) begin
            errors++;
            $display("ERROR: bias_ok was never dropped");
        end
        if (!ready || trim !== expected[6:0] || tap !== 5'b10000 || cal !== 1'b0 || fb !== 1'b0) begin
            errors++;
            $display("ERROR: end state ready=%b code=%0d tap=%b cal=%b fb=%b", ready, trim, tap, cal, fb);
        end
        errors += taps_in_search;

        $display("drop=%0d code=%0d taps_in_search=%0d errors=%0d", drop_cycle, trim, taps_in_search, errors);
        if (errors == 0) $display("RESULT PASS");
        else $display("RESULT FAIL");
        $finish;
    end

endmodule
