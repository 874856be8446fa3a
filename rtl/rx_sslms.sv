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
    input  logic signed [3:0] v_tap_w,   // -4 .. 4
    input  logic signed [5:0] v_lvl_w,   // -4 .. 4 (median), -32 .. 4 (quantile)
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

    // The accumulators stay inside (-T, T) of their largest threshold (a sum that reaches its threshold
    // clears, and clr clears), so they are held narrow: |a_tap| < 12, |a_lvl| < 16. The votes come from
    // rx_wordstat in a narrow range too: v_tap in [-4, 4], v_lvl in [-4, 4] (median) or [-32, 4]
    // (quantile, clamped at -32 there: with |a_lvl| < 16 such a vote steps the level down either way).
    // The sums are compared with each threshold constant at once and the one of this gear taken, so that
    // one short add and a constant compare lie between the vote and the code (312.5 MHz).
    localparam int TT_MAX = TAP_TC > TAP_TF ? TAP_TC : TAP_TF;
    localparam int TL_MAX0 = LVL_TC > LVL_TF ? LVL_TC : LVL_TF;
    localparam int TL_MAX = TL_MAX0 > LVL_TQ ? TL_MAX0 : LVL_TQ;
    localparam int TAW = $clog2(TT_MAX) + 1;      // signed width holding (-TT_MAX, TT_MAX)
    localparam int LAW = $clog2(TL_MAX) + 1;
    localparam int VTW = 4, VLW = 6;              // signed widths of the votes' ranges
    localparam int NTW = (TAW > VTW ? TAW : VTW) + 1;
    localparam int NLW = (LAW > VLW ? LAW : VLW) + 1;

    logic signed [VTW-1:0] v_tap;
    logic signed [VLW-1:0] v_lvl;
    assign v_tap = v_tap_w;
    assign v_lvl = v_lvl_w;

    logic signed [TAW-1:0] a_tap;
    logic signed [LAW-1:0] a_lvl;
    logic signed [NTW-1:0] n_tap;
    logic signed [NLW-1:0] n_lvl;
    logic [3:0]        tap_rc, lvl_rc;
    logic              tap_up, tap_dn, lvl_up, lvl_dn;

    // the codes one up and one down, formed beside the sums (bitwise, so that synthesis keeps them apart
    // from the decision instead of sharing one adder behind it)
    function automatic logic [5:0] inc6(input logic [5:0] x);
        logic [5:0] t;
        t[0] = 1'b1;
        for (int i = 1; i < 6; i++) t[i] = t[i-1] & x[i-1];
        return x ^ t;
    endfunction
    function automatic logic [5:0] dec6(input logic [5:0] x);
        logic [5:0] t;
        t[0] = 1'b1;
        for (int i = 1; i < 6; i++) t[i] = t[i-1] & ~x[i-1];
        return x ^ t;
    endfunction
    logic [5:0] tap_p1, tap_m1, lvl_p1, lvl_m1;
    assign tap_p1 = inc6(tap);
    assign tap_m1 = dec6(tap);
    assign lvl_p1 = inc6(lvl);
    assign lvl_m1 = dec6(lvl);

    assign n_tap = NTW'(a_tap) + NTW'(v_tap);
    assign n_lvl = NLW'(a_lvl) + NLW'(v_lvl);
    // a step up when the sum reaches +T, down when it reaches -T (T of this gear and mode)
    assign tap_up = fine ? (n_tap >= NTW'(TAP_TF)) : (n_tap >= NTW'(TAP_TC));
    assign tap_dn = fine ? (n_tap <= -NTW'(TAP_TF)) : (n_tap <= -NTW'(TAP_TC));
    assign lvl_up = (mode == M_QNT) ? (n_lvl >= NLW'(LVL_TQ)) :
                    (fine ? (n_lvl >= NLW'(LVL_TF)) : (n_lvl >= NLW'(LVL_TC)));
    assign lvl_dn = (mode == M_QNT) ? (n_lvl <= -NLW'(LVL_TQ)) :
                    (fine ? (n_lvl <= -NLW'(LVL_TF)) : (n_lvl <= -NLW'(LVL_TC)));

    // Next state for each outcome of the compares (up, down, neither), formed from the registers alone,
    // then taken by the compares' outcome last. The same steps as written out: clr clears the sums, counts
    // and rails; a sum reaching its threshold clears and steps the code (a tap at 0 asked lower stays; a
    // tap at 63 asked higher, or a level at 0 asked lower, counts towards the rail, flagged at the
    // RAILN-th in a row; a level at 63 asked higher stays, no failure); a load sets the code.
    logic              tap_act, lvl_act;
    logic [5:0]        tap_u, tap_d, tap_n, lvl_u, lvl_d, lvl_n;
    logic [3:0]        tap_rc_u, lvl_rc_d;
    logic              tap_rl_u, lvl_rl_d;
    logic [5:0]        tap_nx, lvl_nx;
    logic [3:0]        tap_rc_nx, lvl_rc_nx;
    logic              tap_rl_nx, lvl_rl_nx;
    logic signed [TAW-1:0] a_tap_nx;
    logic signed [LAW-1:0] a_lvl_nx;
    always_comb begin
        tap_act = !clr && mode == M_MED && tap_en;
        lvl_act = !clr && (mode == M_MED || mode == M_QNT) && lvl_en;
        // tap
        tap_n    = tap_load ? tap_val : tap;
        tap_u    = tap_load ? tap_val : ((tap == 6'd63) ? tap : tap_p1);
        tap_d    = tap_load ? tap_val : ((tap == 6'd0) ? tap : tap_m1);
        tap_rc_u = (tap == 6'd63) ? ((tap_rc >= 4'(RAILN - 1)) ? tap_rc : tap_rc + 4'd1) : '0;
        tap_rl_u = (tap == 6'd63) ? ((tap_rc >= 4'(RAILN - 1)) ? 1'b1 : tap_railed) : 1'b0;
        if (tap_act && tap_up) begin
            tap_nx = tap_u; tap_rc_nx = tap_rc_u; tap_rl_nx = tap_rl_u; a_tap_nx = '0;
        end else if (tap_act && tap_dn) begin
            tap_nx = tap_d; tap_rc_nx = '0; tap_rl_nx = 1'b0; a_tap_nx = '0;
        end else begin
            tap_nx    = tap_n;
            tap_rc_nx = clr ? '0 : tap_rc;
            tap_rl_nx = clr ? 1'b0 : tap_railed;
            a_tap_nx  = clr ? '0 : (tap_act ? TAW'(n_tap) : a_tap);   // inside (-T, T)
        end
        // level
        lvl_n    = lvl_load ? lvl_val : lvl;
        lvl_u    = lvl_load ? lvl_val : ((lvl == 6'd63) ? lvl : lvl_p1);
        lvl_d    = lvl_load ? lvl_val : ((lvl == 6'd0) ? lvl : lvl_m1);
        lvl_rc_d = (lvl == 6'd0) ? ((lvl_rc >= 4'(RAILN - 1)) ? lvl_rc : lvl_rc + 4'd1) : '0;
        lvl_rl_d = (lvl == 6'd0) ? ((lvl_rc >= 4'(RAILN - 1)) ? 1'b1 : lvl_railed) : 1'b0;
        if (lvl_act && lvl_up) begin
            lvl_nx = lvl_u; lvl_rc_nx = '0; lvl_rl_nx = (lvl == 6'd63) ? lvl_railed : 1'b0; a_lvl_nx = '0;
        end else if (lvl_act && lvl_dn) begin
            lvl_nx = lvl_d; lvl_rc_nx = lvl_rc_d; lvl_rl_nx = lvl_rl_d; a_lvl_nx = '0;
        end else begin
            lvl_nx    = lvl_n;
            lvl_rc_nx = clr ? '0 : lvl_rc;
            lvl_rl_nx = clr ? 1'b0 : lvl_railed;
            a_lvl_nx  = clr ? '0 : (lvl_act ? LAW'(n_lvl) : a_lvl);   // inside (-T, T)
        end
    end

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
            tap        <= tap_nx;
            lvl        <= lvl_nx;
            a_tap      <= a_tap_nx;
            a_lvl      <= a_lvl_nx;
            tap_rc     <= tap_rc_nx;
            lvl_rc     <= lvl_rc_nx;
            tap_railed <= tap_rl_nx;
            lvl_railed <= lvl_rl_nx;
        end
    end
endmodule
