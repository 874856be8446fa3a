// rx_digital: the slice's logic (vddl domain), one clock: the word clock ckw (312.5 MHz) from cmos_div4.
//
// In:  q[31:0] (q0 the earliest bit) and e[3:0] (e0 the earliest) from the deserialiser, registered
//      here on ckw; idle (the link is idle: the far transmitter sends 0 V); rst_n (asynchronous
//      assertion, released through two flops); the register port.
// Out: data[63:0] at 156.25 MHz (data_vld, data_ck) from rx_gearbox; every code bus of the slice
//      (c1rs c1cs c2rs c2cs os tap trime trimo trimx lvl, LSB first); done, fail, phase, quiet_req
//      (the offset loop is running: the transmitter must stay idle), aligned, prbs_lock, reg_rdata.
// Every output is a register, cleared or set to its mid code by reset.
//
// Blocks: rx_wordstat (the loops' per-word counts and votes, a cycle ahead), rx_train_seq (sequencer),
// rx_offset_loop (os and trims), rx_sslms (tap and level), rx_gearbox (1:2, word alignment and its
// re-check), rx_prbs_check (PRBS7 checker), rx_regs (registers).
module rx_digital (
    input  logic        ckw,
    input  logic        rst_n,
    input  logic        idle,
    input  logic [31:0] q,
    input  logic [3:0]  e,
    input  logic [4:0]  reg_addr,
    input  logic        reg_wr,
    input  logic [15:0] reg_wdata,
    output logic [15:0] reg_rdata,
    output logic [63:0] data,
    output logic        data_vld,
    output logic        data_ck,
    output logic [2:0]  c1rs, c1cs, c2rs, c2cs,
    output logic [6:0]  os,
    output logic [5:0]  tap,
    output logic [6:0]  trime, trimo, trimx,
    output logic [5:0]  lvl,
    output logic        done,
    output logic        fail,
    output logic [2:0]  phase,
    output logic        quiet_req,
    output logic        aligned,
    output logic        prbs_lock
);
    // ---- reset: asynchronous assertion, synchronous release
    logic [1:0] rs;
    logic       rst_s;
    always_ff @(posedge ckw or negedge rst_n) begin
        if (!rst_n) rs <= 2'b00;
        else        rs <= {rs[0], 1'b1};
    end
    assign rst_s = rs[1];

    // ---- input registers
    logic [31:0] q_r;
    logic        idle_r, idle_rr;
    always_ff @(posedge ckw or negedge rst_s) begin
        if (!rst_s) begin
            q_r      <= '0;
            idle_r   <= 1'b1;
            idle_rr  <= 1'b1;
        end else begin
            q_r      <= q;
            idle_r   <= idle;
            idle_rr  <= idle_r;
        end
    end

    // ---- the per-word counts of the loops, counted from q and e and registered beside q_r (e itself is
    //      used only through its counts)
    logic signed [5:0] d_even, d_odd, d_os;
    logic        os_odd;
    logic signed [3:0] d_err;
    logic [11:0] agree_n;
    logic signed [3:0] v_tap_w;
    logic signed [5:0] v_lvl_w;
    logic [1:0]  epos;
    logic [1:0]  lms_mode;
    rx_wordstat u_ws (
        .clk(ckw), .rst_n(rst_s), .q_in(q), .e_in(e), .q_last(q_r[31]), .epos, .mode(lms_mode), .os_odd,
        .d_even, .d_odd, .d_os, .d_err, .agree(agree_n), .v_tap(v_tap_w), .v_lvl(v_lvl_w));

    // ---- registers
    logic        ovr_ctle, ovr_tap, ovr_lvl, ovr_os, ovr_trim, ovr_epos, align_hold;
    logic        restart, realign, prbs_clr;
    logic [5:0]  ctle1_ovr, ctle2_ovr, tap_ovr, lvl_ovr;
    logic [6:0]  os_ovr, trime_ovr, trimo_ovr, trimx_ovr;
    logic [1:0]  epos_ovr;

    // ---- sequencer
    logic        off_start, off_rerun, off_busy, off_done;
    logic [3:0]  off_railed;
    logic        lms_fine, lms_clr, lms_tap_load, lms_lvl_load;
    logic [5:0]  lms_tap_val, lms_lvl_val;
    logic [5:0]  tap_l, lvl_l;
    logic        tap_railed, lvl_railed;
    logic [5:0]  ctle1, ctle2;
    logic        tap_zero, lvl_zero, quiet_s, align_req;
    logic [2:0]  phase_s, fail_phase;
    logic        done_s, fail_s;
    logic [15:0] train_words;
    logic [9:0]  best_score;

    rx_train_seq u_seq (
        .clk(ckw), .rst_n(rst_s), .idle(idle_rr), .restart, .agree_n,
        .ovr_ctle, .ctle1_ovr, .ctle2_ovr, .ovr_tap, .ovr_lvl, .ovr_epos, .epos_ovr,
        .off_start, .off_rerun, .off_busy, .off_done,
        .lms_mode, .lms_fine, .lms_clr, .lms_tap_load, .lms_tap_val, .lms_lvl_load, .lms_lvl_val,
        .tap(tap_l), .lvl(lvl_l), .tap_railed, .lvl_railed,
        .ctle1, .ctle2, .epos, .tap_zero, .lvl_zero, .quiet_req(quiet_s), .align_req,
        .phase(phase_s), .fail_phase, .done(done_s), .fail(fail_s), .train_words, .best_score);

    // ---- offset loop
    logic [6:0] os_l;
    logic [6:0] trime_l, trimo_l, trimx_l;
    rx_offset_loop u_off (
        .clk(ckw), .rst_n(rst_s), .start(off_start), .rerun(off_rerun),
        .hold_os(ovr_os), .hold_trim(ovr_trim), .d_even, .d_odd, .d_os, .d_err,
        .os(os_l), .trime(trime_l), .trimo(trimo_l), .trimx(trimx_l),
        .busy(off_busy), .done(off_done), .railed(off_railed), .os_odd);

    // ---- sign-sign LMS
    rx_sslms u_lms (
        .clk(ckw), .rst_n(rst_s), .v_tap_w, .v_lvl_w,
        .mode(lms_mode), .fine(lms_fine), .tap_en(~ovr_tap), .lvl_en(~ovr_lvl), .clr(lms_clr),
        .tap_load(lms_tap_load), .tap_val(lms_tap_val), .lvl_load(lms_lvl_load), .lvl_val(lms_lvl_val),
        .tap(tap_l), .lvl(lvl_l), .tap_railed, .lvl_railed);

    // ---- gearbox and PRBS checker
    logic [63:0] data_g;
    logic        vld_g, ck_g, aligned_g, lock_g, first_g;
    logic [31:0] prbs_err, prbs_bits;
    rx_gearbox u_gb (
        .clk(ckw), .rst_n(rst_s), .q(q_r), .align(align_req | realign), .hold(align_hold),
        .data(data_g), .data_vld(vld_g), .data_ck(ck_g), .aligned(aligned_g), .first(first_g));
    rx_prbs_check u_prbs (
        .clk(ckw), .rst_n(rst_s), .vld(vld_g), .resync(first_g), .data(data_g), .clr(prbs_clr),
        .lock(lock_g), .err_cnt(prbs_err), .bit_cnt(prbs_bits));

    // ---- output registers: the codes driven to the slice
    always_ff @(posedge ckw or negedge rst_s) begin
        if (!rst_s) begin
            {c1cs, c1rs} <= 6'd36;
            {c2cs, c2rs} <= 6'd36;
            os    <= 7'd64;
            tap   <= 6'd0;
            trime <= 7'd64;
            trimo <= 7'd64;
            trimx <= 7'd64;
            lvl   <= 6'd32;
            done      <= 1'b0;
            fail      <= 1'b0;
            phase     <= 3'd0;
            quiet_req <= 1'b1;     // as the sequencer's: high from reset through the first offset run
            aligned   <= 1'b0;
            prbs_lock <= 1'b0;
        end else begin
            {c1cs, c1rs} <= ctle1;
            {c2cs, c2rs} <= ctle2;
            os    <= ovr_os ? os_ovr : os_l;
            trime <= ovr_trim ? trime_ovr : trime_l;
            trimo <= ovr_trim ? trimo_ovr : trimo_l;
            trimx <= ovr_trim ? trimx_ovr : trimx_l;
            tap   <= tap_zero ? 6'd0 : (ovr_tap ? tap_ovr : tap_l);
            lvl   <= lvl_zero ? 6'd32 : (ovr_lvl ? lvl_ovr : lvl_l);
            done      <= done_s;
            fail      <= fail_s;
            phase     <= phase_s;
            quiet_req <= quiet_s;
            aligned   <= aligned_g;
            prbs_lock <= lock_g;
        end
    end
    assign data     = data_g;
    assign data_vld = vld_g;
    assign data_ck  = ck_g;

    rx_regs u_regs (
        .clk(ckw), .rst_n(rst_s), .reg_addr, .reg_wr, .reg_wdata, .reg_rdata,
        .ovr_ctle, .ovr_tap, .ovr_lvl, .ovr_os, .ovr_trim, .ovr_epos, .align_hold,
        .restart, .realign, .prbs_clr,
        .ctle1_ovr, .ctle2_ovr, .tap_ovr, .lvl_ovr, .trime_ovr, .trimo_ovr, .trimx_ovr, .os_ovr, .epos_ovr,
        .done(done_s), .fail(fail_s), .aligned(aligned_g), .prbs_lock(lock_g), .quiet_req(quiet_s),
        .tap_railed, .lvl_railed, .phase(phase_s), .fail_phase, .off_railed, .epos,
        .ctle1, .ctle2, .tap, .lvl, .trime, .trimo, .trimx, .os,
        .train_words, .prbs_err, .prbs_bits, .ctle_score(best_score));
endmodule
