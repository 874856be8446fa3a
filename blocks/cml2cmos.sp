* cml2cmos: CML level A (vcc domain) to rail-to-rail 0..vddl CMOS, non-inverting
*
* Ports: in_p in_n (CML level A: each side vcc .. vcc - 0.3 V, common mode vcc - 0.15 V),
*        out (CMOS, 0..vddl, high when in_p > in_n), vb (not used: kept for the port order of the
*        blocks-and-ports document; this block's bias comes from vddl alone), vcc vddl vss.
*
* Topology
*  1. Emitter followers q1/q2 (npn13G2 Nx=1, collectors on vcc) buffer the cml_latch outputs;
*     their base current (under 1 uA) does not load the latch's load resistors. Vce = vcc - ep,
*     0.69 to 1.16 V over the four corners (bench).
*  2. Level shift by a divider with a current sink: rs (rppd, 11.8 kohm) from each emitter ep/en
*     to lp/ln, rb (rppd, 17.7 kohm = 1.5 rs) from lp/ln to vss, and an lv NMOS sink (ms_p/ms_n,
*     about 100 uA at tt) at lp/ln. Thevenin: lp = a*ep - Isink*Rth, a = rb/(rs + rb) = 0.6,
*     Rth = rs*rb/(rs + rb) = 7.1 kohm, so lp's common mode is 0.6*1.57 - 0.72 = 0.22 V at
*     tt (0.20 to 0.26 V at the four corners, from the bench). So low a common mode is what gives
*     the input pair's tail its headroom (4. below); the sink on the low side then works at
*     0.14 to 0.2 V of Vds, a little under its saturation voltage (op run: 96 against 107 uA on
*     the high side at tt), which only bends the shift's DC level slightly.
*     The divider holds lp/ln at 0.6*ep, at most 0.6*1.85 = 1.1 V, whenever the sinks are off
*     (before vddl is up): under vddl and under the 1.32 V the lv PMOS gates stand (the sink ratio
*     does not enter: the sinks are off then).
*     The swing per side is a*0.3 = 0.18 V (0.36 V differential at the PMOS pair: it switches
*     fully). cs (cap_cmim 4x4 um, about 24 fF) across each rs is the speed-up capacitor of a
*     compensated divider: rs*cs = 283 ps against rb*C(lp) = 17.7 kohm * about 12 fF = 212 ps,
*     so edges pass at slightly over the DC ratio (a small overshoot, faster edges).
*  3. Bias from vddl alone: rref (rppd, 26.9 kohm) from vddl into the lv NMOS diode mnd gives
*     Iref = (vddl - Vgs)/rref = 26.6 uA at tt (op run; mnd 2/0.5 um). The sinks (8/0.5 um, two
*     fingers) mirror it 4:1: the 2.5:1 of the first sizing left lp at 0.43 to 0.53 V and the
*     tail PMOS at 0.04 to 0.09 V of Vsd (a resistor, not a source: docs/notes/cml2cmos.md); 4:1
*     with mn1 at 1.2 um (below) keeps the clock's duty at 46 to 52.5 %.
*     As rs, rb and rref are all rppd, Isink*Rth = 2.5 * (vddl - Vgs) * Rth/rref does not move with the
*     resistor corner; it follows vddl - Vgs, which falls at the slow corners (0.51 V against
*     0.63 V at tt) where the emitters also sit lower (ep 1.37 V at ss_cold), so lp stays between
*     0.43 and 0.53 V at the four corners. No npn13G2 in the reference: the earlier reference
*     (npn13G2 on vb into a PMOS diode) sat with its base-collector junction forward-biased and
*     was where the lane's time step collapsed (docs/failures.md). The reference starts with vddl,
*     with no start-up circuit: a resistor into a diode has one operating point.
*     mnt (half of mnd, 1/0.5 um) pulls 13.3 uA from the lv PMOS diode mpr; mpt mirrors mpr 5:1
*     (66 uA at tt, 52 uA at ss_hot, 44 uA at ss_cold, 88 uA at ff_cold, op runs) as the tail of
*     the input pair. L = 0.5 um (NMOS) / 0.3 um (PMOS) for mirror accuracy.
*  4. lv PMOS differential pair mp1/mp2 (4/0.13 um) with an NMOS current-mirror load mn1 (1.2/0.13
*     um) / mn2 (1/0.13 um): a PMOS pair because lp/ln sit low in the 1.14..1.26 V rail. The tail
*     mpt is a current source at every corner: its Vsd is vddl - lp - Vsg(pair), at least 0.21 V
*     in the bench (ss_cold; 0.22 V at ss_hot, 0.30 V at tt, 0.38 V at ff_cold) against a
*     saturation voltage of 0.11 V (ss_cold) to 0.17 V (ss_hot) (op runs, the pair balanced).
*     With lp that low, o's high level (at most the tail node, lp + Vsg) sits nearer the
*     inverter's threshold than its low level does, which made o's rise slower than its fall
*     (duty 42 % at ss_cold with a 1:1 mirror); mn1 at 1.2 um makes mn2 pull down at 1/1.2 of
*     mp1's current, which evens the two edges (1.4 um overshot to 57.5 %).
*     Single-ended output o (non-inverting: in_p high -> ln low -> mp2 on -> o high).
*  5. sg13g2_inv_1 then sg13g2_inv_4 square o up and drive the clock net (ten inv_1 inputs plus
*     about 40 fF of wire in the slice).
*
* Currents (tt; the bench's figures are in docs/notes/cml2cmos.md):
*   vcc 0.23 mA (two followers, each (ep - lp)/rs = 113 uA: about 100 uA of sink and 12 uA through
*   rb; 0.18 mA with the 2.5:1 sinks); vddl static about 0.11 mA (reference 26.6 uA, PMOS-diode
*   branch 13.3 uA, tail 66 uA) plus the inverters' switching current: 0.26 mA for the clock
*   instance into its load, 0.12 mA for a data instance (bench, tt).
* Swing: in 0.3 V per side; lp/ln 0.18 V per side; o about 0.05..0.9 V; out 0..vddl.
* Voltages: only q1, q2, the resistors rs/rb and the capacitors cs see nodes above vddl; every lv
*   MOS node stays at or under vddl in operation and under 1.1 V with the sinks off.
* Wire loads: the block's internal nets are short (a few um); the nets it drives carry their wire
*   load in the parent and in the bench.
* Resistor lengths from the kit's rppd fit at tt (w = 0.5 um: R = 140.2 + 507.8*l[um] ohm):
*   rs 11.8 kohm -> l = 23 um; rb 17.7 kohm -> l = 34.6 um; rref 26.9 kohm -> l = 52.7 um.
.subckt cml2cmos in_p in_n out vb vcc vddl vss
* rppd at w = 0.5 um: l = (R - 140.2)/507.8 um
* level shift: rs 11.82 kohm; rb = 1.5*rs (a = rb/(rs + rb) = 0.6); reference rref 26.9 kohm
.param rs_r = 11.82k
.param rb_r = {1.5*rs_r}
.param rref_r = 26.9k
.param rs_l = {(rs_r - 140.2)/507.8*1e-6}
.param rb_l = {(rb_r - 140.2)/507.8*1e-6}
.param rref_l = {(rref_r - 140.2)/507.8*1e-6}
* emitter followers
xq1 vcc in_p ep vss npn13G2 Nx=1
xq2 vcc in_n en vss npn13G2 Nx=1
* level-shift dividers rs (11.8 kohm) / rb (17.7 kohm) with speed-up capacitors across rs
xrsp ep lp vss rppd w=0.5u l={rs_l}
xrsn en ln vss rppd w=0.5u l={rs_l}
xrbp lp vss vss rppd w=0.5u l={rb_l}
xrbn ln vss vss rppd w=0.5u l={rb_l}
xcsp ep lp cap_cmim w=4u l=4u
xcsn en ln cap_cmim w=4u l=4u
* constant-current sinks, 4 x the reference (8 um against mnd's 2 um, two fingers)
xmsp lp gb vss vss sg13_lv_nmos w=8u l=0.5u ng=2 ad=1.36p as=1.36p pd=9.36u ps=9.36u
xmsn ln gb vss vss sg13_lv_nmos w=8u l=0.5u ng=2 ad=1.36p as=1.36p pd=9.36u ps=9.36u
* reference from vddl: Iref = (vddl - Vgs(mnd)) / rref, rref = 52.7 um / 0.5 um rppd (26.9 kohm)
xrref vddl gb vss rppd w=0.5u l={rref_l}
xmnd gb gb vss vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
* PMOS bias: mnt sinks Iref/2 from the PMOS diode mpr; mpt mirrors it 5:1 as the pair's tail
xmnt nr gb vss vss sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmpr nr nr vddl vddl sg13_lv_pmos w=12u l=0.3u ng=2 ad=2.04p as=2.04p pd=14.68u ps=14.68u
xmpt pt nr vddl vddl sg13_lv_pmos w=60u l=0.3u ng=12 ad=10.2p as=10.2p pd=70.7u ps=70.7u
* PMOS input pair with an NMOS mirror load
xmp1 a lp pt vddl sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmp2 o ln pt vddl sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xmn1 a a vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
xmn2 o a vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* output: two standard-cell inverters
xi1 o1 o vddl vss sg13g2_inv_1
xi2 out o1 vddl vss sg13g2_inv_4
.ends cml2cmos
