// calctl from an unknown state: every output known once RST_N is asserted
`timescale 1ns / 1ps

module reset_test;

    // no initial values, so every pin and flop starts unknown
    logic       clk, rst_n, bias_ok, cmp;
    logic [2:0] gain;
    logic [6:0] trim;
    logic [4:0] tap;
    logic       cal, fb, cmn, latch, ready;

    calctl dut (
        .clk, .rst_n, .bias_ok, .cmp, .gain,
        .trim, .tap, .cal, .fb, .cmn, .latch, .ready
    );

    localparam int WIDTH = 17;

    wire [WIDTH-1:0] outputs = {trim, tap, cal, fb, cmn, latch, ready};

    function automatic string bit_name(int index);
        if (index >= 10) return $sformatf("trim[%0d]", index - 10);
        if (index >= 5)  return $sformatf("tap[%0d]", index - 5);
        case (index)
            4:       return "cal";
            3:       return "fb";
            2:       return "cmn";
            1:       return "latch";
            default: return "ready";
        endcase
    endfunction

    // Unknown output bits, each counted once
    bit             watching = 1'b0;
    bit [WIDTH-1:0] flagged = '0;
    int             unknown_bits = 0;
    int             samples = 0;
    int             unknown_before = 0;
    int             ready_rises = 0;

    function automatic void sample();
        samples++;
        for (int i = 0; i < WIDTH; i++)
            if ($isunknown(outputs[i]) && !flagged[i]) begin
                flagged[i] = 1'b1;
                unknown_bits++;
                $display("UNKNOWN %s is %b at %0.3f us", bit_name(i), outputs[i], $realtime / 1000.0);
            end
    endfunction

    always @(outputs) if (watching) sample();
    always #100 if (watching) sample();
    always @(clk) if (watching) #1 sample();

    always @(posedge ready) if (watching) ready_rises++;

    // comparator stand-in: VOUT above VCM from code 91 up, answered 100 ns into the strobe
    always @(posedge latch) #100 cmp = trim > 7'd90;
    always @(negedge latch) #30 cmp = 1'b0;

    initial begin
        #1000;
        for (int i = 0; i < WIDTH; i++) unknown_before += $isunknown(outputs[i]);

        // asserted while the clock and every other pin are still unknown
        rst_n = 1'b0;
        #1 watching = 1'b1;
        sample();

        #700 clk = 1'b0;
        fork
            forever #500 clk = !clk;
        join_none

        #1500;
        gain = 3'd3;
        bias_ok = 1'b0;
        cmp = 1'b0;

        // released with BIAS_OK low, which rises later between two edges
        #3100 rst_n = 1'b1;
        #3500 bias_ok = 1'b1;
        repeat (300) begin
            @(posedge clk);
            if (ready === 1'b1) break;
        end
        repeat (10) @(posedge clk);
        #200 gain = 3'd6;
        repeat (20) @(posedge clk);

        // asserted again with the other pins unknown, released with them known
        #300 rst_n = 1'b0;
        gain = 3'bx;
        bias_ok = 1'bx;
        repeat (5) @(posedge clk);
        #100;
        gain = 3'd1;
        bias_ok = 1'b1;
        repeat (2) @(posedge clk);
        #300 rst_n = 1'b1;
        repeat (160) @(posedge clk);

        $display("reset test: %0d unknown output bits, %0d samples, %0d unknown before reset, READY rose %0d times",
                 unknown_bits, samples, unknown_before, ready_rises);
        $finish;
    end

endmodule
