// rx_gearbox: the final 1:2 of the deserialiser, q[31:0] at ckw (312.5 MHz) to data[63:0] at
// 156.25 MHz, with word alignment. One clock (ckw): data changes every second ckw cycle (data_vld high
// for the cycle after the change) and data_ck, a register at 156.25 MHz, rises one ckw cycle after each
// change and falls with the next one, so its rising edge sits in the middle of the word's 6.4 ns.
//
// The last three q words form a 96-bit window w (w[31:0] the oldest word, q0 the earliest bit of each
// word). A word is data = w[off +: 64] on every second cycle: 64 consecutive bits in time order,
// data[0] the earliest. Any framing of the serial stream is one (off, phase) pair, 64 in all.
// Alignment (armed by `align`): the PRBS7 period holds one run of seven ones; the bit after it is the
// period's first bit b[0] (the lane bench's convention, seed 0x7f: b[-7..-1] = 1). The first time the
// pattern 1111111 0 is found, off and the phase are set so that the next word starts at that b[0];
// later words follow contiguously, and `aligned` is set. Any divider phase (any bit offset of the
// q words in the stream) is one of the 64 framings, so it is found within one PRBS period.
// Re-check: while aligned, the gearbox keeps the period index of each word's first bit (64 a word,
// modulo 127) and checks, in every word that holds the period's first bit, that it sits where the
// framing puts it (seven ones, then the zero b[0]). MISSN such checks in a row that fail (a slip of the
// framing by a bit or more: the divider's phase changed, a word lost) re-arm the alignment: `aligned`
// falls, and the next 1111111 0 frames the words again. One bit error near the marker fails one
// check only. `hold` (the register's align_hold, for a link that carries other data than PRBS7) keeps
// the framing as it is: no re-check.
module rx_gearbox #(
    parameter int MISSN = 4
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [31:0] q,
    input  logic        align,      // pulse: find the framing again
    input  logic        hold,       // no re-check of the framing
    output logic [63:0] data,
    output logic        data_vld,   // one ckw cycle with each new word
    output logic        data_ck,
    output logic        aligned,
    output logic        first       // with data_vld: the first word of a new framing
);
    logic [95:0] w, w_next;
    logic [4:0]  off;
    logic        tog, armed, new_frame;
    logic        found;
    logic [4:0]  pos;               // marker position p - 32 (p = index of b[0] in w, 32..63)
    // re-check
    logic [6:0]  pidx;              // period index (0..126) of the next word's first bit
    logic [6:0]  mp_d;              // where b[0] falls in the word in `data` (in it when below 64)
    logic [6:0]  prev7;             // data[63:57] of the word before
    logic [1:0]  miss;              // failed checks in a row
    logic [70:0] xm;
    logic        m_in, m_ok;
    logic        c_v, c_ok;         // the check of the word before, registered (a cycle later)
    logic        m_bad;
    assign xm    = {data, prev7};
    assign m_in  = (mp_d < 7'd64);
    assign m_ok  = (xm[{1'b0, mp_d[5:0]} +: 8] == 8'h7f);   // xm[mp .. mp+6] the ones before b[0], xm[mp+7] = b[0] = 0
    assign m_bad = c_v && !c_ok && aligned && !hold;

    assign w_next = {q, w[95:32]};

    // the marker at each of the 32 places, and the lowest place that holds one (a two-level priority
    // encoder: groups of four, then the lowest group)
    logic [31:0] mk;
    logic [7:0]  g_f;
    logic [1:0]  g_p [8];
    always_comb begin
        for (int i = 0; i < 32; i++)
            mk[i] = (w[25 + i +: 7] == 7'h7f) && !w[32 + i];   // b[0] at w[32+i]: w[25+i .. 31+i] ones
        for (int g = 0; g < 8; g++) begin
            g_f[g] = |mk[4 * g +: 4];
            g_p[g] = mk[4 * g] ? 2'd0 : (mk[4 * g + 1] ? 2'd1 : (mk[4 * g + 2] ? 2'd2 : 2'd3));
        end
        found = |g_f;
        pos   = g_f[0] ? {3'd0, g_p[0]} : g_f[1] ? {3'd1, g_p[1]} : g_f[2] ? {3'd2, g_p[2]} :
                g_f[3] ? {3'd3, g_p[3]} : g_f[4] ? {3'd4, g_p[4]} : g_f[5] ? {3'd5, g_p[5]} :
                g_f[6] ? {3'd6, g_p[6]} : {3'd7, g_p[7]};
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            w        <= '0;
            off      <= '0;
            tog      <= 1'b0;
            armed    <= 1'b0;
            aligned  <= 1'b0;
            new_frame <= 1'b0;
            first    <= 1'b0;
            data     <= '0;
            data_vld <= 1'b0;
            data_ck  <= 1'b0;
            pidx     <= '0;
            mp_d     <= '0;
            c_v      <= 1'b0;
            c_ok     <= 1'b0;
            prev7    <= '0;
            miss     <= '0;
        end else begin
            w <= w_next;
            data_vld <= 1'b0;
            first    <= 1'b0;
            data_ck  <= ~tog;
            if (tog) begin
                data      <= w[{2'b0, off} +: 64];
                data_vld  <= 1'b1;
                first     <= new_frame;
                new_frame <= 1'b0;
                mp_d      <= (pidx == 7'd0) ? 7'd0 : 7'd127 - pidx;
                pidx      <= (pidx >= 7'd63) ? pidx - 7'd63 : pidx + 7'd64;   // + 64 modulo 127
            end
            tog <= ~tog;
            if (data_vld) prev7 <= data[63:57];
            c_v  <= data_vld && aligned && !first && !hold && m_in;
            c_ok <= m_ok;
            if (m_bad) miss <= miss + 2'd1;
            else if (c_v) miss <= '0;
            if (align || (m_bad && miss == 2'(MISSN - 1))) begin
                armed   <= 1'b1;
                aligned <= 1'b0;
                miss    <= '0;
            end else if (armed && found) begin
                // next cycle that b[0] sits at w[pos]; the word emitted then starts there
                off     <= pos;
                tog     <= 1'b1;
                pidx    <= '0;
                new_frame <= 1'b1;
                armed   <= 1'b0;
                aligned <= 1'b1;
            end
        end
    end
endmodule
