// tb_top: rx_digital closed around the C++ model through its DPI entry points (Verilator top).
// At every rising edge of ckw the model takes the codes that rx_digital drives (they take effect from
// the next word), is told whether the transmitter is idle (the idle input, or quiet_req while the
// offset loop runs), and gives one word q[31:0], e[3:0], which rx_digital registers at the next edge.
// The bench's faults on the way to rx_digital (q_word and e_word stay the model's own words): q_flip
// (bits of this word inverted: bit errors), q_zero (q all zeros: a dead input or stuck slicers),
// e_zero (e all zeros: a stuck error slicer), slip (the stream one bit later from now on: a slip of
// the deserialiser's framing, one bit repeated).
module tb_top (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        idle_in,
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
    output logic        prbs_lock,
    input  logic [31:0] q_flip,
    input  logic        q_zero,
    input  logic        e_zero,
    input  logic        slip,
    output logic [31:0] q_word,
    output logic [3:0]  e_word
);
    import "DPI-C" function void rx_model_set_codes(input int c1rs, input int c1cs, input int c2rs, input int c2cs,
                                                    input int os, input int tap, input int trime, input int trimo,
                                                    input int trimx, input int lvl);
    import "DPI-C" function void rx_model_set_idle(input int idle);
    import "DPI-C" function void rx_model_word(output int unsigned q, output int unsigned e);

    logic [31:0] q, q_m, qf;
    logic        qf_last;   // the last bit of the word before (slip)
    logic [3:0]  e, e_m;
    int unsigned qn;
    /* verilator lint_off UNUSEDSIGNAL */
    int unsigned en;        // e[3:0] in its low bits
    /* verilator lint_on UNUSEDSIGNAL */

    always @(posedge clk) begin
        rx_model_set_codes(int'(c1rs), int'(c1cs), int'(c2rs), int'(c2cs), int'(os), int'(tap),
                           int'(trime), int'(trimo), int'(trimx), int'(lvl));
        rx_model_set_idle((idle_in || quiet_req) ? 1 : 0);
        rx_model_word(qn, en);
        q_m <= qn;
        e_m <= en[3:0];
        /* verilator lint_off BLKSEQ */
        qf = q_zero ? 32'd0 : (qn ^ q_flip);
        /* verilator lint_on BLKSEQ */
        q  <= slip ? {qf[30:0], qf_last} : qf;
        qf_last <= qf[31];
        e  <= e_zero ? 4'd0 : en[3:0];
    end
    assign q_word = q_m;
    assign e_word = e_m;

    rx_digital dut (
        .ckw(clk), .rst_n, .idle(idle_in), .q, .e, .reg_addr, .reg_wr, .reg_wdata, .reg_rdata,
        .data, .data_vld, .data_ck, .c1rs, .c1cs, .c2rs, .c2cs, .os, .tap, .trime, .trimo, .trimx, .lvl,
        .done, .fail, .phase, .quiet_req, .aligned, .prbs_lock);
endmodule
