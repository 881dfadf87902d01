// Behavioural op amp, trim DAC and comparator around calctl, for the logic bench
`timescale 1ns / 1ps

module analog_model (
    input  logic [6:0] trim,
    input  logic [4:0] tap,
    input  logic       cal,
    input  logic       fb,
    input  logic       cmn,
    input  logic       latch,
    output logic       cmp
);

    // Input offset and trim step, set by the bench. A positive offset moves VOUT up,
    // as a higher code does.
    real offset_uv = 0.0;
    real lsb_uv = 231.0;

    localparam real GBW_HZ = 7.0e6;
    localparam real COMPARATOR_OFFSET_MV = 3.0;
    localparam real RAIL_MV = 1400.0;

    // 6 nA of base current on about 40 fF of INN
    localparam real DROOP_UV_PER_NS = 150.0;

    realtime window_start = 0.0;
    realtime float_start = 0.0;

    initial cmp = 1'b0;

    always @(negedge fb) window_start = $realtime;

    // the last change before INN lost its last switch
    always @(fb, cmn, tap)
        float_start = (!fb && !cmn && tap == '0) ? float_start : $realtime;

    function automatic real tap_gain();
        if (tap[0]) return 1.0;
        if (tap[1]) return 1.9953;
        if (tap[2]) return 3.9811;
        if (tap[3]) return 7.9433;
        return 15.849;
    endfunction

    // residual at the input, with the half-LSB centring cell while cal is high
    function automatic real input_uv();
        real residual;
        residual = offset_uv + lsb_uv * (real'(trim) - 64.0);
        if (cal) residual -= 0.5 * lsb_uv;
        if (!fb && !cmn && tap == '0)
            residual += DROOP_UV_PER_NS * ($realtime - float_start);
        return residual;
    endfunction

    // VOUT - VCM. In the open window the first stage integrates the residual on its
    // Miller capacitors; with FB or a tap closed the loop holds VOUT near VCM.
    function automatic real output_mv();
        real gain_vv, level;
        if (fb)
            gain_vv = 1.0;
        else if (tap != '0)
            gain_vv = tap_gain();
        else
            gain_vv = 1.0 + 2.0 * 3.14159265 * GBW_HZ * ($realtime - window_start) * 1.0e-9;
        level = input_uv() * gain_vv * 1.0e-3;
        if (level > RAIL_MV) level = RAIL_MV;
        if (level < -RAIL_MV) level = -RAIL_MV;
        return level;
    endfunction

    // Decision 100 ns into the strobe (preamplifier, latch and level shifter), held
    // until 30 ns after the strobe ends.
    always @(posedge latch) begin
        #100;
        if (latch) cmp = output_mv() > COMPARATOR_OFFSET_MV;
    end

    always @(negedge latch) begin
        #30;
        if (!latch) cmp = 1'b0;
    end

endmodule
