// rx_wordstat: the per-word counts that the loops accumulate, counted from rx_digital's input registers
// (q_in = q_r, e_in = e_r) and registered: each count is that of the word q_r of the cycle before (the
// counts follow the deserialiser's word by two registers; the port's inputs meet no logic before a
// register, so q's and e's hold repair at the port lies on paths without logic). Balanced adder trees;
// each count's sum of bits as one sum.
//   d_even, d_odd  ones minus zeros among the even bits (q0, q2, ..., 16 a word) and the odd bits of q
//                                                                                           (offset loop)
//   d_os           the os counter's: d_even or d_odd (os_odd, picked on the bits before a count of its own;
//                  its reversed direction is taken in its counter, rx_updn's neg); os_odd is the offset loop's register of the cycle before: it changes only
//                  with a start of the os counter, which then skips SETTLE words, so d_os is that of its own
//                  cycle whenever it is counted                                               (offset loop)
//   d_err          ones minus zeros of e[3:0]                                               (offset loop)
//   agree[c]       e_k agreeing with q[8k + 2c], k = 0..3, for each position c = 0..3        (e_pos)
//   v_tap, v_lvl   the sign-sign LMS votes of the word at the error decisions of bit 8k + 2 epos,
//                  over the samples decided 1 (d_k = 1): the tap's sum of s(e_k) s(d_(k-1)) (d_(k-1) the
//                  bit before, q[8k + 2 epos - 1] or the previous word's q[31]), the level's sum of s(e_k)
//                  (median mode) or of +1 for e_k = 1, -QW for e_k = 0 (quantile mode)      (rx_sslms)
//                  epos and mode are the sequencer's registers of the cycle before. epos changes only at
//                  the end of the e_pos phase, at least SET_W words before the votes are used; whenever the
//                  mode becomes median or quantile the sequencer clears rx_sslms in that same cycle, which
//                  then uses no vote. So whenever a vote is used it is that of its own cycle's e_pos and mode.
// The inputs are registers of the cycle before the count's register, as epos, mode and os_odd are; the
// loops' settling words (SETTLE, SET_W, SET_E) count this register stage.
// Reset: the counts of the all-zero word that rx_digital's input registers reset to.
module rx_wordstat #(
    parameter int QW = 15           // rx_sslms's quantile weight
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [31:0] q_in,       // the registered word q_r
    input  logic [3:0]  e_in,
    input  logic        q_last,     // the last bit of the word before q_in (q_r[31] of the cycle before)
    input  logic [1:0]  epos,
    input  logic [1:0]  mode,       // rx_sslms's mode: 1 median, 2 quantile
    input  logic        os_odd,     // the offset loop's os runs on the odd bits
    output logic signed [5:0] d_even,
    output logic signed [5:0] d_odd,
    output logic signed [5:0] d_os,
    output logic signed [3:0] d_err,
    output logic [11:0] agree,      // agree[c] at [3c +: 3]
    output logic signed [3:0] v_tap,      // -4 .. 4
    output logic signed [5:0] v_lvl       // -4 .. 4 (median), -32 .. 4 (quantile, clamped)
);
    function automatic logic [2:0] cnt4(input logic [3:0] b);
        return ({2'd0, b[0]} + {2'd0, b[1]}) + ({2'd0, b[2]} + {2'd0, b[3]});
    endfunction
    // the count of sixteen ones as a carry-save tree of full adders (weights 1, 2, 4, 8), no add chain
    function automatic logic [1:0] fa(input logic a, input logic b, input logic c);   // {carry, sum}
        return {(a & b) | (c & (a ^ b)), a ^ b ^ c};
    endfunction
    function automatic logic [5:0] cnt16(input logic [15:0] b);
        logic [1:0] a0, a1, a2, a3, a4, b0, b1, b2, c0, c1, c2, d0, d1, e0, e1;
        // weight 1: five adders and b[15]; their carries weight 2
        a0 = fa(b[0], b[1], b[2]);   a1 = fa(b[3], b[4], b[5]);   a2 = fa(b[6], b[7], b[8]);
        a3 = fa(b[9], b[10], b[11]); a4 = fa(b[12], b[13], b[14]);
        b0 = fa(a0[0], a1[0], a2[0]); b1 = fa(a3[0], a4[0], b[15]);      // weight 1
        b2 = fa(a0[1], a1[1], a2[1]);                                     // weight 2 (carry weight 4)
        // weight 1: b0, b1 (half adder); weight 2: b0 b1 carries, b2 sum, a3 a4 carries
        c0 = {b0[0] & b1[0], b0[0] ^ b1[0]};                              // bit 0, carry weight 2
        c1 = fa(b0[1], b1[1], b2[0]);
        c2 = fa(a3[1], a4[1], c0[1]);
        // weight 2: c1, c2 sums (half adder); weight 4: b2, c1, c2 carries
        d0 = {c1[0] & c2[0], c1[0] ^ c2[0]};                              // bit 1, carry weight 4
        d1 = fa(b2[1], c1[1], c2[1]);
        // weight 4: d1 sum, d0 carry (half adder); weight 8: d1 carry, and that carry
        e0 = {d1[0] & d0[1], d1[0] ^ d0[1]};                              // bit 2, carry weight 8
        e1 = {d1[1] & e0[1], d1[1] ^ e0[1]};                              // bits 3 and 4
        return {1'b0, e1[1], e1[0], e0[0], d0[0], c0[0]};
    endfunction

    logic [15:0] ev, od, os_b;
    logic [5:0]  ne, no, ns;
    logic [2:0]  nx;
    logic [11:0] agree_c;
    logic [3:0]  dk, dm, ek;
    logic [2:0]  nd, ne0, ndis;
    logic signed [7:0] vm_c, vq_c, vq_s;
    /* verilator lint_off UNUSEDSIGNAL */
    logic signed [7:0] vt_c;          // -4 .. 4: its register keeps bits 3:0
    /* verilator lint_on UNUSEDSIGNAL */
    always_comb begin
        for (int i = 0; i < 16; i++) begin
            ev[i] = q_in[2 * i];
            od[i] = q_in[2 * i + 1];
            os_b[i] = os_odd ? q_in[2 * i + 1] : q_in[2 * i];   // os's bits, picked before their count
        end
        for (int c = 0; c < 4; c++) begin
            logic [3:0] ag;
            for (int k = 0; k < 4; k++) ag[k] = ~(e_in[k] ^ q_in[8 * k + 2 * c]);
            agree_c[3 * c +: 3] = cnt4(ag);
        end
        ne = cnt16(ev);
        no = cnt16(od);
        ns = cnt16(os_b);   // its own tree: no net shared with the even and odd counts' loads
        nx = cnt4(e_in);
        // the votes at this e_pos: nd samples decided 1, ne0 of them with e_k = 0, ndis with e_k != d_(k-1)
        ek = e_in;
        for (int k = 0; k < 4; k++) begin
            dk[k] = q_in[8 * k + 2 * epos];
            dm[k] = (k == 0 && epos == 2'd0) ? q_last : q_in[8 * k + 2 * epos - 1];
        end
        nd   = cnt4(dk);
        ne0  = cnt4(dk & ~ek);
        ndis = cnt4(dk & (ek ^ dm));
        vt_c = $signed({5'd0, nd}) - $signed({4'd0, ndis, 1'b0});    // (nd - ndis) - ndis
        vm_c = $signed({5'd0, nd}) - $signed({4'd0, ne0, 1'b0});     // (nd - ne0) - ne0
        vq_c = $signed({5'd0, nd}) - $signed(8'(ne0) * 8'(QW + 1));  // (nd - ne0) - QW ne0
        // clamped at -32 (three or more e_k = 0 among the samples decided 1): rx_sslms holds its accumulator
        // inside (-16, 16), where such a vote steps the level down all the same
        vq_s = (vq_c < -8'sd32) ? -8'sd32 : vq_c;
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            d_even   <= -6'sd16;  // the all-zero word: sixteen zeros
            d_odd    <= -6'sd16;
            d_os     <= -6'sd16;
            d_err    <= -4'sd4;
            agree  <= {4{3'd4}};   // e = 0 agrees with q = 0 in all four samples
            v_tap  <= '0;
            v_lvl  <= '0;
        end else begin
            d_even   <= 6'($signed({1'b0, ne, 1'b0}) - 8'sd16);   // 2 n - 16, -16 .. 16
            d_odd    <= 6'($signed({1'b0, no, 1'b0}) - 8'sd16);
            // os's: the count of the odd or the even bits, picked by os_odd (a register) before the count
            d_os     <= 6'($signed({1'b0, ns, 1'b0}) - 8'sd16);
            d_err    <= 4'($signed({1'b0, nx, 1'b0}) - 5'sd4);     // 2 n - 4, -4 .. 4
            agree  <= agree_c;
            v_tap  <= 4'(vt_c);
            v_lvl  <= 6'((mode == 2'd2) ? vq_s : vm_c);
        end
    end
endmodule
