// tb_reset: the reset test of rx_digital in Icarus (iverilog -g2012). No model: rx_digital has no DPI.
// Every input (the clock too) starts as X. The clock starts; rst_n goes from X to 0 with every other
// input still X, and is released 16 cycles later. From then on the inputs are known: q and e random
// words, idle high then low (training), high again (offset rerun) and low, and random register
// writes now and then (restart, realign, overrides). From the moment reset is asserted to the end of
// the run every output bit is sampled after each edge of the clock; an output bit that is ever X or Z
// is counted once. Prints reset_unknown_outputs = N (output bits found unknown), the samples taken,
// and the number of output bits watched.
`timescale 1ns / 1ps
module tb_reset;
    localparam int NCYC = 12000;
    logic        ckw, rst_n, idle;
    logic [31:0] q;
    logic [3:0]  e;
    logic [4:0]  reg_addr;
    logic        reg_wr;
    logic [15:0] reg_wdata;
    wire  [15:0] reg_rdata;
    wire  [63:0] data;
    wire         data_vld, data_ck;
    wire  [2:0]  c1rs, c1cs, c2rs, c2cs;
    wire  [6:0]  os;
    wire  [5:0]  tap, lvl;
    wire  [6:0]  trime, trimo, trimx;
    wire         done, fail, quiet_req, aligned, prbs_lock;
    wire  [2:0]  phase;

    rx_digital dut (.*);

    // every output, one vector
    wire [141:0] outs = {reg_rdata, data, data_vld, data_ck, c1rs, c1cs, c2rs, c2cs, os, tap, trime, trimo,
                         trimx, lvl, done, fail, phase, quiet_req, aligned, prbs_lock};
    logic [141:0] bad;
    logic         watching;
    longint       samples;

    initial begin
        ckw = 1'bx; rst_n = 1'bx; idle = 1'bx; q = 'x; e = 'x;
        reg_addr = 'x; reg_wr = 1'bx; reg_wdata = 'x;
        bad = '0; watching = 1'b0; samples = 0;
        #2.0;
        ckw = 1'b0;
        forever #1.6 ckw = ~ckw;
    end

    task automatic sample();
        samples++;
        for (int i = 0; i < $bits(outs); i++)
            if (outs[i] !== 1'b0 && outs[i] !== 1'b1) bad[i] = 1'b1;
    endtask
    always @(posedge ckw) if (watching) #0.4 sample();
    always @(negedge ckw) if (watching) #0.4 sample();

    int unsigned seed = 32'd12345;
    initial begin
        #10.0;
        rst_n = 1'b0;          // every other input still X
        #0.1 watching = 1'b1;
        sample();
        repeat (16) @(posedge ckw);
        #0.5 rst_n = 1'b1;
        idle = 1'b1;
        reg_wr = 1'b0; reg_addr = 5'd0; reg_wdata = 16'd0;
        for (int c = 0; c < NCYC; c++) begin
            @(posedge ckw);
            #0.5;
            q = $urandom(seed);
            seed = seed + 1;
            e = 4'($urandom);
            if (c == 400)  idle = 1'b0;
            if (c == 6000) idle = 1'b1;
            if (c == 7500) idle = 1'b0;
            reg_wr = 1'b0;
            if ((c % 997) == 500) begin
                reg_wr    = 1'b1;
                reg_addr  = 5'($urandom);
                reg_wdata = 16'($urandom);
            end else begin
                reg_addr = 5'($urandom);   // reads of every address
            end
        end
        #1.0;
        $display("reset_unknown_outputs = %0d", $countones(bad));
        $display("reset_samples = %0d", samples);
        $display("reset_output_bits = %0d", $bits(outs));
        if ($countones(bad) != 0)
            for (int i = 0; i < $bits(outs); i++) if (bad[i]) $display("unknown output bit %0d", i);
        $finish;
    end
endmodule
