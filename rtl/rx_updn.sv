// rx_updn: one gear-shifting up/down counter of the offset loop (see rx_offset_loop).
module rx_updn #(
    parameter int W      = 6,
    parameter int STEP0  = 4,     // first step (codes)
    parameter int NMIN_C = 32,    // samples in a window while the step is above 1
    parameter int NMIN_F = 128,   // samples in a window at step 1
    parameter int SETTLE = 4,     // words skipped after a step
    parameter int NREV   = 4,     // changes of direction at step 1 to settle
    parameter int RAILN  = 4      // windows pushing past an end to flag a rail
) (
    input  logic         clk,
    input  logic         rst_n,
    input  logic         start,   // pulse: new run from the present code
    input  logic         fine,    // with start: begin at step 1
    input  logic         to_mid,  // with start: begin from mid code
    input  logic         neg,     // the direction reversed: more zeros than ones steps up (constant
                                  // through a run: it changes only with a start)
    input  logic         load,    // set the code to load_code (and stop: settled)
    input  logic [W-1:0] load_code,
    input  logic         run,     // count words while high
    input  logic signed [5:0] dw, // ones minus zeros among this word's samples (at most cnt, 16, either way)
    input  logic [6:0]   cnt,     // samples in this word
    input  logic [W-1:0] mid,     // reset code (zero offset)
    output logic [W-1:0] code,
    output logic         settled,
    output logic         railed
);
    localparam logic [W-1:0] CMAX = {W{1'b1}};
    // d_acc holds ones minus zeros of the window so far: at most NMIN_F samples, so DW bits (signed) hold
    // it and the window's last sum without overflow
    localparam int DW = $clog2(NMIN_F + 1) + 1;
    logic [3:0]  step;
    logic [3:0]  settle_cnt;
    logic [8:0]  n_acc;           // samples in this window
    logic signed [DW-1:0] d_acc;  // ones minus zeros
    logic        last_up, have_last;
    logic [2:0]  rev;
    logic [2:0]  rail_cnt;
    logic [8:0]  nmin;
    logic signed [DW-1:0] d_new, dwx;
    logic [8:0]  n_new;
    logic        up, zero;

    assign nmin  = (step == 4'd1) ? 9'(NMIN_F) : 9'(NMIN_C);
    assign dwx   = DW'(dw);
    // d_acc + dw as a carry select: the low five bits' add, its carry and dw's sign taking the high bits
    // less one, as they are, or plus one (formed from the register alone); the same sum
    localparam int HW = DW - 5;
    logic [5:0]    d_lo;
    logic [HW-1:0] d_hi, d_hi_p1, d_hi_m1, d_hi_new;
    assign d_lo     = {1'b0, d_acc[4:0]} + {1'b0, dw[4:0]};
    assign d_hi     = d_acc[DW-1:5];
    assign d_hi_p1  = d_hi + HW'(1);
    assign d_hi_m1  = d_hi - HW'(1);
    assign d_hi_new = dw[5] ? (d_lo[5] ? d_hi : d_hi_m1) : (d_lo[5] ? d_hi_p1 : d_hi);
    assign d_new    = {d_hi_new, d_lo[4:0]};
    assign n_new = n_acc + {2'b0, cnt};
    // the window's decision: ones minus zeros of the window zero (d_acc + dw == 0 without a carry chain:
    // the sum is zero exactly when each bit of d_acc ^ dw equals the carry (d_acc | dw) of the bit below),
    // else its sign
    assign zero  = ((d_acc ^ dwx) == DW'({(d_acc | dwx), 1'b0}));
    // up (the sign of d_new, or with neg its inverse) for either carry out of the low bits, then taken by it
    logic sg_c0, sg_c1, up_c0, up_c1;
    assign sg_c0 = dw[5] ? d_hi_m1[HW-1] : d_hi[HW-1];
    assign sg_c1 = dw[5] ? d_hi[HW-1] : d_hi_p1[HW-1];
    assign up_c0 = neg ? sg_c0 : (!sg_c0 && !zero);
    assign up_c1 = neg ? sg_c1 : (!sg_c1 && !zero);
    assign up    = d_lo[5] ? up_c1 : up_c0;

    // the code a step up and a step down (saturating), formed beside the window's sum
    logic [W-1:0] code_up, code_dn;
    assign code_up = ({1'b0, code} + {{(W-3){1'b0}}, step} > {1'b0, CMAX}) ? CMAX : code + W'(step);
    assign code_dn = (code < W'(step)) ? '0 : code - W'(step);

    // Next state. At a window's end the three outcomes (at the threshold, up, down) are formed from the
    // registers alone and taken by the window's decision last; otherwise the counter runs as written.
    // A change of direction (or a window at the threshold) halves the step, or at step 1 counts towards
    // NREV (settled at the NREV-th); a code asked past its end RAILN windows in a row flags the rail.
    logic        w_end;
    logic [3:0]  tu_step;  logic [2:0] tu_rev;  logic tu_set;     // after a change of direction
    logic [3:0]  step_nx, settle_nx;
    logic [8:0]  n_nx;
    logic signed [DW-1:0] d_nx;
    logic        last_nx, have_nx, set_nx, rl_nx;
    logic [2:0]  rev_nx, rc_nx;
    logic [W-1:0] code_nx;
    // the three outcomes at a window's end
    logic [3:0]  step_z, step_u, step_d, settle_u, settle_d;
    logic [2:0]  rev_z, rev_u, rev_d, rc_u, rc_d;
    logic        set_z, set_u, set_d, rl_u, rl_d;
    logic [W-1:0] code_u, code_d;
    always_comb begin
        logic rail_n;
        w_end   = !load && !start && run && !settled && settle_cnt == 0 && !(n_new < nmin);
        tu_step = (step == 4'd1) ? step : step >> 1;
        tu_rev  = (step == 4'd1) ? rev + 3'd1 : rev;
        tu_set  = (step == 4'd1) ? (rev + 3'd1 >= 3'(NREV)) : settled;
        rail_n  = rail_cnt >= 3'(RAILN - 1);    // this window is the RAILN-th in a row past the end
        // at the threshold
        step_z = tu_step; rev_z = tu_rev; set_z = tu_set;
        // up
        step_u = (have_last && !last_up) ? tu_step : step;
        rev_u  = (have_last && !last_up) ? tu_rev  : rev;
        set_u  = (have_last && !last_up) ? tu_set  : settled;
        if (code == CMAX) begin
            rc_u = rail_n ? rail_cnt : rail_cnt + 3'd1;
            rl_u = rail_n ? 1'b1 : railed;
            settle_u = settle_cnt; code_u = code;
        end else begin
            rc_u = '0; rl_u = 1'b0; settle_u = 4'(SETTLE); code_u = code_up;
        end
        // down
        step_d = (have_last && last_up) ? tu_step : step;
        rev_d  = (have_last && last_up) ? tu_rev  : rev;
        set_d  = (have_last && last_up) ? tu_set  : settled;
        if (code == '0) begin
            rc_d = rail_n ? rail_cnt : rail_cnt + 3'd1;
            rl_d = rail_n ? 1'b1 : railed;
            settle_d = settle_cnt; code_d = code;
        end else begin
            rc_d = '0; rl_d = 1'b0; settle_d = 4'(SETTLE); code_d = code_dn;
        end

        // not at a window's end
        code_nx = code; step_nx = step; settle_nx = settle_cnt; n_nx = n_acc; d_nx = d_acc;
        last_nx = last_up; have_nx = have_last; rev_nx = rev; rc_nx = rail_cnt;
        set_nx = settled; rl_nx = railed;
        if (load) begin
            code_nx = load_code;
        end else if (start) begin
            if (to_mid) code_nx = mid;
            step_nx   = (fine && !to_mid) ? 4'd1 : 4'(STEP0);
            settle_nx = 4'(SETTLE);
            n_nx = '0; d_nx = '0; have_nx = 1'b0; rev_nx = '0; rc_nx = '0;
            set_nx = 1'b0; rl_nx = 1'b0;
        end else if (run && !settled) begin
            if (settle_cnt != 0) begin
                settle_nx = settle_cnt - 4'd1;
            end else if (n_new < nmin) begin
                n_nx = n_new;
                d_nx = d_new;
            end else begin
                n_nx = '0;
                d_nx = '0;
            end
        end
        // at a window's end: the outcome taken by the decision
        if (w_end) begin
            if (zero) begin
                step_nx = step_z; rev_nx = rev_z; set_nx = set_z;
            end else if (up) begin
                step_nx = step_u; rev_nx = rev_u; set_nx = set_u; have_nx = 1'b1; last_nx = 1'b1;
                rc_nx = rc_u; rl_nx = rl_u; settle_nx = settle_u; code_nx = code_u;
            end else begin
                step_nx = step_d; rev_nx = rev_d; set_nx = set_d; have_nx = 1'b1; last_nx = 1'b0;
                rc_nx = rc_d; rl_nx = rl_d; settle_nx = settle_d; code_nx = code_d;
            end
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            code       <= mid;
            step       <= 4'(STEP0);
            settle_cnt <= '0;
            n_acc      <= '0;
            d_acc      <= '0;
            last_up    <= 1'b0;
            have_last  <= 1'b0;
            rev        <= '0;
            rail_cnt   <= '0;
            settled    <= 1'b0;
            railed     <= 1'b0;
        end else begin
            code       <= code_nx;
            step       <= step_nx;
            settle_cnt <= settle_nx;
            n_acc      <= n_nx;
            d_acc      <= d_nx;
            last_up    <= last_nx;
            have_last  <= have_nx;
            rev        <= rev_nx;
            rail_cnt   <= rc_nx;
            settled    <= set_nx;
            railed     <= rl_nx;
        end
    end
endmodule
