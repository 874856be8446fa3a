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
    input  logic         load,    // set the code to load_code (and stop: settled)
    input  logic [W-1:0] load_code,
    input  logic         run,     // count words while high
    input  logic signed [6:0] dw, // ones minus zeros among this word's samples
    input  logic [6:0]   cnt,     // samples in this word
    input  logic [W-1:0] mid,     // reset code (zero offset)
    output logic [W-1:0] code,
    output logic         settled,
    output logic         railed
);
    localparam logic [W-1:0] CMAX = {W{1'b1}};
    logic [3:0]  step;
    logic [3:0]  settle_cnt;
    logic [8:0]  n_acc;           // samples in this window
    logic [9:0]  d_acc;           // signed: ones minus zeros
    logic        last_up, have_last;
    logic [2:0]  rev;
    logic [2:0]  rail_cnt;
    logic [8:0]  nmin;
    logic signed [9:0] d_new;
    logic [8:0]  n_new;
    logic        up;

    assign nmin  = (step == 4'd1) ? 9'(NMIN_F) : 9'(NMIN_C);
    assign d_new = $signed(d_acc) + 10'(dw);
    assign n_new = n_acc + {2'b0, cnt};
    assign up    = (d_new > 0);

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
        end else if (load) begin
            code <= load_code;
        end else if (start) begin
            if (to_mid) code <= mid;
            step       <= (fine && !to_mid) ? 4'd1 : 4'(STEP0);
            settle_cnt <= 4'(SETTLE);
            n_acc      <= '0;
            d_acc      <= '0;
            have_last  <= 1'b0;
            rev        <= '0;
            rail_cnt   <= '0;
            settled    <= 1'b0;
            railed     <= 1'b0;
        end else if (run && !settled) begin
            if (settle_cnt != 0) begin
                settle_cnt <= settle_cnt - 4'd1;
            end else if (n_new < nmin) begin
                n_acc <= n_new;
                d_acc <= d_new;
            end else begin
                // end of a window
                n_acc <= '0;
                d_acc <= '0;
                if (d_new == 0) begin
                    // as many ones as zeros: at the threshold
                    if (step == 4'd1) begin
                        rev <= rev + 3'd1;
                        if (rev + 3'd1 >= 3'(NREV)) settled <= 1'b1;
                    end else begin
                        step <= step >> 1;
                    end
                end else begin
                    if (have_last && (up != last_up)) begin
                        if (step == 4'd1) begin
                            rev <= rev + 3'd1;
                            if (rev + 3'd1 >= 3'(NREV)) settled <= 1'b1;
                        end else begin
                            step <= step >> 1;
                        end
                    end
                    have_last <= 1'b1;
                    last_up   <= up;
                    if (up) begin
                        if (code == CMAX) begin
                            // the RAILN-th window in a row pushing past the end flags the rail
                            if (rail_cnt >= 3'(RAILN - 1)) railed <= 1'b1;
                            else rail_cnt <= rail_cnt + 3'd1;
                        end else begin
                            rail_cnt   <= '0;
                            railed     <= 1'b0;
                            settle_cnt <= 4'(SETTLE);
                            if ({1'b0, code} + {{(W-3){1'b0}}, step} > {1'b0, CMAX}) code <= CMAX;
                            else code <= code + W'(step);
                        end
                    end else begin
                        if (code == '0) begin
                            // the RAILN-th window in a row pushing past the end flags the rail
                            if (rail_cnt >= 3'(RAILN - 1)) railed <= 1'b1;
                            else rail_cnt <= rail_cnt + 3'd1;
                        end else begin
                            rail_cnt   <= '0;
                            railed     <= 1'b0;
                            settle_cnt <= 4'(SETTLE);
                            if (code < W'(step)) code <= '0;
                            else code <= code - W'(step);
                        end
                    end
                end
            end
        end
    end
endmodule
