// Offset calibration and gain select for the gridtrim PGA
//
// Once reset is released and the synchronised bias_ok is high, we wait 16 cycles and
// then run a 7-bit successive-approximation search on the trim DAC, MSB first, at 16
// cycles a decision. Each decision resets the amplifier to a unity follower, opens the
// loop with INN held on VCM, strobes the comparator and keeps or clears the bit under
// test. The selected ladder tap then closes the loop and ready rises. Every hand-over
// between the switches on INN is make before break.

`timescale 1ns / 1ps

module calctl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       bias_ok,
    input  logic       cmp,
    input  logic [2:0] gain,
    output logic [6:0] trim,
    output logic [4:0] tap,
    output logic       cal,
    output logic       fb,
    output logic       cmn,
    output logic       latch,
    output logic       ready
);

    localparam logic [6:0] TRIM_MID = 7'b1000000;

    typedef enum logic [1:0] {
        SETTLE,
        SEARCH,
        CLOSED
    } phase_t;

    phase_t     phase;
    logic [3:0] count;
    logic [2:0] position;

    // bias_ok synchroniser
    logic bias_meta, bias_sync;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) {bias_sync, bias_meta} <= 2'b00;
        else        {bias_sync, bias_meta} <= {bias_meta, bias_ok};

    // Gain synchroniser and decode. A new code is taken only after it has been the
    // same on two samples, so skew on the gain pins cannot close a stray tap.
    logic [2:0] gain_meta, gain_sync, gain_last;
    logic [4:0] tap_target;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            gain_meta  <= '0;
            gain_sync  <= '0;
            gain_last  <= '0;
            tap_target <= 5'b00001;
        end else begin
            gain_meta <= gain;
            gain_sync <= gain_meta;
            gain_last <= gain_sync;
            if (gain_sync == gain_last)
                tap_target <= (gain_last > 3'd4) ? 5'b10000 : 5'b00001 << gain_last;
        end

    // Sequencer
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            phase    <= SETTLE;
            count    <= '0;
            position <= 3'd6;
            trim     <= TRIM_MID;
            tap      <= '0;
            cal      <= 1'b1;
            fb       <= 1'b1;
            latch    <= 1'b0;
            ready    <= 1'b0;
        end else if (!bias_sync) begin
            phase    <= SETTLE;
            count    <= '0;
            position <= 3'd6;
            trim     <= TRIM_MID;
            // Loss of bias after ready: fb closes first, the tap opens a cycle later.
            // A drop shorter than that leaves the clearing to SETTLE.
            if (fb) tap <= '0;
            cal      <= 1'b1;
            fb       <= 1'b1;
            latch    <= 1'b0;
            ready    <= 1'b0;
        end else begin
            count <= count + 4'd1;

            case (phase)
                SETTLE: begin
                    // a tap left over from a bias drop opens once fb holds INN
                    if (fb) tap <= '0;
                    if (count == 4'd15) begin
                        phase          <= SEARCH;
                        trim[position] <= 1'b1;
                    end
                end

                SEARCH:
                    case (count)
                        4'd6:  fb    <= 1'b0;
                        4'd13: latch <= 1'b1;

                        // cmp is sampled at the same edge that ends the strobe. This
                        // relies on the comparator holding its decision until latch has
                        // fallen through the level shifters, far longer than a hold time.
                        4'd14: begin
                            latch <= 1'b0;
                            if (cmp) trim[position] <= 1'b0;
                            if (position == 3'd0) tap <= tap_target;
                            else                  fb  <= 1'b1;
                        end

                        4'd15:
                            if (position == 3'd0) begin
                                phase <= CLOSED;
                                cal   <= 1'b0;
                                ready <= 1'b1;
                            end else begin
                                position           <= position - 3'd1;
                                trim[position - 3'd1] <= 1'b1;
                            end

                        default: ;
                    endcase

                CLOSED: begin
                    count <= '0;
                    // Gain change: the new tap closes a cycle before the old one opens.
                    if (tap != tap_target) begin
                        if ((tap & tap_target) == '0) tap <= tap | tap_target;
                        else                          tap <= tap_target;
                    end
                end

                default: phase <= SETTLE;
            endcase
        end

    // VCM to INN switch. Timing exception: this flop runs on the falling edge, half a
    // cycle after the sequencer, so cmn closes while fb is still closed and opens only
    // after fb or the tap has closed.
    always_ff @(negedge clk or negedge rst_n)
        if (!rst_n) cmn <= 1'b0;
        else        cmn <= phase == SEARCH && count >= 4'd6 && count <= 4'd14;

endmodule
