// tb_units: unit checks of the logic's blocks in Icarus (iverilog -g2012), where the whole bench around the
// model cannot drive a block to the case (benches/logic.sh runs it after the reset test). Each check prints
// `pass: ...` or `FAIL: ...`; the last line is `units: checks N failures N`.
//   1 rx_updn: a counter held at its top code and asked up in every window flags its rail at the end of
//     the RAILN-th window (RAILN 4: the words from its start are SETTLE + 4 windows of 8 words).
//   2 rx_sslms: the tap at 63 asked higher, and the level at 0 asked lower, in every word (one threshold
//     crossing a word in the coarse gear) flag their rails at the RAILN-th crossing (RAILN 8).
//   3 rx_train_seq with an LMS time-out of 5000 words (beyond 12 bits) and the tap railed: the phase
//     ends in FAIL 5000 words after it began, not at a truncated time-out.
//   4 rx_train_seq's CTLE search driven to its longest path: the level (its score) rises with every
//     candidate, so every step of stage C pays and is tried again, C_MAX candidates; the search must
//     end (in the offset phase again, not FAIL) with at least 20 % of its time-out T_CTLE to spare; then
//     quiet_req is high and the tap and level forced to zero from the search's end, the offset loop's start
//     pulses once, with rerun, Q_WAIT words after it, and the sequencer goes on to LMS when the loop is done.
//   5 rx_train_seq restarted in the middle of its offset phase (the offset loop still busy) and again in a
//     later phase: each restart pulses the offset loop's start within two cycles, and the phase goes back to
//     the offset phase (a stand-in for rx_offset_loop: busy for 40 cycles from each start, then done).
//   6 rx_prbs_check locked on PRBS7 words, then fed all-zero words (a dead input): the lock falls within
//     UNLOCKN words and the pipeline, and stays low at every one of the next 50 zero words (zeros predict
//     zeros, but a zero word never counts towards lock).
//   7 rx_wordstat's per-word counts against a reference written here from its definitions: every pattern of
//     e[3:0] with random words q (random q_last and epos, fixed seed; each mode; os_odd both ways), 4,096 words; one check a count
//     (d_even, d_odd, d_os, d_err, agree, v_tap, v_lvl), each the number of words where it differs.
`timescale 1ns / 1ps
module tb_units;
    logic clk = 1'b0;
    always #1.6 clk = ~clk;
    int checks = 0, failures = 0;

    task automatic check(input bit ok, input string what);
        checks++;
        if (!ok) failures++;
        $display("  %s: %s", ok ? "pass" : "FAIL", what);
    endtask

    // ---------------------------------------------------------------- 1: rx_updn's rail
    logic       u_rst_n, u_start, u_load, u_run;
    logic [6:0] u_code;
    logic       u_settled, u_railed;
    rx_updn #(.W(7), .STEP0(8), .NMIN_C(32), .NMIN_F(128), .SETTLE(4)) u_updn (
        .clk, .rst_n(u_rst_n), .start(u_start), .fine(1'b1), .to_mid(1'b0), .neg(1'b0), .load(u_load),
        .load_code(7'd127), .run(u_run), .dw(6'sd16), .cnt(7'd16), .mid(7'd64),
        .code(u_code), .settled(u_settled), .railed(u_railed));

    // ---------------------------------------------------------------- 2: rx_sslms's rails
    logic       l_rst_n, l_tap_load, l_lvl_load;
    logic signed [7:0] l_v;            // the word's votes (tap and level alike): +4 or -4
    logic [5:0] l_tap, l_lvl;
    logic       l_tap_railed, l_lvl_railed;
    rx_sslms u_lms (
        .clk, .rst_n(l_rst_n), .v_tap_w(4'(l_v)), .v_lvl_w(6'(l_v)), .mode(2'd1), .fine(1'b0),
        .tap_en(1'b1), .lvl_en(1'b1), .clr(1'b0), .tap_load(l_tap_load), .tap_val(6'd63),
        .lvl_load(l_lvl_load), .lvl_val(6'd0), .tap(l_tap), .lvl(l_lvl), .tap_railed(l_tap_railed),
        .lvl_railed(l_lvl_railed));

    // ---------------------------------------------------------------- 3 and 4: rx_train_seq
    // s3: the LMS time-out beyond 12 bits; s4: the CTLE search's longest path
    logic        s_rst_n;
    logic [5:0]  s4_lvl;
    logic [2:0]  s3_phase, s4_phase;
    logic [1:0]  s4_mode;
    logic        s3_fail, s4_fail;
    logic        s4_quiet, s4_start, s4_rerun, s4_tz, s4_lz;
    /* verilator lint_off PINCONNECTEMPTY */
    rx_train_seq #(.T_LMS(5000)) u_seq3 (
        .clk, .rst_n(s_rst_n), .idle(1'b0), .restart(1'b0), .agree_n(12'd0),
        .ovr_ctle(1'b1), .ctle1_ovr(6'd36), .ctle2_ovr(6'd36), .ovr_tap(1'b0), .ovr_lvl(1'b0),
        .ovr_epos(1'b1), .epos_ovr(2'd3), .off_start(), .off_rerun(), .off_busy(1'b0), .off_done(1'b1),
        .lms_mode(), .lms_fine(), .lms_clr(), .lms_tap_load(), .lms_tap_val(), .lms_lvl_load(), .lms_lvl_val(),
        .tap(6'd63), .lvl(6'd40), .tap_railed(1'b1), .lvl_railed(1'b0),
        .ctle1(), .ctle2(), .epos(), .tap_zero(), .lvl_zero(), .quiet_req(), .align_req(),
        .phase(s3_phase), .fail_phase(), .done(), .fail(s3_fail), .train_words(), .best_score());
    rx_train_seq u_seq4 (
        .clk, .rst_n(s_rst_n), .idle(1'b0), .restart(1'b0), .agree_n(12'd0),
        .ovr_ctle(1'b0), .ctle1_ovr(6'd36), .ctle2_ovr(6'd36), .ovr_tap(1'b0), .ovr_lvl(1'b0),
        .ovr_epos(1'b1), .epos_ovr(2'd3), .off_start(s4_start), .off_rerun(s4_rerun), .off_busy(1'b0), .off_done(1'b1),
        .lms_mode(s4_mode), .lms_fine(), .lms_clr(), .lms_tap_load(), .lms_tap_val(), .lms_lvl_load(),
        .lms_lvl_val(), .tap(6'd10), .lvl(s4_lvl), .tap_railed(1'b0), .lvl_railed(1'b0),
        .ctle1(), .ctle2(), .epos(), .tap_zero(s4_tz), .lvl_zero(s4_lz), .quiet_req(s4_quiet), .align_req(),
        .phase(s4_phase), .fail_phase(), .done(), .fail(s4_fail), .train_words(), .best_score());
    /* verilator lint_on PINCONNECTEMPTY */
    // the level rises by one with each candidate's quantile step: every candidate scores 13 more
    logic [1:0] s4_mode_d;
    int         s4_cands = 0;
    always @(posedge clk) begin
        s4_mode_d <= s4_mode;
        if (s4_mode == 2'd2 && s4_mode_d != 2'd2) s4_cands++;
    end
    assign s4_lvl = 6'(8 + s4_cands);

    // ---------------------------------------------------------------- 5: rx_train_seq restarted
    logic        s5_rst_n = 1'b0, s5_restart = 1'b0, s5_start, s5_busy, s5_done;
    logic [2:0]  s5_phase;
    int          s5_left = 0;
    /* verilator lint_off PINCONNECTEMPTY */
    rx_train_seq u_seq5 (
        .clk, .rst_n(s5_rst_n), .idle(1'b0), .restart(s5_restart), .agree_n(12'd0),
        .ovr_ctle(1'b1), .ctle1_ovr(6'd36), .ctle2_ovr(6'd36), .ovr_tap(1'b0), .ovr_lvl(1'b0),
        .ovr_epos(1'b1), .epos_ovr(2'd3), .off_start(s5_start), .off_rerun(), .off_busy(s5_busy), .off_done(s5_done),
        .lms_mode(), .lms_fine(), .lms_clr(), .lms_tap_load(), .lms_tap_val(), .lms_lvl_load(), .lms_lvl_val(),
        .tap(6'd10), .lvl(6'd40), .tap_railed(1'b0), .lvl_railed(1'b0),
        .ctle1(), .ctle2(), .epos(), .tap_zero(), .lvl_zero(), .quiet_req(), .align_req(),
        .phase(s5_phase), .fail_phase(), .done(), .fail(), .train_words(), .best_score());
    /* verilator lint_on PINCONNECTEMPTY */
    // the offset loop's stand-in: busy for 40 cycles from each start (a start while busy starts it again)
    always @(posedge clk) begin
        if (!s5_rst_n) s5_left <= 0;
        else if (s5_start) s5_left <= 40;
        else if (s5_left > 0) s5_left <= s5_left - 1;
    end
    assign s5_busy = s5_left > 0;
    assign s5_done = s5_left == 0;
    // restart pulsed for one cycle; returns whether the loop's start pulsed within two cycles after it
    task automatic restart5(output bit started);
        started = 1'b0;
        s5_restart = 1'b1;
        @(posedge clk); #0.5 s5_restart = 1'b0;
        repeat (2) begin
            if (s5_start) started = 1'b1;
            @(posedge clk); #0.5;
        end
    endtask

    // ---------------------------------------------------------------- 6: rx_prbs_check on a dead input
    logic        p_rst_n = 1'b0, p_vld = 1'b0, p_lock;
    logic [63:0] p_data = '0;
    logic [31:0] p_err, p_bits;
    logic [6:0]  p_lfsr = 7'h7f;       // the last seven bits sent, p_lfsr[6] the latest
    rx_prbs_check u_pc (.clk, .rst_n(p_rst_n), .vld(p_vld), .resync(1'b0), .data(p_data), .clr(1'b0),
                        .lock(p_lock), .err_cnt(p_err), .bit_cnt(p_bits));
    // the next PRBS7 word into p_data, data[0] the earliest bit: b[n] = b[n-7] ^ b[n-6]
    task automatic next_prbs7();
        logic b;
        for (int i = 0; i < 64; i++) begin
            b = p_lfsr[0] ^ p_lfsr[1];
            p_data[i] = b;
            p_lfsr = {b, p_lfsr[6:1]};
        end
    endtask

    // ---------------------------------------------------------------- 7: rx_wordstat's counts
    logic        w_rst_n = 1'b0, w_qlast = 1'b0, w_osodd = 1'b0;
    logic [31:0] w_q = '0;
    logic [3:0]  w_e = '0;
    logic [1:0]  w_epos = '0, w_mode = '0;
    logic signed [5:0] w_deven, w_dodd, w_dos, w_vlvl;
    logic signed [3:0] w_derr, w_vtap;
    logic [11:0] w_agree;
    rx_wordstat u_ws (.clk, .rst_n(w_rst_n), .q_in(w_q), .e_in(w_e), .q_last(w_qlast), .epos(w_epos), .mode(w_mode),
                      .os_odd(w_osodd), .d_even(w_deven), .d_odd(w_dodd), .d_os(w_dos), .d_err(w_derr), .agree(w_agree),
                      .v_tap(w_vtap), .v_lvl(w_vlvl));
    // the reference: ones minus zeros of the even bits q[2i], the odd bits q[2i+1], of e; the agreements of
    // e_k with q[8k + 2c]; over the samples d_k = q[8k + 2 epos] = 1: the tap's sum of s(e_k) s(d_(k-1))
    // (d_(k-1) = q[8k + 2 epos - 1], q_last for k = 0 at epos 0), the level's sum of s(e_k) (median) or of
    // +1 for e_k = 1 and -15 for e_k = 0, clamped at -32 (quantile, mode 2)
    int r_even, r_odd, r_err, r_tap, r_lvl, r_nd, r_ne0;
    int r_agree [4];
    task automatic ws_ref(input logic [31:0] q, input logic [3:0] e, input logic ql, input logic [1:0] ep,
                          input logic [1:0] md);
        int dk, dm;
        r_even = 0; r_odd = 0; r_err = 0; r_tap = 0; r_nd = 0; r_ne0 = 0;
        for (int i = 0; i < 16; i++) begin
            r_even += q[2 * i] ? 1 : -1;
            r_odd  += q[2 * i + 1] ? 1 : -1;
        end
        for (int k = 0; k < 4; k++) r_err += e[k] ? 1 : -1;
        for (int c = 0; c < 4; c++) begin
            r_agree[c] = 0;
            for (int k = 0; k < 4; k++) if (e[k] == q[8 * k + 2 * c]) r_agree[c]++;
        end
        for (int k = 0; k < 4; k++) begin
            dk = q[8 * k + 2 * ep];
            dm = (k == 0 && ep == 2'd0) ? ql : q[8 * k + 2 * ep - 1];
            if (dk) begin
                r_nd++;
                if (!e[k]) r_ne0++;
                r_tap += (e[k] == dm) ? 1 : -1;
            end
        end
        if (md == 2'd2) begin
            r_lvl = (r_nd - r_ne0) - 15 * r_ne0;
            if (r_lvl < -32) r_lvl = -32;
        end else begin
            r_lvl = (r_nd - r_ne0) - r_ne0;
        end
    endtask
    int ws_bad [7];
    int ws_n;
    int ws_seed = 7;                   // fixed seed of the random words

    int w, t0;
    int ws3, tl3, ws4, tc4, te4, tq4, nq4, bad4;
    bit st5a, st5b;
    int ph5a, ph5b, lock6, low6;
    initial begin
        u_rst_n = 0; u_start = 0; u_load = 0; u_run = 0;
        l_rst_n = 0; l_tap_load = 0; l_lvl_load = 0; l_v = 8'sd0;
        s_rst_n = 0;
        repeat (3) @(posedge clk);
        #0.5 u_rst_n = 1; l_rst_n = 1;

        // ---- 1
        u_load = 1;
        @(posedge clk); #0.5 u_load = 0; u_start = 1;
        @(posedge clk); #0.5 u_start = 0; u_run = 1;
        w = 0;
        while (!u_railed && w < 200) begin @(posedge clk); #0.5 w++; end
        check(u_code == 7'd127 && u_railed && w == 4 + 4 * 8,
              $sformatf("rx_updn at its top code asked up: railed after %0d words (SETTLE 4 + RAILN 4 windows of 8 words = 36)", w));

        // ---- 2: tap at 63, every vote up (+4: four samples decided 1, e_k = d_(k-1) = 1); then the
        // level at 0, every vote down (-4: e_k = 0)
        l_v = 8'sd4;
        l_tap_load = 1;
        @(posedge clk); #0.5 l_tap_load = 0;
        w = 0;
        while (!l_tap_railed && w < 100) begin @(posedge clk); #0.5 w++; end
        check(l_tap == 6'd63 && l_tap_railed && w == 8,
              $sformatf("rx_sslms tap at 63 asked higher each word: railed after %0d words (RAILN 8)", w));
        l_v = -8'sd4;
        l_lvl_load = 1;
        @(posedge clk); #0.5 l_lvl_load = 0;
        w = 0;
        while (!l_lvl_railed && w < 100) begin @(posedge clk); #0.5 w++; end
        check(l_lvl == 6'd0 && l_lvl_railed && w == 8,
              $sformatf("rx_sslms level at 0 asked lower each word: railed after %0d words (RAILN 8)", w));

        // ---- 3 and 4 run side by side from the sequencers' reset release
        t0 = -1;
        s_rst_n = 1;
        fork
            begin
                ws3 = 0; tl3 = -1;
                while (!s3_fail && ws3 < 20000) begin
                    @(posedge clk); #0.5 ws3++;
                    if (s3_phase == 3'd4 && tl3 < 0) tl3 = ws3;
                end
                check(s3_fail && tl3 >= 0 && ws3 - tl3 >= 5000 && ws3 - tl3 <= 5004,
                      $sformatf("rx_train_seq with T_LMS 5000, tap railed: fail %0d words after the LMS phase began", tl3 >= 0 ? ws3 - tl3 : -1));
            end
            begin
                ws4 = 0; tc4 = -1; te4 = -1;
                while (te4 < 0 && ws4 < 20000) begin
                    @(posedge clk); #0.5 ws4++;
                    if (s4_phase == 3'd3 && tc4 < 0) tc4 = ws4;
                    if (tc4 >= 0 && s4_phase != 3'd3) te4 = ws4;
                end
                check(te4 >= 0 && s4_phase == 3'd1 && !s4_fail && (te4 - tc4) * 5 <= u_seq4.T_CTLE * 4,
                      $sformatf("CTLE search on its longest path: %0d candidates in %0d words, ended in phase %0d (1: offset, the rerun at the chosen codes; time-out %0d, 20 %% spare needed)",
                                s4_cands, te4 >= 0 ? te4 - tc4 : -1, s4_phase, u_seq4.T_CTLE));
                // the rerun: quiet, tap and level at zero throughout, one start with rerun Q_WAIT words on, then LMS
                tq4 = -1; nq4 = 0; bad4 = 0;
                while (s4_phase == 3'd1 && ws4 < 20000) begin
                    if (!s4_quiet || !s4_tz || !s4_lz) bad4++;
                    if (s4_start) begin
                        nq4++;
                        if (s4_rerun && tq4 < 0) tq4 = ws4 - te4;
                    end
                    @(posedge clk); #0.5 ws4++;
                end
                check(nq4 == 1 && tq4 == u_seq4.Q_WAIT && bad4 == 0 && s4_phase == 3'd4,
                      $sformatf("rx_train_seq after the search: %0d offset start(s), the rerun's %0d words after the search's end (Q_WAIT %0d), %0d words without quiet_req or the forced zeros, then phase %0d (4: LMS)",
                                nq4, tq4, u_seq4.Q_WAIT, bad4, s4_phase));
            end
        join

        // ---- 5: the sequencer from its own reset release; restart 20 cycles into its offset phase's first run
        // (the stand-in still busy), then once the phase has left the offset phase
        s5_rst_n = 1'b1;
        w = 0;
        while (!(s5_phase == 3'd1 && s5_busy && s5_left < 20) && w < 1000) begin @(posedge clk); #0.5 w++; end
        restart5(st5a);
        ph5a = s5_phase;
        check(w < 1000 && st5a && ph5a == 3'd1,
              $sformatf("rx_train_seq restarted inside its offset run: the offset loop's start %0s, phase %0d after it (1: offset)",
                        st5a ? "pulsed" : "did not pulse", ph5a));
        w = 0;
        while (s5_phase == 3'd1 && w < 1000) begin @(posedge clk); #0.5 w++; end
        repeat (10) @(posedge clk);
        #0.5 ph5b = s5_phase;
        restart5(st5b);
        check(w < 1000 && ph5b != 3'd1 && st5b && s5_phase == 3'd1,
              $sformatf("rx_train_seq restarted in phase %0d: the offset loop's start %0s, phase %0d after it (1: offset)",
                        ph5b, st5b ? "pulsed" : "did not pulse", s5_phase));

        // ---- 6: 20 PRBS7 words (locked), then 60 zero words; the lock read at every word
        p_rst_n = 1'b1;
        p_vld = 1'b1;
        lock6 = 0;
        repeat (20) begin
            next_prbs7();
            @(posedge clk); #0.5;
        end
        lock6 = p_lock;
        low6 = 0;
        p_data = '0;
        for (int k = 0; k < 60; k++) begin
            @(posedge clk); #0.5;
            if (k >= 10 && !p_lock) low6++;
        end
        check(lock6 == 1 && low6 == 50,
              $sformatf("rx_prbs_check: locked on PRBS7 (%0d), then low at %0d of the 50 zero words from the tenth on", lock6, low6));

        // ---- 7: 4,096 words, e[3:0] through all 16 patterns; each word's counts read after the edge that
        // registers them
        w_rst_n = 1'b1;
        for (int i = 0; i < 7; i++) ws_bad[i] = 0;
        ws_n = 0;
        for (int n = 0; n < 4096; n++) begin
            w_q = 32'($random(ws_seed));
            w_e = 4'(n);
            w_qlast = 1'($random(ws_seed));
            w_epos = 2'($random(ws_seed));
            w_mode = 2'((n >> 4) % 3);
            w_osodd = 1'(n >> 5);
            ws_ref(w_q, w_e, w_qlast, w_epos, w_mode);
            @(posedge clk); #0.5;
            ws_n++;
            if (w_deven != 6'(r_even)) ws_bad[0]++;
            if (w_dodd != 6'(r_odd)) ws_bad[1]++;
            if (w_dos != 6'(w_osodd ? r_odd : r_even)) ws_bad[2]++;
            if (w_derr != 4'(r_err)) ws_bad[3]++;
            if (w_agree != {3'(r_agree[3]), 3'(r_agree[2]), 3'(r_agree[1]), 3'(r_agree[0])}) ws_bad[4]++;
            if (w_vtap != 4'(r_tap)) ws_bad[5]++;
            if (w_vlvl != 6'(r_lvl)) ws_bad[6]++;
        end
        check(ws_n == 4096 && ws_bad[0] == 0, $sformatf("rx_wordstat d_even (ones minus zeros of q's even bits): %0d of %0d words differ from the reference", ws_bad[0], ws_n));
        check(ws_n == 4096 && ws_bad[1] == 0, $sformatf("rx_wordstat d_odd (of q's odd bits): %0d of %0d words differ", ws_bad[1], ws_n));
        check(ws_n == 4096 && ws_bad[2] == 0, $sformatf("rx_wordstat d_os (d_odd with os_odd, else d_even): %0d of %0d words differ", ws_bad[2], ws_n));
        check(ws_n == 4096 && ws_bad[3] == 0, $sformatf("rx_wordstat d_err (ones minus zeros of e[3:0], all four bits): %0d of %0d words differ", ws_bad[3], ws_n));
        check(ws_n == 4096 && ws_bad[4] == 0, $sformatf("rx_wordstat agree (e_k with q[8k + 2c]): %0d of %0d words differ", ws_bad[4], ws_n));
        check(ws_n == 4096 && ws_bad[5] == 0, $sformatf("rx_wordstat v_tap (s(e_k) s(d_(k-1)) over d_k = 1): %0d of %0d words differ", ws_bad[5], ws_n));
        check(ws_n == 4096 && ws_bad[6] == 0, $sformatf("rx_wordstat v_lvl (median and quantile votes over d_k = 1): %0d of %0d words differ", ws_bad[6], ws_n));
        $display("units: checks %0d failures %0d", checks, failures);
        $finish;
    end
endmodule
