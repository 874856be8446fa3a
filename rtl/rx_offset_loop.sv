// rx_offset_loop: offset calibration of the slice with the transmitter idle (0 V differential).
//
// With no signal at the pads each slicer sees only its offset and noise, so the fraction of ones it
// decides says on which side of its threshold the offset lies. Four up/down counters:
//   os    (7 bits, os_dac at the buffer): first; it finds the code that balances the even slicer
//         (from the even bits, 16 a word), then the code that balances the odd slicer (odd bits), and
//         settles at the midpoint of the two, so that the even and odd trims share the difference
//         (counting both paths' ones together would not do: with unequal slicer offsets the sum is
//         balanced over the whole span between them);
//   trime (7 bits, even slicer)  from the even bits of q (q[0], q[2], ..., 16 a word),
//   trimo (7 bits, odd slicer)   from the odd bits of q (16 a word),
//   trimx (7 bits, error slicer) from e[3:0] (4 a word), the level DAC held at its zero code,
// the three trims together, after os. Offset-binary codes, mid code = zero offset. For every DAC a
// higher code moves the slicer towards deciding 0 (os_dac sinks more from the buffer's p output;
// a trim raises its slicer's threshold), so "more ones than zeros" steps the code up.
// The caller holds the DFE tap at zero while this runs (the other path's decisions are noise).
// The os direction is the circuit's (os_dac's higher code sinks more from the buffer's p output); if
// the os counter rails on its first (even) run, the direction is taken as reversed once and os
// restarts from mid code (a second rail stands: the offset is beyond the DAC's range).
// Limit: each data slicer's own total offset (buffer plus slicer) must lie within os_dac's range, and
// half the difference between the even and odd slicers' offsets within the trims' range.
//
// Each counter steps at the end of a window of samples taken after its last step has settled, and
// shifts gear: its step starts at STEP0 and halves at each change of direction down to 1; at step 1
// it counts changes of direction (or windows with as many ones as zeros) and is settled after NREV
// of them. A counter at the end of its range that is asked to go further for RAILN windows is
// flagged railed and never settles, so the sequencer's time-out ends the phase with a fail.
module rx_offset_loop #(
    parameter int SETTLE = 4          // words skipped after a step (code to DAC to model word to q)
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,        // pulse: run os (unless held) then the trims (unless held)
    input  logic        rerun,        // with start: a rerun in idle, counters start in fine gear
    input  logic        hold_os,      // os from the register (override): not run, its counter kept
    input  logic        hold_trim,    // trims from the register (override): not run (also when set
                                      // while they run: the run goes on without them)
    // ones minus zeros of this word's even bits, odd bits (and their negatives) and e[3:0] (rx_wordstat:
    // counted a cycle ahead, registered with the word)
    input  logic signed [5:0] d_even,
    input  logic signed [5:0] d_odd,
    input  logic signed [5:0] d_os,     // the os counter's: even or odd bits (os_odd)
    input  logic signed [3:0] d_err,
    output logic [6:0]  os,
    output logic [6:0]  trime,
    output logic [6:0]  trimo,
    output logic [6:0]  trimx,
    output logic        busy,
    output logic        done,         // level: the last run finished with every counter settled
    output logic [3:0]  railed,       // {trimx, trimo, trime, os}
    output logic        os_odd        // to rx_wordstat: os runs on the odd bits
);
    localparam logic [2:0] P_IDLE = 3'd0, P_OSE = 3'd1, P_OSO = 3'd2, P_OSM = 3'd3, P_TRIM = 3'd4;
    logic [2:0] ph;
    logic       fine_r;
    logic       st_os, st_tr;
    logic       cv_os, cv_te, cv_to, cv_tx;
    logic       rl_os, rl_te, rl_to, rl_tx;
    logic       os_pol;             // os's direction reversed (its counter's decisions taken the other way)
    logic       os_flipped, os_flip_go;
    logic [6:0] os_e;               // the code that balances the even slicer
    logic [6:0] os_mid;
    logic       os_load;
    // ph decoded into registers of their own, assigned with ph (the loops' selects and enables without
    // a decode of ph and its fan-out): {odd: P_OSO, os runs: P_OSE or P_OSO, trims run: P_TRIM}
    logic [2:0] ph_dec;
    function automatic logic [2:0] dec(input logic [2:0] p);
        return {p == P_OSO, p == P_OSE || p == P_OSO, p == P_TRIM};
    endfunction
    assign os_odd = ph_dec[2];
    assign os_mid  = 7'(({1'b0, os_e} + {1'b0, os} + 8'd1) >> 1);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            ph     <= P_IDLE;
            ph_dec <= '0;
            fine_r <= 1'b0;
            os_pol <= 1'b0;
            os_flipped <= 1'b0;
            os_flip_go <= 1'b0;
            os_e   <= 7'd64;
            os_load <= 1'b0;
            done   <= 1'b0;
            st_os  <= 1'b0;
            st_tr  <= 1'b0;
        end else begin
            st_os <= 1'b0;
            st_tr <= 1'b0;
            os_load <= 1'b0;
            os_flip_go <= 1'b0;   // with st_os after a flip: restart os from mid code
            if (start) begin
                // a start in any phase begins a new run (a start while running restarts it)
                done   <= 1'b0;
                fine_r <= rerun;
                if (!rerun) begin
                    os_pol     <= 1'b0;
                    os_flipped <= 1'b0;
                end
                if (!hold_os) begin
                    ph    <= P_OSE; ph_dec <= dec(P_OSE);
                    st_os <= 1'b1;
                end else if (!hold_trim) begin
                    ph    <= P_TRIM; ph_dec <= dec(P_TRIM);
                    st_tr <= 1'b1;
                end else begin
                    ph   <= P_IDLE; ph_dec <= dec(P_IDLE);
                    done <= 1'b1;
                end
            end else case (ph)
                P_IDLE: ;
                P_OSE, P_OSO: if (hold_os) begin
                    // os taken over by the register while it runs: on to the trims
                    if (!hold_trim) begin
                        ph    <= P_TRIM; ph_dec <= dec(P_TRIM);
                        st_tr <= 1'b1;
                    end else begin
                        ph   <= P_IDLE; ph_dec <= dec(P_IDLE);
                        done <= 1'b1;
                    end
                end else if (ph == P_OSE) begin
                    if (rl_os && !os_flipped && !st_os) begin
                        os_pol     <= ~os_pol;
                        os_flipped <= 1'b1;
                        os_flip_go <= 1'b1;
                        st_os      <= 1'b1;
                    end else if (cv_os && !st_os) begin
                        os_e  <= os;
                        ph    <= P_OSO; ph_dec <= dec(P_OSO);
                        st_os <= 1'b1;
                    end
                end else if (cv_os && !st_os) begin   // P_OSO
                    ph      <= P_OSM; ph_dec <= dec(P_OSM);
                    os_load <= 1'b1;
                end
                P_OSM: begin
                    if (!hold_trim) begin
                        ph    <= P_TRIM; ph_dec <= dec(P_TRIM);
                        st_tr <= 1'b1;
                    end else begin
                        ph   <= P_IDLE; ph_dec <= dec(P_IDLE);
                        done <= 1'b1;
                    end
                end
                P_TRIM: if (hold_trim || (cv_te && cv_to && cv_tx && !st_tr)) begin
                    ph   <= P_IDLE; ph_dec <= dec(P_IDLE);
                    done <= 1'b1;
                end
                default: begin ph <= P_IDLE; ph_dec <= dec(P_IDLE); end
            endcase
        end
    end
    assign busy = (ph != P_IDLE) || start;

    rx_updn #(.W(7), .STEP0(8), .NMIN_C(32), .NMIN_F(128), .SETTLE(SETTLE)) u_os (
        .clk, .rst_n, .start(st_os), .fine(fine_r), .to_mid(os_flip_go), .neg(os_pol), .run(ph_dec[1]),
        .dw(6'(d_os)), .cnt(7'd16), .load(os_load), .load_code(os_mid),
        .mid(7'd64),
        .code(os), .settled(cv_os), .railed(rl_os));
    rx_updn #(.W(7), .STEP0(8), .NMIN_C(32), .NMIN_F(128), .SETTLE(SETTLE)) u_te (
        .clk, .rst_n, .start(st_tr), .fine(fine_r), .to_mid(1'b0), .neg(1'b0), .run(ph_dec[0]), .load(1'b0), .load_code('0),
        .dw(6'(d_even)), .cnt(7'd16),
        .mid(7'd64),
        .code(trime), .settled(cv_te), .railed(rl_te));
    rx_updn #(.W(7), .STEP0(8), .NMIN_C(32), .NMIN_F(128), .SETTLE(SETTLE)) u_to (
        .clk, .rst_n, .start(st_tr), .fine(fine_r), .to_mid(1'b0), .neg(1'b0), .run(ph_dec[0]), .load(1'b0), .load_code('0),
        .dw(6'(d_odd)), .cnt(7'd16),
        .mid(7'd64),
        .code(trimo), .settled(cv_to), .railed(rl_to));
    rx_updn #(.W(7), .STEP0(8), .NMIN_C(16), .NMIN_F(64), .SETTLE(SETTLE)) u_tx (
        .clk, .rst_n, .start(st_tr), .fine(fine_r), .to_mid(1'b0), .neg(1'b0), .run(ph_dec[0]), .load(1'b0), .load_code('0),
        .dw(6'(d_err)), .cnt(7'd4),
        .mid(7'd64),
        .code(trimx), .settled(cv_tx), .railed(rl_tx));

    assign railed = {rl_tx, rl_to, rl_te, rl_os};
endmodule
