// rx_sslms: sign-sign LMS of the DFE tap (tap_dac, 6-bit h1 magnitude) and of the error slicer's
// level (lvl_dac, 6-bit offset-binary, 32 = zero).
//
// The error slicer samples the even summer at bit 8k + 2*epos of each word (k = 0..3) against the level:
// e_k = 1 when the summer's output is above lvl. Only samples whose data decision d_k is 1 are used
// (the level is positive, so for d_k = 0 the error slicer always says 0). With s(x) = +1 for 1, -1 for 0:
//   tap : vote s(e_k) * s(d_{k-1}), d_{k-1} the odd bit before (q[b-1], or the previous word's q[31]).
//         A previous 1 lowers the summer by the tap, so a residual h1 shows as e_k following d_{k-1}:
//         the vote is +1 when the tap is too small.
//   lvl : median mode, vote s(e_k): lvl settles where half the d=1 samples lie above it (the data level).
//         quantile mode, vote +1 for e_k = 1 and -QW for e_k = 0: lvl settles where a fraction
//         1/(QW+1) (1/16) lies below it, the inner edge of the eye's upper half (the CTLE score).
// The votes of each word are formed a cycle ahead in rx_wordstat (with QW = 15) and registered with it.
// Votes are summed in an accumulator; a code steps by one when the sum reaches +-T and the sum clears
// (T from the gear: coarse while acquiring, fine to settle). A tap at 0 asked to go lower stays at 0
// (no negative h1 on this DAC: zero is the best it can do); a tap at 63 asked higher, or lvl at 0 asked
// lower, RAILN times in a row is a rail (flagged until the code moves or clr). lvl at 63 asked higher
// stays there: the data level lies above the level DAC's range (a wide-open eye); the tap's votes still
// work with the level below the data level, and the CTLE score saturates there.
module rx_sslms #(
    parameter int TAP_TC = 2,   // coarse threshold of the tap
    parameter int TAP_TF = 12,  // fine threshold of the tap
    parameter int LVL_TC = 2,
    parameter int LVL_TF = 12,
    parameter int LVL_TQ = 16,  // threshold in quantile mode
    parameter int RAILN  = 8
) (
    input  logic        clk,
    input  logic        rst_n,
    // this word's votes at the error decisions of bit 8k + 2 epos (rx_wordstat: formed a cycle ahead,
    // registered with the word): the tap's, and the level's in this mode
    input  logic signed [7:0] v_tap_w,
    input  logic signed [7:0] v_lvl_w,
    input  logic [1:0]  mode,       // 0 hold, 1 median (tap and level), 2 quantile (level only)
    input  logic        fine,
    input  logic        tap_en,     // 0: tap held (override or offset phase)
    input  logic        lvl_en,
    input  logic        clr,        // clear accumulators and counts (new run)
    input  logic        tap_load,
    input  logic [5:0]  tap_val,
    input  logic        lvl_load,
    input  logic [5:0]  lvl_val,
    output logic [5:0]  tap,
    output logic [5:0]  lvl,
    output logic        tap_railed,
    output logic        lvl_railed
);
    localparam logic [1:0] M_MED = 2'd1, M_QNT = 2'd2;   // mode 0: hold

    // votes of this word
    logic signed [7:0] v_tap, v_lvl;
    assign v_tap = v_tap_w;
    assign v_lvl = v_lvl_w;

    logic signed [8:0] a_tap, a_lvl, n_tap, n_lvl;
    logic signed [8:0] t_tap, t_lvl;
    logic [3:0]        tap_rc, lvl_rc;

    assign n_tap = a_tap + 9'(v_tap);
    assign n_lvl = a_lvl + 9'(v_lvl);
    assign t_tap = fine ? 9'(TAP_TF) : 9'(TAP_TC);
    assign t_lvl = (mode == M_QNT) ? 9'(LVL_TQ) : (fine ? 9'(LVL_TF) : 9'(LVL_TC));

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            tap <= '0;
            lvl <= 6'd32;
            a_tap <= '0;
            a_lvl <= '0;
            tap_rc <= '0;
            lvl_rc <= '0;
            tap_railed <= 1'b0;
            lvl_railed <= 1'b0;
        end else begin
            if (clr) begin
                a_tap <= '0;
                a_lvl <= '0;
                tap_rc <= '0;
                lvl_rc <= '0;
                tap_railed <= 1'b0;
                lvl_railed <= 1'b0;
            end else begin
                // ---- tap (median mode only)
                if (mode == M_MED && tap_en) begin
                    if (n_tap >= t_tap || n_tap <= -t_tap) begin
                        a_tap <= '0;
                        if (n_tap > 0) begin
                            if (tap == 6'd63) begin
                                if (tap_rc >= 4'(RAILN - 1)) tap_railed <= 1'b1;   // the RAILN-th in a row
                                else tap_rc <= tap_rc + 4'd1;
                            end else begin
                                tap <= tap + 6'd1;
                                tap_rc <= '0;
                                tap_railed <= 1'b0;
                            end
                        end else begin
                            if (tap != 6'd0) tap <= tap - 6'd1;   // none below 0
                            tap_rc <= '0;
                            tap_railed <= 1'b0;
                        end
                    end else begin
                        a_tap <= n_tap;
                    end
                end
                // ---- level (median or quantile mode)
                if ((mode == M_MED || mode == M_QNT) && lvl_en) begin
                    if (n_lvl >= t_lvl || n_lvl <= -t_lvl) begin
                        a_lvl <= '0;
                        if ((n_lvl > 0) && (lvl == 6'd63)) begin
                            // the data level above the level DAC's range: a wide-open eye, no failure
                            lvl_rc <= '0;
                        end else if (!(n_lvl > 0) && (lvl == 6'd0)) begin
                            if (lvl_rc >= 4'(RAILN - 1)) lvl_railed <= 1'b1;   // the RAILN-th in a row
                            else lvl_rc <= lvl_rc + 4'd1;
                        end else begin
                            lvl <= (n_lvl > 0) ? lvl + 6'd1 : lvl - 6'd1;
                            lvl_rc <= '0;
                            lvl_railed <= 1'b0;
                        end
                    end else begin
                        a_lvl <= n_lvl;
                    end
                end
            end
            if (tap_load) tap <= tap_val;
            if (lvl_load) lvl <= lvl_val;
        end
    end
endmodule
