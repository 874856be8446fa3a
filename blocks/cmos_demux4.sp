* cmos_demux4: CMOS 1:4 demultiplexer, 1.25 Gb/s in, four 312.5 Mb/s outputs on ck4
*
* Ports: d (1.25 Gb/s CMOS stream from cml2cmos), ck (1.25 GHz), ck2 (625 MHz, not used: the
*        block samples on ck and loads on ck4; the pin is kept for the port list and loads nothing),
*        ck4 (312.5 MHz word clock), q0..q3 (q0 the EARLIEST of four consecutive bits), vddl vss.
*
* Topology (kit standard cells only, all on vddl)
*  - Sampling: ck enters one sg13g2_buf_1 (the only load on the ck net); its output cki clocks a
*    four-stage shift register of sg13g2_dfrbpq_1 (s0 <- d, s1 <- s0, s2 <- s1, s3 <- s2).
*    d is SAMPLED ON THE RISING EDGE OF ck. With cml2cmos converting both clock and data, the
*    CML data must be launched so that its bit centre is at the rising edge of the CML clock
*    (data changing at the clock's falling edge); the bench gives the required setup/hold window
*    around the rising edge of ck at each corner.
*  - Word load: ck4 enters one sg13g2_buf_1 (the only load on the ck4 net); its output ck4i clocks
*    four sg13g2_dfrbpq_1 that take q0 <- s3 (oldest), q1 <- s2, q2 <- s1, q3 <- s0 (newest).
*    The shift register changes a clock-to-Q (about 0.25 ns) after each rising ck edge and holds
*    until 0.8 ns later; ck4 (from cmos_div4, a rising-edge divider of the same ck) reaches ck4i
*    about 0.5 ns after the same rising ck edge (tt), inside that stable interval.
*  - q0..q3 all change a buffer delay plus a clock-to-Q after the rising edge of ck4 and hold for
*    a whole ck4 period; a user samples them with the next rising edge of ck4.
*  - No reset (RESET_B tied to vddl): the register is flushed by four ck periods of data.
* Sizes: the smallest kit cells (x1); the outputs (an x1 flop's Q inverter) drive the 10 fF of
*   logic input each. Current (tt): about 0.15 mA from vddl (see the notes).
.subckt cmos_demux4 d ck ck2 ck4 q0 q1 q2 q3 vddl vss
* sampling clock, in phase with ck
xick cki ck vddl vss sg13g2_buf_1
* four-bit shift register on the rising edge of ck
xs0 s0 cki d vddl vddl vss sg13g2_dfrbpq_1
xs1 s1 cki s0 vddl vddl vss sg13g2_dfrbpq_1
xs2 s2 cki s1 vddl vddl vss sg13g2_dfrbpq_1
xs3 s3 cki s2 vddl vddl vss sg13g2_dfrbpq_1
* word clock buffer
xick4 ck4i ck4 vddl vss sg13g2_buf_1
* parallel load on the rising edge of ck4: q0 the earliest bit
xq0 q0 ck4i s3 vddl vddl vss sg13g2_dfrbpq_1
xq1 q1 ck4i s2 vddl vddl vss sg13g2_dfrbpq_1
xq2 q2 ck4i s1 vddl vddl vss sg13g2_dfrbpq_1
xq3 q3 ck4i s0 vddl vddl vss sg13g2_dfrbpq_1
.ends cmos_demux4
