* cmos_demux4: CMOS 1:4 demultiplexer, 1.25 Gb/s in, four 312.5 Mb/s outputs on ck4
*
* Ports: d (1.25 Gb/s CMOS stream from cml2cmos), ck (1.25 GHz), ck2 (625 MHz, not used: the
*        block samples on ck and loads on ck4; the pin is kept for the port list and loads nothing),
*        ck4 (312.5 MHz word clock), q0..q3 (q0 the EARLIEST of four consecutive bits), vddl vss.
*
* Topology (sg13_lv transistors on vddl; eight C2MOS master-slave flip-flops)
*  - Each flip-flop is two clocked inverters: the master (enabled while its clock is low) and the
*    slave (enabled while it is high); the slave's output node is the flip-flop's output, equal
*    to the data taken at the clock's rising edge and held dynamically while the clock is low.
*    C2MOS tolerates the overlap of a clock and its locally inverted copy: during the overlap
*    each stage can only pull one way, so no data races through both.
*  - Sampling: ck drives two inverters in series (ckb, then cki, in phase with ck); cki and ckb
*    clock a four-stage shift register (s0 <- d, s1 <- s0, s2 <- s1, s3 <- s2): d is SAMPLED ON
*    THE RISING EDGE OF ck.
*  - Word load: ck4 likewise gives ck4i and ck4b, which clock four flip-flops taking q0 <- s3
*    (oldest), q1 <- s2, q2 <- s1, q3 <- s0 (newest); each output node drives two inverters in
*    series (static outputs for the 10 fF of logic input). ck4 (from cmos_div4, a rising-edge
*    divider of the same ck) arrives about 0.5 ns after the rising ck edge, inside the shift
*    register's stable interval.
*  - q0..q3 change together about 0.1 ns after the rising edge of ck4 and hold for a whole ck4
*    period; a user samples them with the next rising edge of ck4.
*  - No reset: the register is flushed by four ck periods of data.
*  - This form replaced eight sg13g2_dfrbpq_1 (264 transistors in all) by 88 transistors, which
*    made the nine instances of the lane about three times cheaper to simulate (docs/failures.md).
* Sizes: minimum length 0.13 um; nmos 0.42 um, pmos 0.84 um (stacked pairs, 2:1 for the hole
*   mobility); clock inverters and output inverters at 2x for the fan-out (clock: 8 gates;
*   output: 10 fF). Dynamic nodes hold for at most one ck4 period (3.2 ns), far below leakage
*   time constants of these nodes (a few fF, nA at 125 C).
* Junction areas: ad/as = w * 0.34 um, pd/ps = 2 * (w + 0.34 um), from the kit's minimum
*   source/drain extension.
* Wire loads (estimates): 3 fF on each clock net inside the block.
.subckt cmos_demux4 d ck ck2 ck4 q0 q1 q2 q3 vddl vss
* sampling clocks
xn_ckb ckb ck vss vss sg13_lv_nmos w=0.84u l=0.13u ng=1 ad=0.286p as=0.286p pd=2.36u ps=2.36u
xp_ckb ckb ck vddl vddl sg13_lv_pmos w=1.68u l=0.13u ng=1 ad=0.571p as=0.571p pd=4.04u ps=4.04u
xn_cki cki ckb vss vss sg13_lv_nmos w=0.84u l=0.13u ng=1 ad=0.286p as=0.286p pd=2.36u ps=2.36u
xp_cki cki ckb vddl vddl sg13_lv_pmos w=1.68u l=0.13u ng=1 ad=0.571p as=0.571p pd=4.04u ps=4.04u
* word clocks
xn_ck4b ck4b ck4 vss vss sg13_lv_nmos w=0.84u l=0.13u ng=1 ad=0.286p as=0.286p pd=2.36u ps=2.36u
xp_ck4b ck4b ck4 vddl vddl sg13_lv_pmos w=1.68u l=0.13u ng=1 ad=0.571p as=0.571p pd=4.04u ps=4.04u
xn_ck4i ck4i ck4b vss vss sg13_lv_nmos w=0.84u l=0.13u ng=1 ad=0.286p as=0.286p pd=2.36u ps=2.36u
xp_ck4i ck4i ck4b vddl vddl sg13_lv_pmos w=1.68u l=0.13u ng=1 ad=0.571p as=0.571p pd=4.04u ps=4.04u
* four-bit shift register on the rising edge of ck
* s0: d -> s0 (C2MOS master-slave, samples d at the rising edge of cki)
xp1_s0 m_s0p d vddl vddl sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=0.286p as=0.286p pd=2.36u ps=2.36u
xp2_s0 m_s0 cki m_s0p vddl sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=0.286p as=0.286p pd=2.36u ps=2.36u
xn2_s0 m_s0 ckb m_s0n vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.143p as=0.143p pd=1.52u ps=1.52u
xn1_s0 m_s0n d vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.143p as=0.143p pd=1.52u ps=1.52u
xp3_s0 s0p m_s0 vddl vddl sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=0.286p as=0.286p pd=2.36u ps=2.36u
xp4_s0 s0 ckb s0p vddl sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=0.286p as=0.286p pd=2.36u ps=2.36u
xn4_s0 s0 cki s0n vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.143p as=0.143p pd=1.52u ps=1.52u
xn3_s0 s0n m_s0 vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.143p as=0.143p pd=1.52u ps=1.52u
* s1: s0 -> s1 (C2MOS master-slave, samples s0 at the rising edge of cki)
xp1_s1 m_s1p s0 vddl vddl sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=0.286p as=0.286p pd=2.36u ps=2.36u
xp2_s1 m_s1 cki m_s1p vddl sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=0.286p as=0.286p pd=2.36u ps=2.36u
xn2_s1 m_s1 ckb m_s1n vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.143p as=0.143p pd=1.52u ps=1.52u
xn1_s1 m_s1n s0 vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.143p as=0.143p pd=1.52u ps=1.52u
xp3_s1 s1p m_s1 vddl vddl sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=0.286p as=0.286p pd=2.36u ps=2.36u
xp4_s1 s1 ckb s1p vddl sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=0.286p as=0.286p pd=2.36u ps=2.36u
xn4_s1 s1 cki s1n vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.143p as=0.143p pd=1.52u ps=1.52u
xn3_s1 s1n m_s1 vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.143p as=0.143p pd=1.52u ps=1.52u
* s2: s1 -> s2 (C2MOS master-slave, samples s1 at the rising edge of cki)
xp1_s2 m_s2p s1 vddl vddl sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=0.286p as=0.286p pd=2.36u ps=2.36u
xp2_s2 m_s2 cki m_s2p vddl sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=0.286p as=0.286p pd=2.36u ps=2.36u
xn2_s2 m_s2 ckb m_s2n vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.143p as=0.143p pd=1.52u ps=1.52u
xn1_s2 m_s2n s1 vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.143p as=0.143p pd=1.52u ps=1.52u
xp3_s2 s2p m_s2 vddl vddl sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=0.286p as=0.286p pd=2.36u ps=2.36u
xp4_s2 s2 ckb s2p vddl sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=0.286p as=0.286p pd=2.36u ps=2.36u
xn4_s2 s2 cki s2n vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.143p as=0.143p pd=1.52u ps=1.52u
xn3_s2 s2n m_s2 vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.143p as=0.143p pd=1.52u ps=1.52u
* s3: s2 -> s3 (C2MOS master-slave, samples s2 at the rising edge of cki)
xp1_s3 m_s3p s2 vddl vddl sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=0.286p as=0.286p pd=2.36u ps=2.36u
xp2_s3 m_s3 cki m_s3p vddl sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=0.286p as=0.286p pd=2.36u ps=2.36u
xn2_s3 m_s3 ckb m_s3n vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.143p as=0.143p pd=1.52u ps=1.52u
xn1_s3 m_s3n s2 vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.143p as=0.143p pd=1.52u ps=1.52u
xp3_s3 s3p m_s3 vddl vddl sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=0.286p as=0.286p pd=2.36u ps=2.36u
xp4_s3 s3 ckb s3p vddl sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=0.286p as=0.286p pd=2.36u ps=2.36u
xn4_s3 s3 cki s3n vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.143p as=0.143p pd=1.52u ps=1.52u
xn3_s3 s3n m_s3 vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.143p as=0.143p pd=1.52u ps=1.52u
* parallel load on the rising edge of ck4: q0 the earliest bit
* o0: s3 -> o0 (C2MOS master-slave, samples s3 at the rising edge of ck4i)
xp1_o0 m_o0p s3 vddl vddl sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=0.286p as=0.286p pd=2.36u ps=2.36u
xp2_o0 m_o0 ck4i m_o0p vddl sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=0.286p as=0.286p pd=2.36u ps=2.36u
xn2_o0 m_o0 ck4b m_o0n vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.143p as=0.143p pd=1.52u ps=1.52u
xn1_o0 m_o0n s3 vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.143p as=0.143p pd=1.52u ps=1.52u
xp3_o0 o0p m_o0 vddl vddl sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=0.286p as=0.286p pd=2.36u ps=2.36u
xp4_o0 o0 ck4b o0p vddl sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=0.286p as=0.286p pd=2.36u ps=2.36u
xn4_o0 o0 ck4i o0n vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.143p as=0.143p pd=1.52u ps=1.52u
xn3_o0 o0n m_o0 vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.143p as=0.143p pd=1.52u ps=1.52u
xn_o0a o0x o0 vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.143p as=0.143p pd=1.52u ps=1.52u
xp_o0a o0x o0 vddl vddl sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=0.286p as=0.286p pd=2.36u ps=2.36u
xn_o0b q0 o0x vss vss sg13_lv_nmos w=0.84u l=0.13u ng=1 ad=0.286p as=0.286p pd=2.36u ps=2.36u
xp_o0b q0 o0x vddl vddl sg13_lv_pmos w=1.68u l=0.13u ng=1 ad=0.571p as=0.571p pd=4.04u ps=4.04u
* o1: s2 -> o1 (C2MOS master-slave, samples s2 at the rising edge of ck4i)
xp1_o1 m_o1p s2 vddl vddl sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=0.286p as=0.286p pd=2.36u ps=2.36u
xp2_o1 m_o1 ck4i m_o1p vddl sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=0.286p as=0.286p pd=2.36u ps=2.36u
xn2_o1 m_o1 ck4b m_o1n vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.143p as=0.143p pd=1.52u ps=1.52u
xn1_o1 m_o1n s2 vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.143p as=0.143p pd=1.52u ps=1.52u
xp3_o1 o1p m_o1 vddl vddl sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=0.286p as=0.286p pd=2.36u ps=2.36u
xp4_o1 o1 ck4b o1p vddl sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=0.286p as=0.286p pd=2.36u ps=2.36u
xn4_o1 o1 ck4i o1n vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.143p as=0.143p pd=1.52u ps=1.52u
xn3_o1 o1n m_o1 vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.143p as=0.143p pd=1.52u ps=1.52u
xn_o1a o1x o1 vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.143p as=0.143p pd=1.52u ps=1.52u
xp_o1a o1x o1 vddl vddl sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=0.286p as=0.286p pd=2.36u ps=2.36u
xn_o1b q1 o1x vss vss sg13_lv_nmos w=0.84u l=0.13u ng=1 ad=0.286p as=0.286p pd=2.36u ps=2.36u
xp_o1b q1 o1x vddl vddl sg13_lv_pmos w=1.68u l=0.13u ng=1 ad=0.571p as=0.571p pd=4.04u ps=4.04u
* o2: s1 -> o2 (C2MOS master-slave, samples s1 at the rising edge of ck4i)
xp1_o2 m_o2p s1 vddl vddl sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=0.286p as=0.286p pd=2.36u ps=2.36u
xp2_o2 m_o2 ck4i m_o2p vddl sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=0.286p as=0.286p pd=2.36u ps=2.36u
xn2_o2 m_o2 ck4b m_o2n vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.143p as=0.143p pd=1.52u ps=1.52u
xn1_o2 m_o2n s1 vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.143p as=0.143p pd=1.52u ps=1.52u
xp3_o2 o2p m_o2 vddl vddl sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=0.286p as=0.286p pd=2.36u ps=2.36u
xp4_o2 o2 ck4b o2p vddl sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=0.286p as=0.286p pd=2.36u ps=2.36u
xn4_o2 o2 ck4i o2n vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.143p as=0.143p pd=1.52u ps=1.52u
xn3_o2 o2n m_o2 vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.143p as=0.143p pd=1.52u ps=1.52u
xn_o2a o2x o2 vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.143p as=0.143p pd=1.52u ps=1.52u
xp_o2a o2x o2 vddl vddl sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=0.286p as=0.286p pd=2.36u ps=2.36u
xn_o2b q2 o2x vss vss sg13_lv_nmos w=0.84u l=0.13u ng=1 ad=0.286p as=0.286p pd=2.36u ps=2.36u
xp_o2b q2 o2x vddl vddl sg13_lv_pmos w=1.68u l=0.13u ng=1 ad=0.571p as=0.571p pd=4.04u ps=4.04u
* o3: s0 -> o3 (C2MOS master-slave, samples s0 at the rising edge of ck4i)
xp1_o3 m_o3p s0 vddl vddl sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=0.286p as=0.286p pd=2.36u ps=2.36u
xp2_o3 m_o3 ck4i m_o3p vddl sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=0.286p as=0.286p pd=2.36u ps=2.36u
xn2_o3 m_o3 ck4b m_o3n vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.143p as=0.143p pd=1.52u ps=1.52u
xn1_o3 m_o3n s0 vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.143p as=0.143p pd=1.52u ps=1.52u
xp3_o3 o3p m_o3 vddl vddl sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=0.286p as=0.286p pd=2.36u ps=2.36u
xp4_o3 o3 ck4b o3p vddl sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=0.286p as=0.286p pd=2.36u ps=2.36u
xn4_o3 o3 ck4i o3n vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.143p as=0.143p pd=1.52u ps=1.52u
xn3_o3 o3n m_o3 vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.143p as=0.143p pd=1.52u ps=1.52u
xn_o3a o3x o3 vss vss sg13_lv_nmos w=0.42u l=0.13u ng=1 ad=0.143p as=0.143p pd=1.52u ps=1.52u
xp_o3a o3x o3 vddl vddl sg13_lv_pmos w=0.84u l=0.13u ng=1 ad=0.286p as=0.286p pd=2.36u ps=2.36u
xn_o3b q3 o3x vss vss sg13_lv_nmos w=0.84u l=0.13u ng=1 ad=0.286p as=0.286p pd=2.36u ps=2.36u
xp_o3b q3 o3x vddl vddl sg13_lv_pmos w=1.68u l=0.13u ng=1 ad=0.571p as=0.571p pd=4.04u ps=4.04u
* estimated wire loads
cw_cki cki vss 3f
cw_ckb ckb vss 3f
cw_ck4i ck4i vss 3f
cw_ck4b ck4b vss 3f
.ends cmos_demux4
