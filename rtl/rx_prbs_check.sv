// rx_prbs_check: self-synchronising PRBS7 checker (x^7 + x^6 + 1: b[n] = b[n-7] xor b[n-6]) on the
// 64-bit words of the gearbox, data[0] the earliest bit.
//
// Every received bit is predicted from the seven received before it; a bit that differs is an error.
// No seed is needed: after seven correct bits the checker is in step with any phase of the sequence.
// One channel error shows as three errors (the bit itself and the two later bits predicted from it).
// Lock: LOCKN words in a row without an error; unlocked after UNLOCKN words in a row with more than
// BADN errors each. Counters run while locked and saturate; clr clears them.
// An all-zero word is never PRBS7 (its longest run of zeros is six), yet predicts itself without an
// error (the recurrence is linear: zeros give zeros): a dead input or a stuck slicer would lock. So an
// all-zero word never counts towards lock, counts as a bad word towards unlock, and its bits are not
// counted (not checked).
// Pipelined (the words come every second ckw cycle, two in a row only at a change of framing, the second
// a resync): the prediction, the differences and their counts by four bits are registered with the word;
// then the counts by sixteen; then their sum; then the lock, and the counters' low bits with their carry;
// the next cycle commits each counter whole (its upper bits plus the carry, taken as flips from flags of
// its upper bits registered with the low bits), so a counter is never seen half-updated. The counters
// saturate when their bits 31:6 are all ones (one word adds at most 64).
module rx_prbs_check #(
    parameter int LOCKN   = 4,
    parameter int UNLOCKN = 4,
    parameter int BADN    = 8
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        vld,       // a new word this cycle
    input  logic        resync,    // with vld: the word follows a change of framing (not contiguous
                                   // with the one before): it only fills the history, counters clear
    input  logic [63:0] data,
    input  logic        clr,
    output logic        lock,
    output logic [31:0] err_cnt,   // bit errors while locked
    output logic [31:0] bit_cnt    // bits checked while locked
);
    logic [6:0]  hist;             // the last seven bits of the previous word, hist[6] the latest
    logic [70:0] x;
    logic [63:0] pred, diff;
    logic [6:0]  nerr;
    logic [2:0]  good_run, bad_run;
    logic        zero_w;           // the word is all zeros: not PRBS7
    // stages 2 and 3: the word's figures, registered
    logic        v0, r0, zero0, v1, r1, zero1, v2, r2, zero2;
    logic [2:0]  c0 [16];
    logic [4:0]  c1 [4];
    logic [6:0]  nerr2;
    // the counters' pending update: low bits and carry, committed the next cycle
    logic        p_add, p_esat, p_bsat, p_ec, p_bc;
    logic [7:0]  p_elo;
    logic [9:0]  p_blo;
    logic [3:0]  p_esx;           // err_cnt[31:8]'s sixes all ones
    logic [3:0]  p_bsx;           // bit_cnt[31:16]'s (in 24 bits, the top ones zero)
    // a balanced count of ones
    function automatic logic [2:0] cnt4(input logic [3:0] b);
        return {2'd0, b[0]} + {2'd0, b[1]} + {2'd0, b[2]} + {2'd0, b[3]};
    endfunction

    // A counter's upper part takes the carry as flips: a bit flips when the carry comes in and every bit
    // below it in that part is one. "Every bit below" is taken as the bits below in its own six and the
    // sixes below all ones, those flags registered with the low bits' add (stage 3) from the counter as it
    // is then, which the commit finds unchanged (the commit follows its word's stage 3 by one cycle, and
    // the one cycle between them changes a counter only by a clear, which cancels the commit).
    function automatic logic [23:0] flips24(input logic [23:0] h, input logic [3:0] a, input logic c);
        logic [23:0] f;
        for (int i = 0; i < 24; i++) begin
            f[i] = c;
            for (int j = 6 * (i / 6); j < i; j++) f[i] = f[i] & h[j];   // the bits below in its six
            for (int k = 0; k < i / 6; k++) f[i] = f[i] & a[k];         // the sixes below all ones
        end
        return f;
    endfunction
    function automatic logic [3:0] sixes(input logic [23:0] h);   // each six bits all ones
        for (int k = 0; k < 4; k++) sixes[k] = &h[6 * k +: 6];
    endfunction
    assign x = {data, hist};
    always_comb begin
        for (int i = 0; i < 64; i++) pred[i] = x[i] ^ x[i + 1];   // b[n-7] ^ b[n-6]
        diff = pred ^ data;
        nerr = ({2'd0, c1[0]} + {2'd0, c1[1]}) + ({2'd0, c1[2]} + {2'd0, c1[3]});   // stage 2
        zero_w = (data == 64'd0);
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            hist     <= '0;
            v0       <= 1'b0;
            r0       <= 1'b0;
            zero0    <= 1'b0;
            for (int i = 0; i < 16; i++) c0[i] <= '0;
            v1       <= 1'b0;
            r1       <= 1'b0;
            zero1    <= 1'b0;
            for (int i = 0; i < 4; i++) c1[i] <= '0;
            v2       <= 1'b0;
            p_add    <= 1'b0;
            p_esat   <= 1'b0;
            p_bsat   <= 1'b0;
            p_ec     <= 1'b0;
            p_bc     <= 1'b0;
            p_elo    <= '0;
            p_blo    <= '0;
            p_esx    <= '0;
            p_bsx    <= '0;
            r2       <= 1'b0;
            zero2    <= 1'b0;
            nerr2    <= '0;
            lock     <= 1'b0;
            err_cnt  <= '0;
            bit_cnt  <= '0;
            good_run <= '0;
            bad_run  <= '0;
        end else begin
            // stage 1: the word's differences, counted by four bits
            v0 <= vld;
            r0 <= vld && resync;
            if (vld) begin
                hist  <= data[63:57];
                for (int i = 0; i < 16; i++) c0[i] <= cnt4(diff[4 * i +: 4]);
                zero0 <= zero_w;
            end
            // stage 1b: by sixteen bits
            v1 <= v0;
            r1 <= v0 && r0;
            if (v0) begin
                for (int i = 0; i < 4; i++)
                    c1[i] <= ({2'd0, c0[4 * i]} + {2'd0, c0[4 * i + 1]}) + ({2'd0, c0[4 * i + 2]} + {2'd0, c0[4 * i + 3]});
                zero1 <= zero0;
            end
            // stage 2: their sum
            v2 <= v1;
            r2 <= v1 && r1;
            if (v1) begin
                nerr2 <= nerr;
                zero2 <= zero1;
            end
            // the counters' commit (the update of the word before)
            p_add <= 1'b0;
            if (p_add) begin
                if (p_esat) err_cnt <= 32'hffff_ffff;
                else        err_cnt <= {err_cnt[31:8] ^ flips24(err_cnt[31:8], p_esx, p_ec), p_elo};
                if (p_bsat) bit_cnt <= 32'hffff_ffff;
                else        bit_cnt <= {bit_cnt[31:16] ^ 16'(flips24({8'd0, bit_cnt[31:16]}, p_bsx, p_bc)), p_blo, bit_cnt[5:0]};
            end
            // stage 3: lock and the counters' low bits
            if (v2 && r2) begin
                err_cnt <= '0;
                bit_cnt <= '0;
            end else if (v2) begin
                if (!lock) begin
                    if (nerr2 == 0 && !zero2) begin
                        if (good_run == 3'(LOCKN - 1)) begin
                            lock     <= 1'b1;
                            good_run <= '0;
                        end else begin
                            good_run <= good_run + 3'd1;
                        end
                    end else begin
                        good_run <= '0;
                    end
                end else begin
                    if (!zero2) begin
                        // add 64 bits and nerr2 errors; a counter with bits 31:6 all ones saturates
                        p_add  <= 1'b1;
                        p_bsat <= &bit_cnt[31:6];
                        p_esat <= &err_cnt[31:6];
                        {p_bc, p_blo} <= {1'b0, bit_cnt[15:6]} + 11'd1;
                        {p_ec, p_elo} <= {1'b0, err_cnt[7:0]} + {2'd0, nerr2};
                        p_esx  <= sixes(err_cnt[31:8]);
                        p_bsx  <= sixes({8'd0, bit_cnt[31:16]});
                    end
                    if (nerr2 > 7'(BADN) || zero2) begin
                        if (bad_run == 3'(UNLOCKN - 1)) begin
                            lock    <= 1'b0;
                            bad_run <= '0;
                        end else begin
                            bad_run <= bad_run + 3'd1;
                        end
                    end else begin
                        bad_run <= '0;
                    end
                end
            end
            if (clr || (v2 && r2)) begin
                err_cnt <= '0;
                bit_cnt <= '0;
                p_add   <= 1'b0;
            end
        end
    end
endmodule
