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

    assign x = {data, hist};
    always_comb begin
        for (int i = 0; i < 64; i++) pred[i] = x[i] ^ x[i + 1];   // b[n-7] ^ b[n-6]
        diff = pred ^ data;
        nerr = '0;
        for (int i = 0; i < 64; i++) nerr = nerr + {6'd0, diff[i]};
        zero_w = (data == 64'd0);
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            hist     <= '0;
            lock     <= 1'b0;
            err_cnt  <= '0;
            bit_cnt  <= '0;
            good_run <= '0;
            bad_run  <= '0;
        end else begin
            if (vld && resync) begin
                hist    <= data[63:57];
                err_cnt <= '0;
                bit_cnt <= '0;
            end else if (vld) begin
                hist <= data[63:57];
                if (!lock) begin
                    if (nerr == 0 && !zero_w) begin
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
                    if (!zero_w) begin
                        if (bit_cnt <= 32'hffff_ffff - 32'd64) bit_cnt <= bit_cnt + 32'd64;
                        else bit_cnt <= 32'hffff_ffff;
                        if (err_cnt <= 32'hffff_ffff - 32'd64) err_cnt <= err_cnt + {25'd0, nerr};
                        else err_cnt <= 32'hffff_ffff;
                    end
                    if (nerr > 7'(BADN) || zero_w) begin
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
            if (clr) begin
                err_cnt <= '0;
                bit_cnt <= '0;
            end
        end
    end
endmodule
