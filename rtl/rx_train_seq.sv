// rx_train_seq: the training sequencer.
//
//   OFFSET  offset loop (rx_offset_loop), tap forced to 0 and level to its zero code; quiet_req asks
//           for the transmitter to stay idle (0 V differential) while it runs.
//   EPOS    which even bit of each 8-bit group the error decisions belong to: with the level at zero
//           the error slicer and the even slicer decide on the same summer output at the same instant,
//           so e_k agrees with that q bit nearly always and with the other even bits half the time.
//           A window of EPOS_W words (128 samples a position) is conclusive when the best position
//           agrees in at least EPOS_MIN samples and in EPOS_GAP more than every other; otherwise the
//           window is measured again, and the time-out (T_EPOS: three windows) ends in FAIL.
//   CTLE    the CTLE codes, chosen from what the error slicer sees of the eye (below).
//   OFFSET  again once the search has chosen the codes: the offset loop reruns (fine gear) at the chosen
//           CTLE codes, with quiet_req up again and the tap and level forced to zero, after Q_WAIT words
//           for the far transmitter to go idle and the channel to fall quiet. The slicers' thresholds at
//           the pads move with the CTLE codes (the switched stages' own offsets, and their DC gain scaling
//           what lies behind them), so the trims found at the reset codes 36/36 do not hold at the codes
//           the link then runs at.
//   LMS     sign-sign LMS of the tap and the level (rx_sslms) at the chosen codes for LMS_W words
//           (coarse gear first), from the tap and level of the search's best candidate; it ends there
//           unless a loop is railed, which runs on to the time-out.
//   DONE    trained; the gearbox is told to align. On idle the offset loop reruns (tap at 0); at the
//           next idle exit the tap and level are adapted again (LMS) and the CTLE code is kept.
//   FAIL    a phase ran past its time-out (a loop railed or never settled); fail_phase names it.
//           Sticky until restart or reset.
// Training starts at reset release and at each idle exit; train_words counts word clocks from there
// to DONE (or FAIL).
//
// CTLE search (unless the register's code overrides it). Each candidate pair of stage codes is scored
// by the eye: after SET_W words for the codes to take effect, MED_W words of sign-sign LMS of the tap
// and the level (warm start: the tap follows from one candidate to the next), then QNT_W words with
// the level tracking the lower 1/16 quantile of the summer's output over the samples decided 1 (the
// inner edge of the upper eye, noise and residual ISI included) with the tap held. The score is the
// sum of the level code over the last SUM_W words: a larger score is a wider-open eye. The candidates:
//   A  a grid of both stages alike, rs and cs each in {7, 5, 2, 0} (16 pairs, from the most boost
//      down, so that the tap, which starts at 0, grows with the channel's h1 as the boost falls);
//   C  coordinate steps from the best: each of c1rs, c1cs, c2rs, c2cs by -2 and +2, taken when it
//      beats the best by more than MARGIN and then tried again from there; passes over the eight
//      steps repeat while one pays, then the same with steps of 1; C_MAX candidates at most.
// 16 + C_MAX candidates at most, SET_W + MED_W + QNT_W words each and one word to the next: about
// 36 x 53 = 1,908 words, and at most 36 x 53 + 22 x 9 = 2,106 words with every one-word skip and pass
// of stage C (at most C_MAX + 2 passes of 8 steps and a restart); the time-out T_CTLE (3,072) leaves a
// margin of 45 % above that bound.
// Every time-out counts in ptime, whose width follows from the longest time-out (it saturates above
// every time-out, so none is ever truncated or missed).
module rx_train_seq #(
    parameter int T_OFF  = 1536,  // time-outs, word clocks
    parameter int T_EPOS = 128,
    parameter int T_CTLE = 3072,  // the search's bound is about 2,100 (below)
    parameter int T_LMS  = 1024,
    parameter int SET_W  = 4,
    parameter int MED_W  = 24,
    parameter int QNT_W  = 24,
    parameter int SUM_W  = 12,
    parameter int MARGIN = 6,
    parameter int C_MAX  = 20,    // stage C: at most this many candidates
    parameter int LMS_COARSE_W = 128,
    parameter int LMS_W        = 384,   // LMS run, word clocks (coarse gear for the first LMS_COARSE_W)
    parameter int Q_WAIT = 16,    // words from quiet_req to the offset rerun after the search (51 ns)
    parameter int EPOS_W = 32,    // e_pos: words a window (4 samples a word)
    parameter int EPOS_MIN = 80,  // agreements of the chosen position in a window, at least (5/8 of 128)
    parameter int EPOS_GAP = 16   // and more than every other position's by at least this (1/8 of 128)
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        idle,
    input  logic        restart,
    input  logic [11:0] agree_n,    // e_k agreeing with q[8k + 2c] this word, c at [3c +: 3] (rx_wordstat)
    // overrides
    input  logic        ovr_ctle,
    input  logic [5:0]  ctle1_ovr,
    input  logic [5:0]  ctle2_ovr,
    input  logic        ovr_tap,
    input  logic        ovr_lvl,
    input  logic        ovr_epos,
    input  logic [1:0]  epos_ovr,
    // offset loop
    output logic        off_start,
    output logic        off_rerun,
    input  logic        off_busy,
    input  logic        off_done,
    // sslms
    output logic [1:0]  lms_mode,
    output logic        lms_fine,
    output logic        lms_clr,
    output logic        lms_tap_load,
    output logic [5:0]  lms_tap_val,
    output logic        lms_lvl_load,
    output logic [5:0]  lms_lvl_val,
    input  logic [5:0]  tap,
    input  logic [5:0]  lvl,
    input  logic        tap_railed,
    input  logic        lvl_railed,
    // codes and status
    output logic [5:0]  ctle1,
    output logic [5:0]  ctle2,
    output logic [1:0]  epos,
    output logic        tap_zero,    // the tap output is forced to 0
    output logic        lvl_zero,    // the level output is forced to its zero code
    output logic        quiet_req,
    output logic        align_req,   // pulse
    output logic [2:0]  phase,
    output logic [2:0]  fail_phase,
    output logic        done,
    output logic        fail,
    output logic [15:0] train_words,
    output logic [9:0]  best_score
);
    localparam logic [2:0] S_WAIT = 3'd0, S_OFFSET = 3'd1, S_EPOS = 3'd2, S_CTLE = 3'd3,
                           S_LMS = 3'd4, S_DONE = 3'd5, S_FAIL = 3'd6, S_IHOLD = 3'd7;
    localparam logic [1:0] M_HOLD = 2'd0, M_MED = 2'd1, M_QNT = 2'd2;
    // candidate evaluation steps
    localparam logic [1:0] E_SET = 2'd0, E_MED = 2'd1, E_QNT = 2'd2, E_NEXT = 2'd3;
    // search stages
    localparam logic [1:0] G_A = 2'd0, G_C = 2'd2;

    logic [2:0]  st;
    // ptime: word clocks in this phase, wide enough for the longest time-out (no time-out is truncated)
    // and saturating at its all-ones, which lies above every time-out
    localparam int T_MAX = (T_OFF > T_EPOS ? T_OFF : T_EPOS) > (T_CTLE > T_LMS ? T_CTLE : T_LMS) ?
                           (T_OFF > T_EPOS ? T_OFF : T_EPOS) : (T_CTLE > T_LMS ? T_CTLE : T_LMS);
    localparam int PW = $clog2(T_MAX + 1) + 1;
    logic [PW-1:0] ptime;
    logic        trained;           // the CTLE code has been chosen since reset
    logic        tcount;            // train_words counting
    logic [1:0]  wait_cnt;
    logic [4:0]  q_wait;            // S_OFFSET after the search: words left before the rerun starts

    // e_pos detection
    logic [7:0]  agree [4];
    // adiff[pair(c, o)] = agree[c] - agree[o] for c < o, counted beside agree (so that the window's test
    // compares registers with constants: no subtract in the cycle that decides)
    logic signed [8:0] adiff [6];
    function automatic int pair(input int c, input int o);   // c < o
        return (c == 0) ? o - 1 : ((c == 1) ? o + 1 : 5);
    endfunction
    logic [5:0]  ecnt;

    // CTLE search
    logic [1:0]  gstage, estep;
    logic [6:0]  ecyc;              // words in this evaluation step
    logic [3:0]  g_idx;             // stage A: grid point, rs = GRID[g_idx[1:0]], cs = GRID[g_idx[3:2]]
    logic        c_step2;           // stage C: steps of 2 (else 1)
    logic [3:0]  f_idx;             // stage C: field f_idx[2:1], delta f_idx[0] (0: -1, 1: +1); 8 = end
    logic [5:0]  cur1, cur2, best1, best2;
    logic [5:0]  best_tap, best_lvl, med_tap, med_lvl;
    logic [9:0]  score;
    logic        have_best;
    logic        c_improved;        // stage C: a step paid in this pass
    logic [5:0]  c_evals;           // stage C: candidates evaluated
    logic [9:0]  cand_score;
    logic        cand_better;
    logic [10:0] best_thr;          // best_score + MARGIN, a register beside best_score
    // sc_rel: score less (the score to beat + 1), kept with score through the quantile step (the score to
    // beat, best_thr in stage C or best_score in stage A, stays put until the candidate is scored), so
    // that "cand_score beats it" is the sign of sc_rel + lvl
    logic signed [11:0] sc_rel, sc_sum;
    // x + lvl as a carry select: the low six bits' add, its carry taking the high bits plus one (formed
    // from the register alone) or not; the same sum as x + lvl
    function automatic logic [11:0] add_lvl(input logic [11:0] x, input logic [5:0] l);
        logic [6:0] lo;
        logic [5:0] hi1;
        lo  = {1'b0, x[5:0]} + {1'b0, l};
        hi1 = x[11:6] + 6'd1;
        return {lo[6] ? hi1 : x[11:6], lo[5:0]};
    endfunction
    assign cand_score  = 10'(add_lvl({2'd0, score}, lvl));
    assign sc_sum      = $signed(add_lvl(sc_rel, lvl));
    // the sign of sc_rel + lvl from the carry out of its low six bits (the high bits' sign without and
    // with that carry formed from sc_rel alone): "cand_score beats it" without the whole add before it
    function automatic logic carry6(input logic [5:0] x, input logic [5:0] y);
        return 1'(({1'b0, x} + {1'b0, y}) >> 6);
    endfunction
    logic       sc_c6, sc_neg0, sc_neg1, sc_neg;
    assign sc_c6   = carry6(sc_rel[5:0], lvl);
    assign sc_neg0 = sc_rel[11];
    assign sc_neg1 = sc_rel[11] ^ (&sc_rel[10:6]);     // the sign of sc_rel[11:6] + 1
    assign sc_neg  = sc_c6 ? sc_neg1 : sc_neg0;
    assign cand_better = !have_best || !sc_neg;
    // score_m: score + MARGIN, a register beside score, so that best_thr takes cand_score + MARGIN in one add
    logic [10:0] score_m;

    // the grid's rs and cs values, most boost first
    function automatic logic [2:0] grid(input logic [1:0] i);
        case (i)
            2'd0: return 3'd7;
            2'd1: return 3'd5;
            2'd2: return 3'd2;
            default: return 3'd0;
        endcase
    endfunction

    // the stage-C candidate from the best: field f (0 c1rs, 1 c1cs, 2 c2rs, 3 c2cs), delta up/down
    logic [5:0] c_c1, c_c2;
    logic       c_ok;
    always_comb begin
        logic [2:0] fv;
        logic [1:0] f;
        c_c1 = best1;
        c_c2 = best2;
        f    = f_idx[2:1];
        case (f)
            2'd0: fv = best1[2:0];
            2'd1: fv = best1[5:3];
            2'd2: fv = best2[2:0];
            default: fv = best2[5:3];
        endcase
        if (c_step2) begin
            c_ok = f_idx[0] ? (fv <= 3'd5) : (fv >= 3'd2);
            fv   = f_idx[0] ? fv + 3'd2 : fv - 3'd2;
        end else begin
            c_ok = f_idx[0] ? (fv != 3'd7) : (fv != 3'd0);
            fv   = f_idx[0] ? fv + 3'd1 : fv - 3'd1;
        end
        case (f)
            2'd0: c_c1[2:0] = fv;
            2'd1: c_c1[5:3] = fv;
            2'd2: c_c2[2:0] = fv;
            default: c_c2[5:3] = fv;
        endcase
    end

    // agreement of e with the four even positions this word
    logic [2:0] agree_w [4];
    always_comb for (int c = 0; c < 4; c++) agree_w[c] = agree_n[3 * c +: 3];
    // The window is conclusive when one position agrees in at least EPOS_MIN samples and in EPOS_GAP
    // more than every other: that position is then the only one and the best (all pairs compared at
    // once, no argmax chain).
    logic [3:0] e_okc;
    logic       e_ok;
    logic [1:0] e_sel;
    always_comb begin
        for (int c = 0; c < 4; c++) begin
            e_okc[c] = agree[c] >= 8'(EPOS_MIN);
            // agree[o] + EPOS_GAP > agree[c], i.e. agree[c] - agree[o] < EPOS_GAP
            for (int o = 0; o < 4; o++)
                if (o > c && adiff[pair(c, o)] < $signed(9'(EPOS_GAP))) e_okc[c] = 1'b0;
                else if (o < c && adiff[pair(o, c)] > -$signed(9'(EPOS_GAP))) e_okc[c] = 1'b0;
        end
        e_ok  = |e_okc;
        e_sel = e_okc[1] ? 2'd1 : (e_okc[2] ? 2'd2 : (e_okc[3] ? 2'd3 : 2'd0));
    end

    assign phase = st;
    assign ctle1 = ovr_ctle ? ctle1_ovr : cur1;
    assign ctle2 = ovr_ctle ? ctle2_ovr : cur2;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            st           <= S_WAIT;
            wait_cnt     <= '0;
            q_wait       <= '0;
            ptime        <= '0;
            trained      <= 1'b0;
            tcount       <= 1'b0;
            train_words  <= '0;
            off_start    <= 1'b0;
            off_rerun    <= 1'b0;
            lms_mode     <= M_HOLD;
            lms_fine     <= 1'b0;
            lms_clr      <= 1'b0;
            lms_tap_load <= 1'b0;
            lms_tap_val  <= '0;
            lms_lvl_load <= 1'b0;
            lms_lvl_val  <= 6'd32;
            epos         <= '0;
            tap_zero     <= 1'b1;
            lvl_zero     <= 1'b1;
            quiet_req    <= 1'b1;     // as rx_digital's output register: high from reset to the offset run's end
            align_req    <= 1'b0;
            fail_phase   <= '0;
            done         <= 1'b0;
            fail         <= 1'b0;
            for (int c = 0; c < 4; c++) agree[c] <= '0; for (int i = 0; i < 6; i++) adiff[i] <= '0;
            ecnt         <= '0;
            gstage       <= G_A;
            estep        <= E_SET;
            ecyc         <= '0;
            g_idx        <= '0;
            c_step2      <= 1'b1;
            f_idx        <= '0;
            cur1         <= 6'd36;
            cur2         <= 6'd36;
            best1        <= 6'd36;
            best2        <= 6'd36;
            best_tap     <= '0;
            best_lvl     <= 6'd32;
            med_tap      <= '0;
            med_lvl      <= 6'd32;
            score        <= '0;
            score_m      <= 11'(MARGIN);
            sc_rel       <= '0;
            best_score   <= '0;
            best_thr     <= 11'(MARGIN);
            have_best    <= 1'b0;
            c_improved   <= 1'b0;
            c_evals      <= '0;
        end else begin
            // defaults: one-cycle pulses
            off_start    <= 1'b0;
            off_rerun    <= 1'b0;
            lms_clr      <= 1'b0;
            lms_tap_load <= 1'b0;
            lms_lvl_load <= 1'b0;
            align_req    <= 1'b0;
            if (ptime != {PW{1'b1}}) ptime <= ptime + PW'(1);
            if (tcount && train_words != 16'hffff) train_words <= train_words + 16'd1;

            case (st)
                S_WAIT: begin
                    // two words after reset for the codes to reach the DACs
                    wait_cnt <= wait_cnt + 2'd1;
                    if (wait_cnt == 2'd1) begin
                        st          <= S_OFFSET;
                        ptime       <= '0;
                        off_start   <= 1'b1;
                        quiet_req   <= 1'b1;
                        tap_zero    <= 1'b1;
                        lvl_zero    <= 1'b1;
                        tcount      <= ~idle;
                        train_words <= '0;
                    end
                end

                S_OFFSET: begin
                    if (!idle && !tcount && !trained) begin
                        // idle exit during the first offset run: training is timed from here
                        tcount      <= 1'b1;
                        train_words <= '0;
                    end
                    if (q_wait != '0) begin
                        // after the search: the far transmitter going idle, then the rerun at the chosen codes
                        q_wait <= q_wait - 5'd1;
                        if (q_wait == 5'd1) begin
                            off_start <= 1'b1;
                            off_rerun <= 1'b1;
                        end
                    end else if (off_done && !off_busy && !off_start) begin
                        quiet_req <= 1'b0;
                        ptime     <= '0;
                        if (idle) begin
                            st     <= S_IHOLD;
                            tcount <= 1'b0;
                        end else if (trained) begin
                            st       <= S_LMS;
                            tap_zero <= 1'b0;
                            lvl_zero <= 1'b0;
                            lms_clr  <= 1'b1;
                            lms_mode <= M_MED;
                            lms_fine <= 1'b0;
                        end else begin
                            st   <= S_EPOS;
                            ecnt <= '0;
                            for (int c = 0; c < 4; c++) agree[c] <= '0; for (int i = 0; i < 6; i++) adiff[i] <= '0;
                            tap_zero <= 1'b0;     // the tap starts at 0 anyway
                        end
                    end else if (ptime >= PW'(T_OFF)) begin
                        st         <= S_FAIL;
                        fail       <= 1'b1;
                        fail_phase <= S_OFFSET;
                        quiet_req  <= 1'b0;
                        tcount     <= 1'b0;
                    end
                end

                S_IHOLD: begin
                    if (!idle) begin
                        ptime       <= '0;
                        tcount      <= 1'b1;
                        train_words <= '0;
                        tap_zero    <= 1'b0;
                        if (trained) begin
                            st       <= S_LMS;
                            lvl_zero <= 1'b0;
                            lms_clr  <= 1'b1;
                            lms_mode <= M_MED;
                            lms_fine <= 1'b0;
                        end else begin
                            st   <= S_EPOS;
                            ecnt <= '0;
                            for (int c = 0; c < 4; c++) agree[c] <= '0; for (int i = 0; i < 6; i++) adiff[i] <= '0;
                        end
                    end
                end

                S_EPOS: begin
                    if (ovr_epos) begin
                        epos <= epos_ovr;
                        ecnt <= 6'(EPOS_W + 4);
                    end else if (ecnt < 6'd4) begin
                        ecnt <= ecnt + 6'd1;          // settling after the offset phase
                    end else if (ecnt < 6'(EPOS_W + 4)) begin
                        ecnt <= ecnt + 6'd1;
                        for (int c = 0; c < 4; c++) agree[c] <= agree[c] + {5'd0, agree_w[c]};
                        for (int c = 0; c < 3; c++)
                            for (int o = c + 1; o < 4; o++)
                                adiff[pair(c, o)] <= adiff[pair(c, o)] + $signed({6'd0, agree_w[c]}) - $signed({6'd0, agree_w[o]});
                    end
                    if (ecnt >= 6'(EPOS_W + 4) && (ovr_epos || e_ok)) begin
                        if (!ovr_epos) epos <= e_sel;
                        st       <= S_CTLE;
                        ptime    <= '0;
                        lvl_zero <= 1'b0;
                        gstage   <= G_A;
                        estep    <= E_SET;
                        ecyc     <= '0;
                        have_best <= 1'b0;
                        g_idx    <= 4'd0;
                        cur1     <= {grid(2'd0), grid(2'd0)};
                        cur2     <= {grid(2'd0), grid(2'd0)};
                        lms_mode <= M_HOLD;
                        lms_fine <= 1'b0;
                        lms_clr  <= 1'b1;
                    end else begin
                        if (ecnt >= 6'(EPOS_W + 4)) begin
                            // no position agrees clearly best (an error slicer stuck or deciding
                            // elsewhere): another window, until the time-out
                            ecnt <= 6'd4;
                            for (int c = 0; c < 4; c++) agree[c] <= '0; for (int i = 0; i < 6; i++) adiff[i] <= '0;
                        end
                        if (ptime >= PW'(T_EPOS)) begin
                            st         <= S_FAIL;
                            fail       <= 1'b1;
                            fail_phase <= S_EPOS;
                            tcount     <= 1'b0;
                        end
                    end
                end

                S_CTLE: begin
                    if (ovr_ctle) begin
                        st       <= S_LMS;
                        ptime    <= '0;
                        trained  <= 1'b1;
                        lms_clr  <= 1'b1;
                        lms_mode <= M_MED;
                        lms_fine <= 1'b0;
                    end else begin
                        ecyc <= ecyc + 7'd1;
                        case (estep)
                            E_SET: if (ecyc == 7'(SET_W - 1)) begin
                                estep    <= E_MED;
                                ecyc     <= '0;
                                lms_mode <= M_MED;
                                lms_clr  <= 1'b1;
                            end
                            E_MED: if (ecyc == 7'(MED_W - 1)) begin
                                estep    <= E_QNT;
                                ecyc     <= '0;
                                lms_mode <= M_QNT;
                                lms_clr  <= 1'b1;
                                med_tap  <= tap;
                                med_lvl  <= lvl;
                                score    <= '0;
                                score_m  <= 11'(MARGIN);
                                sc_rel   <= -$signed({1'b0, (gstage == G_C) ? best_thr : {1'b0, best_score}}) - 12'sd1;
                            end
                            E_QNT: begin
                                if (ecyc >= 7'(QNT_W - SUM_W)) begin
                                    score  <= cand_score;
                                    score_m <= 11'(add_lvl({1'b0, score_m}, lvl));
                                    sc_rel <= sc_sum;
                                end
                                if (ecyc == 7'(QNT_W - 1)) begin
                                    // candidate scored: keep it if it is the best so far
                                    estep    <= E_NEXT;
                                    lms_mode <= M_HOLD;
                                    if (cand_better) begin
                                        best_score <= cand_score;
                                        best_thr   <= 11'(add_lvl({1'b0, score_m}, lvl));   // cand_score + MARGIN
                                        best1      <= cur1;
                                        best2      <= cur2;
                                        best_tap   <= med_tap;
                                        best_lvl   <= med_lvl;
                                        have_best  <= 1'b1;
                                        if (gstage == G_C) begin
                                            // a step that pays is tried again from the new best
                                            f_idx      <= f_idx - 4'd1;
                                            c_improved <= 1'b1;
                                        end
                                    end
                                end
                            end
                            default: begin
                                // E_NEXT: the next candidate (one cycle each; a candidate past a
                                // code's end is skipped)
                                ecyc <= '0;
                                case (gstage)
                                    G_A: if (g_idx != 4'd15) begin
                                        g_idx <= g_idx + 4'd1;
                                        cur1  <= {grid(2'((g_idx + 4'd1) >> 2)), grid(2'(g_idx + 4'd1))};
                                        cur2  <= {grid(2'((g_idx + 4'd1) >> 2)), grid(2'(g_idx + 4'd1))};
                                        estep <= E_SET;
                                    end else begin
                                        gstage     <= G_C;
                                        f_idx      <= 4'd0;
                                        c_step2    <= 1'b1;
                                        c_improved <= 1'b0;
                                        c_evals    <= '0;
                                    end
                                    default: if (f_idx != 4'd8 && c_evals != 6'(C_MAX)) begin   // G_C
                                        f_idx <= f_idx + 4'd1;
                                        if (c_ok) begin
                                            cur1    <= c_c1;
                                            cur2    <= c_c2;
                                            estep   <= E_SET;
                                            c_evals <= c_evals + 6'd1;
                                        end
                                    end else if (f_idx == 4'd8 && (c_improved || c_step2) && c_evals != 6'(C_MAX)) begin
                                        // another pass while the last one found something, then steps of 1
                                        f_idx      <= 4'd0;
                                        c_improved <= 1'b0;
                                        if (!c_improved) c_step2 <= 1'b0;
                                    end else begin
                                        // search finished: the best codes, their tap and level loaded (held
                                        // while the tap and level are forced to zero), the offset loop again
                                        // at these codes with the transmitter idle, then LMS (S_OFFSET)
                                        cur1         <= best1;
                                        cur2         <= best2;
                                        st           <= S_OFFSET;
                                        ptime        <= '0;
                                        q_wait       <= 5'(Q_WAIT);
                                        quiet_req    <= 1'b1;
                                        tap_zero     <= 1'b1;
                                        lvl_zero     <= 1'b1;
                                        trained      <= 1'b1;
                                        lms_clr      <= 1'b1;
                                        lms_mode     <= M_HOLD;
                                        lms_fine     <= 1'b0;
                                        lms_tap_load <= 1'b1;
                                        lms_tap_val  <= best_tap;
                                        lms_lvl_load <= 1'b1;
                                        lms_lvl_val  <= best_lvl;
                                    end
                                endcase
                            end
                        endcase
                        if (ptime >= PW'(T_CTLE)) begin
                            st         <= S_FAIL;
                            fail       <= 1'b1;
                            fail_phase <= S_CTLE;
                            tcount     <= 1'b0;
                            lms_mode   <= M_HOLD;
                        end
                    end
                end

                S_LMS: begin
                    if (ptime == PW'(LMS_COARSE_W)) lms_fine <= 1'b1;
                    if (lms_fine && ptime >= PW'(LMS_W) && (!tap_railed || ovr_tap) && (!lvl_railed || ovr_lvl)) begin
                        st        <= S_DONE;
                        done      <= 1'b1;
                        tcount    <= 1'b0;
                        lms_mode  <= M_HOLD;
                        align_req <= 1'b1;
                    end else if (ptime >= PW'(T_LMS)) begin
                        st         <= S_FAIL;
                        fail       <= 1'b1;
                        fail_phase <= S_LMS;
                        tcount     <= 1'b0;
                        lms_mode   <= M_HOLD;
                    end
                end

                S_DONE: ;

                default: ;   // S_FAIL: sticky
            endcase

            // idle during training or after it: rerun the offset loop
            if (idle && (st == S_EPOS || st == S_CTLE || st == S_LMS || st == S_DONE)) begin
                st        <= S_OFFSET;
                ptime     <= '0;
                done      <= 1'b0;
                off_start <= 1'b1;
                off_rerun <= 1'b1;
                quiet_req <= 1'b1;
                tap_zero  <= 1'b1;
                lvl_zero  <= 1'b1;
                lms_mode  <= M_HOLD;
                tcount    <= 1'b0;
                if (st == S_CTLE && !ovr_ctle) begin
                    cur1 <= 6'd36;
                    cur2 <= 6'd36;
                end
            end
            if (restart) begin
                st          <= S_OFFSET;
                q_wait      <= '0;
                ptime       <= '0;
                done        <= 1'b0;
                fail        <= 1'b0;
                fail_phase  <= '0;
                trained     <= 1'b0;
                off_start   <= 1'b1;
                quiet_req   <= 1'b1;
                tap_zero    <= 1'b1;
                lvl_zero    <= 1'b1;
                lms_mode    <= M_HOLD;
                lms_tap_load <= 1'b1;
                lms_tap_val <= '0;
                lms_lvl_load <= 1'b1;
                lms_lvl_val <= 6'd32;
                cur1        <= 6'd36;
                cur2        <= 6'd36;
                tcount      <= ~idle;
                train_words <= '0;
            end
        end
    end
endmodule
