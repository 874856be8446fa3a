// rx_regs: the register block. A simple synchronous port on ckw: reg_wr with reg_addr and reg_wdata
// writes; reg_rdata is the register at reg_addr, registered (one cycle after the address).
//
//   addr  name         bits
//   0x00  CTRL         [0] ctle_ovr [1] tap_ovr [2] lvl_ovr [3] os_ovr [4] trim_ovr [5] epos_ovr
//                      [6] align_hold (the gearbox keeps its framing: no re-check)         (rw)
//                      [8] restart [9] realign [10] prbs_clr (write 1: one-cycle pulse, read 0)
//   0x01  OVR_CTLE     [5:0] ctle1 code (rs + 8*cs)  [13:8] ctle2 code                 (rw, reset 36/36)
//   0x02  OVR_TAPLVL   [5:0] tap  [13:8] lvl                                           (rw, reset 0/32)
//   0x03  OVR_OS       [6:0] os   [9:8] e_pos / 2                                      (rw, reset 64/0)
//   0x04  OVR_TRIMEO   [6:0] trime [14:8] trimo                                        (rw, reset 64/64)
//   0x05  OVR_TRIMX    [6:0] trimx                                                     (rw, reset 64)
//   0x08  STATUS       [0] done [1] fail [4:2] phase [7:5] fail_phase
//                      [11:8] offset railed {trimx, trimo, trime, os} [12] tap railed [13] lvl railed
//   0x09  STATUS2      [0] aligned [1] prbs_lock [3:2] e_pos / 2 [4] quiet_req
//   0x0a  CODE_CTLE    [5:0] ctle1 [13:8] ctle2 (the codes driven)
//   0x0b  CODE_TAPLVL  [5:0] tap [13:8] lvl
//   0x0c  CODE_OS      [6:0] os
//   0x0d  CODE_TRIMEO  [6:0] trime [14:8] trimo
//   0x0e  CODE_TRIMX   [6:0] trimx
//   0x0f  TRAIN_WORDS  word clocks from the start of training to done or fail (saturating)
//   0x10  PRBS_ERR_LO  0x11 PRBS_ERR_HI   0x12 PRBS_BITS_LO  0x13 PRBS_BITS_HI
//                      a 32-bit counter is read low half first: the cycle that puts the low half on
//                      reg_rdata (the address at 0x10, or 0x12) takes a snapshot of the high half, which
//                      0x11 (0x13) returns, so the two halves are of one instant; a high half read
//                      without its low half first returns the last snapshot
//   0x14  CTLE_SCORE   [9:0] the CTLE search's best score
// Phase codes: 0 wait, 1 offset, 2 e_pos, 3 ctle, 4 lms, 5 done, 6 fail, 7 idle hold.
module rx_regs (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [4:0]  reg_addr,
    input  logic        reg_wr,
    /* verilator lint_off UNUSEDSIGNAL */
    input  logic [15:0] reg_wdata,   // bit 15 unused
    /* verilator lint_on UNUSEDSIGNAL */
    output logic [15:0] reg_rdata,
    // control
    output logic        ovr_ctle, ovr_tap, ovr_lvl, ovr_os, ovr_trim, ovr_epos, align_hold,
    output logic        restart, realign, prbs_clr,
    output logic [5:0]  ctle1_ovr, ctle2_ovr, tap_ovr, lvl_ovr,
    output logic [6:0]  os_ovr, trime_ovr, trimo_ovr, trimx_ovr,
    output logic [1:0]  epos_ovr,
    // status
    input  logic        done, fail, aligned, prbs_lock, quiet_req, tap_railed, lvl_railed,
    input  logic [2:0]  phase, fail_phase,
    input  logic [3:0]  off_railed,
    input  logic [1:0]  epos,
    input  logic [5:0]  ctle1, ctle2, tap, lvl,
    input  logic [6:0]  os, trime, trimo, trimx,
    input  logic [15:0] train_words,
    input  logic [31:0] prbs_err, prbs_bits,
    input  logic [9:0]  ctle_score
);
    logic [15:0] err_hi_s, bits_hi_s;   // the high halves at the last read of the low halves
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            {ovr_ctle, ovr_tap, ovr_lvl, ovr_os, ovr_trim, ovr_epos, align_hold} <= '0;
            err_hi_s  <= '0;
            bits_hi_s <= '0;
            {restart, realign, prbs_clr} <= '0;
            ctle1_ovr <= 6'd36;
            ctle2_ovr <= 6'd36;
            tap_ovr   <= 6'd0;
            lvl_ovr   <= 6'd32;
            os_ovr    <= 7'd64;
            epos_ovr  <= 2'd0;
            trime_ovr <= 7'd64;
            trimo_ovr <= 7'd64;
            trimx_ovr <= 7'd64;
            reg_rdata <= '0;
        end else begin
            {restart, realign, prbs_clr} <= '0;
            if (reg_wr) begin
                case (reg_addr)
                    5'h00: begin
                        {align_hold, ovr_epos, ovr_trim, ovr_os, ovr_lvl, ovr_tap, ovr_ctle} <= reg_wdata[6:0];
                        {prbs_clr, realign, restart} <= reg_wdata[10:8];
                    end
                    5'h01: begin ctle1_ovr <= reg_wdata[5:0]; ctle2_ovr <= reg_wdata[13:8]; end
                    5'h02: begin tap_ovr <= reg_wdata[5:0]; lvl_ovr <= reg_wdata[13:8]; end
                    5'h03: begin os_ovr <= reg_wdata[6:0]; epos_ovr <= reg_wdata[9:8]; end
                    5'h04: begin trime_ovr <= reg_wdata[6:0]; trimo_ovr <= reg_wdata[14:8]; end
                    5'h05: trimx_ovr <= reg_wdata[6:0];
                    default: ;
                endcase
            end
            case (reg_addr)
                5'h00: reg_rdata <= {9'd0, align_hold, ovr_epos, ovr_trim, ovr_os, ovr_lvl, ovr_tap, ovr_ctle};
                5'h01: reg_rdata <= {2'd0, ctle2_ovr, 2'd0, ctle1_ovr};
                5'h02: reg_rdata <= {2'd0, lvl_ovr, 2'd0, tap_ovr};
                5'h03: reg_rdata <= {6'd0, epos_ovr, 1'b0, os_ovr};
                5'h04: reg_rdata <= {1'b0, trimo_ovr, 1'b0, trime_ovr};
                5'h05: reg_rdata <= {9'd0, trimx_ovr};
                5'h08: reg_rdata <= {2'd0, lvl_railed, tap_railed, off_railed, fail_phase, phase, fail, done};
                5'h09: reg_rdata <= {11'd0, quiet_req, epos, prbs_lock, aligned};
                5'h0a: reg_rdata <= {2'd0, ctle2, 2'd0, ctle1};
                5'h0b: reg_rdata <= {2'd0, lvl, 2'd0, tap};
                5'h0c: reg_rdata <= {9'd0, os};
                5'h0d: reg_rdata <= {1'b0, trimo, 1'b0, trime};
                5'h0e: reg_rdata <= {9'd0, trimx};
                5'h0f: reg_rdata <= train_words;
                5'h10: begin reg_rdata <= prbs_err[15:0];  err_hi_s  <= prbs_err[31:16];  end
                5'h11: reg_rdata <= err_hi_s;
                5'h12: begin reg_rdata <= prbs_bits[15:0]; bits_hi_s <= prbs_bits[31:16]; end
                5'h13: reg_rdata <= bits_hi_s;
                5'h14: reg_rdata <= {6'd0, ctle_score};
                default: reg_rdata <= '0;
            endcase
        end
    end
endmodule
