* cmos_demux4: CMOS 1:4 demultiplexer, 1.25 Gb/s in, four 312.5 Mb/s outputs on ck4, with reset
*
* Ports: d (1.25 Gb/s CMOS stream from cml2cmos), ck (1.25 GHz), ck2 (625 MHz, not used: the
*        block samples on ck and loads on ck4; the pin is kept for the port list and loads nothing),
*        ck4 (312.5 MHz word clock), rst_n (CMOS, active low: the deserialiser's reset),
*        q0..q3 (q0 the EARLIEST of four consecutive bits), vddl vss.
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
*  - Reset: rst_n, inverted by one inverter (mn_r/mp_r) into rst, gates eight NMOS (mz_*) that
*    pull the slave nodes s0..s3 and o0..o3 to 0 while rst_n is low. During the reset the clocks
*    stand still (the CML dividers are held at their reset state, so ck = 0; cmos_div4 holds
*    ck4 = 0): the masters are enabled and driven, and the slaves are the nodes that would float
*    at a DC operating point with nothing but junction leakage to define them. With them pulled
*    to 0 every node of the block has one DC solution. After rst_n rises the reset devices are
*    off (gate 0) and only add their drain capacitance to those nodes; the register is flushed
*    by four ck periods of data.
*  - This form replaced eight sg13g2_dfrbpq_1 (264 transistors in all) by 98 transistors, which
*    made the nine instances of the lane about three times cheaper to simulate (docs/failures.md).
* Sizes (.param lines below): minimum length lm = 0.13 um; nmos wn = 0.42 um, pmos wp = 2*wn
*   (stacked pairs, 2:1 for the hole mobility); clock inverters and output inverters at 2x for
*   the fan-out (clock: 8 gates; output: 10 fF). The reset NMOS are minimum (wn): each only
*   holds a node that nothing else drives. Dynamic nodes hold for at most one ck4 period (3.2 ns),
*   far below leakage time constants of these nodes (a few fF, nA at 125 C).
* Junction areas: ad/as = w * ls, pd/ps = 2 * (w + ls), ls = 0.34 um, the kit's minimum
*   source/drain extension.
* Current: vddl only, about 0.3 mA at 1.25 GHz (bench).
* Wire loads (estimates): 3 fF on each clock net inside the block.
.subckt cmos_demux4 d ck ck2 ck4 rst_n q0 q1 q2 q3 vddl vss
* minimum length, NMOS width, PMOS width = 2 x NMOS (hole mobility), source/drain extension
.param lm = 0.13u
.param wn = 0.42u
.param wp = {2*wn}
.param ls = 0.34u
* reset: rst = not rst_n; eight pull-downs on the slave nodes
xn_rst rst rst_n vss vss sg13_lv_nmos w={wn} l={lm} ng=1 ad={wn*ls} as={wn*ls} pd={2*(wn+ls)} ps={2*(wn+ls)}
xp_rst rst rst_n vddl vddl sg13_lv_pmos w={wp} l={lm} ng=1 ad={wp*ls} as={wp*ls} pd={2*(wp+ls)} ps={2*(wp+ls)}
xz_s0 s0 rst vss vss sg13_lv_nmos w={wn} l={lm} ng=1 ad={wn*ls} as={wn*ls} pd={2*(wn+ls)} ps={2*(wn+ls)}
xz_s1 s1 rst vss vss sg13_lv_nmos w={wn} l={lm} ng=1 ad={wn*ls} as={wn*ls} pd={2*(wn+ls)} ps={2*(wn+ls)}
xz_s2 s2 rst vss vss sg13_lv_nmos w={wn} l={lm} ng=1 ad={wn*ls} as={wn*ls} pd={2*(wn+ls)} ps={2*(wn+ls)}
xz_s3 s3 rst vss vss sg13_lv_nmos w={wn} l={lm} ng=1 ad={wn*ls} as={wn*ls} pd={2*(wn+ls)} ps={2*(wn+ls)}
xz_o0 o0 rst vss vss sg13_lv_nmos w={wn} l={lm} ng=1 ad={wn*ls} as={wn*ls} pd={2*(wn+ls)} ps={2*(wn+ls)}
xz_o1 o1 rst vss vss sg13_lv_nmos w={wn} l={lm} ng=1 ad={wn*ls} as={wn*ls} pd={2*(wn+ls)} ps={2*(wn+ls)}
xz_o2 o2 rst vss vss sg13_lv_nmos w={wn} l={lm} ng=1 ad={wn*ls} as={wn*ls} pd={2*(wn+ls)} ps={2*(wn+ls)}
xz_o3 o3 rst vss vss sg13_lv_nmos w={wn} l={lm} ng=1 ad={wn*ls} as={wn*ls} pd={2*(wn+ls)} ps={2*(wn+ls)}
* sampling clocks
xn_ckb ckb ck vss vss sg13_lv_nmos w={2*wn} l={lm} ng=1 ad={2*wn*ls} as={2*wn*ls} pd={2*(2*wn+ls)} ps={2*(2*wn+ls)}
xp_ckb ckb ck vddl vddl sg13_lv_pmos w={2*wp} l={lm} ng=1 ad={2*wp*ls} as={2*wp*ls} pd={2*(2*wp+ls)} ps={2*(2*wp+ls)}
xn_cki cki ckb vss vss sg13_lv_nmos w={2*wn} l={lm} ng=1 ad={2*wn*ls} as={2*wn*ls} pd={2*(2*wn+ls)} ps={2*(2*wn+ls)}
xp_cki cki ckb vddl vddl sg13_lv_pmos w={2*wp} l={lm} ng=1 ad={2*wp*ls} as={2*wp*ls} pd={2*(2*wp+ls)} ps={2*(2*wp+ls)}
* word clocks
xn_ck4b ck4b ck4 vss vss sg13_lv_nmos w={2*wn} l={lm} ng=1 ad={2*wn*ls} as={2*wn*ls} pd={2*(2*wn+ls)} ps={2*(2*wn+ls)}
xp_ck4b ck4b ck4 vddl vddl sg13_lv_pmos w={2*wp} l={lm} ng=1 ad={2*wp*ls} as={2*wp*ls} pd={2*(2*wp+ls)} ps={2*(2*wp+ls)}
xn_ck4i ck4i ck4b vss vss sg13_lv_nmos w={2*wn} l={lm} ng=1 ad={2*wn*ls} as={2*wn*ls} pd={2*(2*wn+ls)} ps={2*(2*wn+ls)}
xp_ck4i ck4i ck4b vddl vddl sg13_lv_pmos w={2*wp} l={lm} ng=1 ad={2*wp*ls} as={2*wp*ls} pd={2*(2*wp+ls)} ps={2*(2*wp+ls)}
* four-bit shift register on the rising edge of ck
* s0: d -> s0 (C2MOS master-slave, samples d at the rising edge of cki)
xp1_s0 m_s0p d vddl vddl sg13_lv_pmos w={wp} l={lm} ng=1 ad={wp*ls} as={wp*ls} pd={2*(wp+ls)} ps={2*(wp+ls)}
xp2_s0 m_s0 cki m_s0p vddl sg13_lv_pmos w={wp} l={lm} ng=1 ad={wp*ls} as={wp*ls} pd={2*(wp+ls)} ps={2*(wp+ls)}
xn2_s0 m_s0 ckb m_s0n vss sg13_lv_nmos w={wn} l={lm} ng=1 ad={wn*ls} as={wn*ls} pd={2*(wn+ls)} ps={2*(wn+ls)}
xn1_s0 m_s0n d vss vss sg13_lv_nmos w={wn} l={lm} ng=1 ad={wn*ls} as={wn*ls} pd={2*(wn+ls)} ps={2*(wn+ls)}
xp3_s0 s0p m_s0 vddl vddl sg13_lv_pmos w={wp} l={lm} ng=1 ad={wp*ls} as={wp*ls} pd={2*(wp+ls)} ps={2*(wp+ls)}
xp4_s0 s0 ckb s0p vddl sg13_lv_pmos w={wp} l={lm} ng=1 ad={wp*ls} as={wp*ls} pd={2*(wp+ls)} ps={2*(wp+ls)}
xn4_s0 s0 cki s0n vss sg13_lv_nmos w={wn} l={lm} ng=1 ad={wn*ls} as={wn*ls} pd={2*(wn+ls)} ps={2*(wn+ls)}
xn3_s0 s0n m_s0 vss vss sg13_lv_nmos w={wn} l={lm} ng=1 ad={wn*ls} as={wn*ls} pd={2*(wn+ls)} ps={2*(wn+ls)}
* s1: s0 -> s1 (C2MOS master-slave, samples s0 at the rising edge of cki)
xp1_s1 m_s1p s0 vddl vddl sg13_lv_pmos w={wp} l={lm} ng=1 ad={wp*ls} as={wp*ls} pd={2*(wp+ls)} ps={2*(wp+ls)}
xp2_s1 m_s1 cki m_s1p vddl sg13_lv_pmos w={wp} l={lm} ng=1 ad={wp*ls} as={wp*ls} pd={2*(wp+ls)} ps={2*(wp+ls)}
xn2_s1 m_s1 ckb m_s1n vss sg13_lv_nmos w={wn} l={lm} ng=1 ad={wn*ls} as={wn*ls} pd={2*(wn+ls)} ps={2*(wn+ls)}
xn1_s1 m_s1n s0 vss vss sg13_lv_nmos w={wn} l={lm} ng=1 ad={wn*ls} as={wn*ls} pd={2*(wn+ls)} ps={2*(wn+ls)}
xp3_s1 s1p m_s1 vddl vddl sg13_lv_pmos w={wp} l={lm} ng=1 ad={wp*ls} as={wp*ls} pd={2*(wp+ls)} ps={2*(wp+ls)}
xp4_s1 s1 ckb s1p vddl sg13_lv_pmos w={wp} l={lm} ng=1 ad={wp*ls} as={wp*ls} pd={2*(wp+ls)} ps={2*(wp+ls)}
xn4_s1 s1 cki s1n vss sg13_lv_nmos w={wn} l={lm} ng=1 ad={wn*ls} as={wn*ls} pd={2*(wn+ls)} ps={2*(wn+ls)}
xn3_s1 s1n m_s1 vss vss sg13_lv_nmos w={wn} l={lm} ng=1 ad={wn*ls} as={wn*ls} pd={2*(wn+ls)} ps={2*(wn+ls)}
* s2: s1 -> s2 (C2MOS master-slave, samples s1 at the rising edge of cki)
xp1_s2 m_s2p s1 vddl vddl sg13_lv_pmos w={wp} l={lm} ng=1 ad={wp*ls} as={wp*ls} pd={2*(wp+ls)} ps={2*(wp+ls)}
xp2_s2 m_s2 cki m_s2p vddl sg13_lv_pmos w={wp} l={lm} ng=1 ad={wp*ls} as={wp*ls} pd={2*(wp+ls)} ps={2*(wp+ls)}
xn2_s2 m_s2 ckb m_s2n vss sg13_lv_nmos w={wn} l={lm} ng=1 ad={wn*ls} as={wn*ls} pd={2*(wn+ls)} ps={2*(wn+ls)}
xn1_s2 m_s2n s1 vss vss sg13_lv_nmos w={wn} l={lm} ng=1 ad={wn*ls} as={wn*ls} pd={2*(wn+ls)} ps={2*(wn+ls)}
xp3_s2 s2p m_s2 vddl vddl sg13_lv_pmos w={wp} l={lm} ng=1 ad={wp*ls} as={wp*ls} pd={2*(wp+ls)} ps={2*(wp+ls)}
xp4_s2 s2 ckb s2p vddl sg13_lv_pmos w={wp} l={lm} ng=1 ad={wp*ls} as={wp*ls} pd={2*(wp+ls)} ps={2*(wp+ls)}
xn4_s2 s2 cki s2n vss sg13_lv_nmos w={wn} l={lm} ng=1 ad={wn*ls} as={wn*ls} pd={2*(wn+ls)} ps={2*(wn+ls)}
xn3_s2 s2n m_s2 vss vss sg13_lv_nmos w={wn} l={lm} ng=1 ad={wn*ls} as={wn*ls} pd={2*(wn+ls)} ps={2*(wn+ls)}
* s3: s2 -> s3 (C2MOS master-slave, samples s2 at the rising edge of cki)
xp1_s3 m_s3p s2 vddl vddl sg13_lv_pmos w={wp} l={lm} ng=1 ad={wp*ls} as={wp*ls} pd={2*(wp+ls)} ps={2*(wp+ls)}
xp2_s3 m_s3 cki m_s3p vddl sg13_lv_pmos w={wp} l={lm} ng=1 ad={wp*ls} as={wp*ls} pd={2*(wp+ls)} ps={2*(wp+ls)}
xn2_s3 m_s3 ckb m_s3n vss sg13_lv_nmos w={wn} l={lm} ng=1 ad={wn*ls} as={wn*ls} pd={2*(wn+ls)} ps={2*(wn+ls)}
xn1_s3 m_s3n s2 vss vss sg13_lv_nmos w={wn} l={lm} ng=1 ad={wn*ls} as={wn*ls} pd={2*(wn+ls)} ps={2*(wn+ls)}
xp3_s3 s3p m_s3 vddl vddl sg13_lv_pmos w={wp} l={lm} ng=1 ad={wp*ls} as={wp*ls} pd={2*(wp+ls)} ps={2*(wp+ls)}
xp4_s3 s3 ckb s3p vddl sg13_lv_pmos w={wp} l={lm} ng=1 ad={wp*ls} as={wp*ls} pd={2*(wp+ls)} ps={2*(wp+ls)}
xn4_s3 s3 cki s3n vss sg13_lv_nmos w={wn} l={lm} ng=1 ad={wn*ls} as={wn*ls} pd={2*(wn+ls)} ps={2*(wn+ls)}
xn3_s3 s3n m_s3 vss vss sg13_lv_nmos w={wn} l={lm} ng=1 ad={wn*ls} as={wn*ls} pd={2*(wn+ls)} ps={2*(wn+ls)}
* parallel load on the rising edge of ck4: q0 the earliest bit
* o0: s3 -> o0 (C2MOS master-slave, samples s3 at the rising edge of ck4i)
xp1_o0 m_o0p s3 vddl vddl sg13_lv_pmos w={wp} l={lm} ng=1 ad={wp*ls} as={wp*ls} pd={2*(wp+ls)} ps={2*(wp+ls)}
xp2_o0 m_o0 ck4i m_o0p vddl sg13_lv_pmos w={wp} l={lm} ng=1 ad={wp*ls} as={wp*ls} pd={2*(wp+ls)} ps={2*(wp+ls)}
xn2_o0 m_o0 ck4b m_o0n vss sg13_lv_nmos w={wn} l={lm} ng=1 ad={wn*ls} as={wn*ls} pd={2*(wn+ls)} ps={2*(wn+ls)}
xn1_o0 m_o0n s3 vss vss sg13_lv_nmos w={wn} l={lm} ng=1 ad={wn*ls} as={wn*ls} pd={2*(wn+ls)} ps={2*(wn+ls)}
xp3_o0 o0p m_o0 vddl vddl sg13_lv_pmos w={wp} l={lm} ng=1 ad={wp*ls} as={wp*ls} pd={2*(wp+ls)} ps={2*(wp+ls)}
xp4_o0 o0 ck4b o0p vddl sg13_lv_pmos w={wp} l={lm} ng=1 ad={wp*ls} as={wp*ls} pd={2*(wp+ls)} ps={2*(wp+ls)}
xn4_o0 o0 ck4i o0n vss sg13_lv_nmos w={wn} l={lm} ng=1 ad={wn*ls} as={wn*ls} pd={2*(wn+ls)} ps={2*(wn+ls)}
xn3_o0 o0n m_o0 vss vss sg13_lv_nmos w={wn} l={lm} ng=1 ad={wn*ls} as={wn*ls} pd={2*(wn+ls)} ps={2*(wn+ls)}
xn_o0a o0x o0 vss vss sg13_lv_nmos w={wn} l={lm} ng=1 ad={wn*ls} as={wn*ls} pd={2*(wn+ls)} ps={2*(wn+ls)}
xp_o0a o0x o0 vddl vddl sg13_lv_pmos w={wp} l={lm} ng=1 ad={wp*ls} as={wp*ls} pd={2*(wp+ls)} ps={2*(wp+ls)}
xn_o0b q0 o0x vss vss sg13_lv_nmos w={2*wn} l={lm} ng=1 ad={2*wn*ls} as={2*wn*ls} pd={2*(2*wn+ls)} ps={2*(2*wn+ls)}
xp_o0b q0 o0x vddl vddl sg13_lv_pmos w={2*wp} l={lm} ng=1 ad={2*wp*ls} as={2*wp*ls} pd={2*(2*wp+ls)} ps={2*(2*wp+ls)}
* o1: s2 -> o1 (C2MOS master-slave, samples s2 at the rising edge of ck4i)
xp1_o1 m_o1p s2 vddl vddl sg13_lv_pmos w={wp} l={lm} ng=1 ad={wp*ls} as={wp*ls} pd={2*(wp+ls)} ps={2*(wp+ls)}
xp2_o1 m_o1 ck4i m_o1p vddl sg13_lv_pmos w={wp} l={lm} ng=1 ad={wp*ls} as={wp*ls} pd={2*(wp+ls)} ps={2*(wp+ls)}
xn2_o1 m_o1 ck4b m_o1n vss sg13_lv_nmos w={wn} l={lm} ng=1 ad={wn*ls} as={wn*ls} pd={2*(wn+ls)} ps={2*(wn+ls)}
xn1_o1 m_o1n s2 vss vss sg13_lv_nmos w={wn} l={lm} ng=1 ad={wn*ls} as={wn*ls} pd={2*(wn+ls)} ps={2*(wn+ls)}
xp3_o1 o1p m_o1 vddl vddl sg13_lv_pmos w={wp} l={lm} ng=1 ad={wp*ls} as={wp*ls} pd={2*(wp+ls)} ps={2*(wp+ls)}
xp4_o1 o1 ck4b o1p vddl sg13_lv_pmos w={wp} l={lm} ng=1 ad={wp*ls} as={wp*ls} pd={2*(wp+ls)} ps={2*(wp+ls)}
xn4_o1 o1 ck4i o1n vss sg13_lv_nmos w={wn} l={lm} ng=1 ad={wn*ls} as={wn*ls} pd={2*(wn+ls)} ps={2*(wn+ls)}
xn3_o1 o1n m_o1 vss vss sg13_lv_nmos w={wn} l={lm} ng=1 ad={wn*ls} as={wn*ls} pd={2*(wn+ls)} ps={2*(wn+ls)}
xn_o1a o1x o1 vss vss sg13_lv_nmos w={wn} l={lm} ng=1 ad={wn*ls} as={wn*ls} pd={2*(wn+ls)} ps={2*(wn+ls)}
xp_o1a o1x o1 vddl vddl sg13_lv_pmos w={wp} l={lm} ng=1 ad={wp*ls} as={wp*ls} pd={2*(wp+ls)} ps={2*(wp+ls)}
xn_o1b q1 o1x vss vss sg13_lv_nmos w={2*wn} l={lm} ng=1 ad={2*wn*ls} as={2*wn*ls} pd={2*(2*wn+ls)} ps={2*(2*wn+ls)}
xp_o1b q1 o1x vddl vddl sg13_lv_pmos w={2*wp} l={lm} ng=1 ad={2*wp*ls} as={2*wp*ls} pd={2*(2*wp+ls)} ps={2*(2*wp+ls)}
* o2: s1 -> o2 (C2MOS master-slave, samples s1 at the rising edge of ck4i)
xp1_o2 m_o2p s1 vddl vddl sg13_lv_pmos w={wp} l={lm} ng=1 ad={wp*ls} as={wp*ls} pd={2*(wp+ls)} ps={2*(wp+ls)}
xp2_o2 m_o2 ck4i m_o2p vddl sg13_lv_pmos w={wp} l={lm} ng=1 ad={wp*ls} as={wp*ls} pd={2*(wp+ls)} ps={2*(wp+ls)}
xn2_o2 m_o2 ck4b m_o2n vss sg13_lv_nmos w={wn} l={lm} ng=1 ad={wn*ls} as={wn*ls} pd={2*(wn+ls)} ps={2*(wn+ls)}
xn1_o2 m_o2n s1 vss vss sg13_lv_nmos w={wn} l={lm} ng=1 ad={wn*ls} as={wn*ls} pd={2*(wn+ls)} ps={2*(wn+ls)}
xp3_o2 o2p m_o2 vddl vddl sg13_lv_pmos w={wp} l={lm} ng=1 ad={wp*ls} as={wp*ls} pd={2*(wp+ls)} ps={2*(wp+ls)}
xp4_o2 o2 ck4b o2p vddl sg13_lv_pmos w={wp} l={lm} ng=1 ad={wp*ls} as={wp*ls} pd={2*(wp+ls)} ps={2*(wp+ls)}
xn4_o2 o2 ck4i o2n vss sg13_lv_nmos w={wn} l={lm} ng=1 ad={wn*ls} as={wn*ls} pd={2*(wn+ls)} ps={2*(wn+ls)}
xn3_o2 o2n m_o2 vss vss sg13_lv_nmos w={wn} l={lm} ng=1 ad={wn*ls} as={wn*ls} pd={2*(wn+ls)} ps={2*(wn+ls)}
xn_o2a o2x o2 vss vss sg13_lv_nmos w={wn} l={lm} ng=1 ad={wn*ls} as={wn*ls} pd={2*(wn+ls)} ps={2*(wn+ls)}
xp_o2a o2x o2 vddl vddl sg13_lv_pmos w={wp} l={lm} ng=1 ad={wp*ls} as={wp*ls} pd={2*(wp+ls)} ps={2*(wp+ls)}
xn_o2b q2 o2x vss vss sg13_lv_nmos w={2*wn} l={lm} ng=1 ad={2*wn*ls} as={2*wn*ls} pd={2*(2*wn+ls)} ps={2*(2*wn+ls)}
xp_o2b q2 o2x vddl vddl sg13_lv_pmos w={2*wp} l={lm} ng=1 ad={2*wp*ls} as={2*wp*ls} pd={2*(2*wp+ls)} ps={2*(2*wp+ls)}
* o3: s0 -> o3 (C2MOS master-slave, samples s0 at the rising edge of ck4i)
xp1_o3 m_o3p s0 vddl vddl sg13_lv_pmos w={wp} l={lm} ng=1 ad={wp*ls} as={wp*ls} pd={2*(wp+ls)} ps={2*(wp+ls)}
xp2_o3 m_o3 ck4i m_o3p vddl sg13_lv_pmos w={wp} l={lm} ng=1 ad={wp*ls} as={wp*ls} pd={2*(wp+ls)} ps={2*(wp+ls)}
xn2_o3 m_o3 ck4b m_o3n vss sg13_lv_nmos w={wn} l={lm} ng=1 ad={wn*ls} as={wn*ls} pd={2*(wn+ls)} ps={2*(wn+ls)}
xn1_o3 m_o3n s0 vss vss sg13_lv_nmos w={wn} l={lm} ng=1 ad={wn*ls} as={wn*ls} pd={2*(wn+ls)} ps={2*(wn+ls)}
xp3_o3 o3p m_o3 vddl vddl sg13_lv_pmos w={wp} l={lm} ng=1 ad={wp*ls} as={wp*ls} pd={2*(wp+ls)} ps={2*(wp+ls)}
xp4_o3 o3 ck4b o3p vddl sg13_lv_pmos w={wp} l={lm} ng=1 ad={wp*ls} as={wp*ls} pd={2*(wp+ls)} ps={2*(wp+ls)}
xn4_o3 o3 ck4i o3n vss sg13_lv_nmos w={wn} l={lm} ng=1 ad={wn*ls} as={wn*ls} pd={2*(wn+ls)} ps={2*(wn+ls)}
xn3_o3 o3n m_o3 vss vss sg13_lv_nmos w={wn} l={lm} ng=1 ad={wn*ls} as={wn*ls} pd={2*(wn+ls)} ps={2*(wn+ls)}
xn_o3a o3x o3 vss vss sg13_lv_nmos w={wn} l={lm} ng=1 ad={wn*ls} as={wn*ls} pd={2*(wn+ls)} ps={2*(wn+ls)}
xp_o3a o3x o3 vddl vddl sg13_lv_pmos w={wp} l={lm} ng=1 ad={wp*ls} as={wp*ls} pd={2*(wp+ls)} ps={2*(wp+ls)}
xn_o3b q3 o3x vss vss sg13_lv_nmos w={2*wn} l={lm} ng=1 ad={2*wn*ls} as={2*wn*ls} pd={2*(2*wn+ls)} ps={2*(2*wn+ls)}
xp_o3b q3 o3x vddl vddl sg13_lv_pmos w={2*wp} l={lm} ng=1 ad={2*wp*ls} as={2*wp*ls} pd={2*(2*wp+ls)} ps={2*(2*wp+ls)}
* estimated wire loads
cw_cki cki vss 3f
cw_ckb ckb vss 3f
cw_ck4i ck4i vss 3f
cw_ck4b ck4b vss 3f
.ends cmos_demux4
