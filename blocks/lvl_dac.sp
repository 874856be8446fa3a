* lvl_dac: 6-bit segmented lv NMOS current-steering DAC under npn13G2 cascodes: the error
* slicer's data level.
*
* Ports: d0 d1 d2 d3 d4 d5 it_p it_n vb vddl vcc vss
*   d0..d5: code, CMOS 0 / vddl, LSB first. Each port drives one inverter (2 to 4 fF).
*   it_p, it_n: current sinks from the error slicer's preamplifier output nodes (its it_p / it_n pins, level
*   A, vcc - 0.14 to vcc - 0.33 V in the block bench), beside that slicer's trim_dac.
*   vb: the bias block's tail line; the DAC's reference is a tail of the same kind (see Bias).
*   Offset binary: I(it_p) - I(it_n) = (code - 32) * LSB, LSB = 2*Iu = 21.9 uA differential
*   at the design value (range -700 uA at code 0 to +678 uA at code 63).
* Range: the level must reach the data level at the summer output, about +-250 mV or more at
*   every corner. The error slicer's preamplifier (the slicer block with its error instance
*   parameters: rdg = 300 ohm a side, tail ipre about 1.6 mA, loads 120 ohm) moves its threshold
*   by Vth = rdg*I + Vt ln((ipre + I)/(ipre - I)) for a differential current I on its loads:
*   the 0.68 mA of code 63 gives about +0.25 V at tt, and with the trim at its end code the same
*   way the threshold stays within about +-0.32 V at every corner. I stays under half of ipre,
*   so the pair steers linearly (its weak side keeps 0.39 mA or more) and the threshold is
*   nearly linear in the code (up to 9.7 mV a code at ss_hot, the lvl_dac bench at d45b83a). With the data
*   slicer's 0.9 mA preamplifier (before) the same current left 0.1 mA on the weak side and the
*   slope rose from 0.35 to 0.45 mV/uA at the ends.
*   Because I must stay a fixed fraction of ipre at every corner, the reference is a copy of
*   the slicer's tails (npn13G2 from vb with an rppd emitter resistor, see Bias), not a
*   resistor from vcc (that one moved 1.55 times from ss_cold to ff_cold).
*   A higher code sinks more from it_p and raises the error slicer's threshold.
*   The steered total is constant (64 Iu = 0.70 mA), so at the threshold the error slicer's
*   preamplifier loads carry (ipre + 0.70 mA)/2 each whatever the code: its output common mode
*   sits 0.04 V lower than with no level current, and at the data's extremes (the pair and both
*   DACs on one load, about 2.6 mA) that load is about 0.31 V below vcc (the lvl_dac bench
*   prints the slicer's headroom).
*
* Topology: 64 units of Iu = 10.9375 uA, each always on; the code steers each unit to it_p or
*   it_n, so I(it_p) + I(it_n) = 64 Iu = 700 uA at every code. Segmented:
*   - d0..d2 binary: elements of 1, 2 and 4 units;
*   - d3..d5 thermometer: 7 identical elements of 8 units, t1..t7 (t_k = (d5 d4 d3 >= k)),
*     so the largest current that swaps at a major carry is 8 units against 7 (31 -> 32);
*   - one fixed unit on it_n (a source and an always-on switch) cancels the half LSB that the
*     steering alone leaves at code 32, so the mid code gives zero.
*   Element: an lv NMOS current source (m = units) whose drain x is steered by an lv NMOS
*   pair (drains sp, sn) to the emitters of two npn13G2 cascodes (Nx=1), whose collectors are
*   it_p and it_n. The MOS see only the emitter nodes (1.0 to 1.3 V), never the level-A nodes.
*   Switch drive: every element (binary or thermometer) has the same switch pair and the same
*   driver: its decoder output g -> inverter u (true) -> inverter ub (complement). Each switch
*   gate (dp from u, dn from ub) is the midpoint of rdrv = 60 kohm from its inverter and rup =
*   120 kohm to vddl (rhigh, so the ratio holds), with cdrv (3.2 x 3.2 um MIM, about 15 fF,
*   plus the switch gate) to vss: the gate swings from vddl/3 to vddl with a 40 kohm x 16 fF,
*   about 0.65 ns, edge. Every element therefore turns on the same slow, matched edge; the 40
*   to 70 ps by which the decoder paths differ are about a tenth of it, and a decoder hazard
*   of a few ps is filtered out. The gates of a pair cross near 2/3 vddl, high enough that
*   the element's source node x stays up and its source in saturation while the current
*   changes side; an off switch's gate at vddl/3 stays 0.2 V or more below its source x.
*   (With the gates swinging to vss, x fell to 0.1 V at each crossing and the charge that
*   recharged it came through the newly-on switch: 25 LSB of overshoot on trim_dac's
*   full-scale step. A separate low rail for the inverters failed: an lv NMOS with its source
*   on a 0.67 V rail and its bulk on vss did not turn on.)
*   Decoder: after two input inverters per bit (those of d3..d5 larger: they drive four to
*   seven gate inputs), one single-stage CMOS gate per element (NOR3, NOR2, AOI21, INV, OAI21,
*   NAND2, NAND3 for t1..t7; INV for d0..d2), so every path has three gates before the driver.
* Bias: the unit sources mirror mref (32 units, diode-connected), fed with 32 Iu = 350 uA by the
*   hv PMOS mirror mpd/mpo (1:1, from vcc) from qref: an npn13G2 Nx=4 with its base on vb and
*   rer (rppd) in its emitter, like the bias block's own reference (vb = Vbe(100 uA) + 0.25 V
*   with 2.5 kohm rppd), so 32 Iu = (vb - Vbe)/rer tracks the slicer's tails (also (vb - Vbe)
*   over rppd) in the resistor corner, and I/ipre moves only with the Vbe difference between
*   87.5 uA an emitter unit (Nx=4 at 350 uA) and 0.9 mA a device.
*   Why 350 uA and not 87.5 uA: vbn carries cref and the 97 units' gates, and starts only when
*   vb does; with 87.5 uA (8 units, Nx=1) the DAC's current came within 1 % of its value about
*   17 ns after vb (the whole lane at ss_hot: the error slicer's threshold 160 mV under its value
*   at 14 ns, 58 mV at 21 ns, 5 mV at 30 ns; docs/failures.md). Four times the current into a
*   diode four times as wide slews vbn four times as fast and quarters its impedance: within 1 %
*   1.6 ns after vb (12.3 ns after the supplies against 28.2 ns with 87.5 uA, in a start-up deck
*   at ss_hot with vb started early by a trial start-up in the bias block). With the bias block
*   as it is, vb itself comes within 1 mV of its value 12 to 18 ns after the supplies, and that
*   now sets when the level settles.
*   rcr (625 ohm, the 2.5 kohm rppd four wide) in qref's collector takes 0.22 V off its Vce
*   (1.0 V at tt, 1.23 V at ff_cold) while its Vbc stays about 0.1 V at ss_cold (low vcc, high Vsg). The PMOS are hv
*   (their drains see vcc - 1 V and 0.5 V), wide and 1 um long (w = 160u ng = 16: four times the
*   87.5 uA design's 40u at the same Vsg, about 1.0 V at tt; at w = 4u l = 2u for 87.5 uA the
*   diode needed 2.1 V and left qref saturated). cref (1 pF MIM) holds vbn
*   against the x nodes' kicks through the sources' Cgd.
* Cascode base: vcas = 0.787 * vcc from an rppd divider (both rppd, the ratio holds at every
*   corner), 100 uA, with 0.25 pF (about 1 ns). 0.787 puts the emitter nodes at 1.2 to 1.29 V
*   at ff_cold, so the cascode's Vce (load node less emitter) stays under 1.4 V with the load
*   node at vcc - 0.03 V and the lv switches' drains under 1.32 V; at ss_cold vcas stays
*   below the lowest load node (Vbc < 0: forward active).
*   rbl (100 kohm rhigh) from each emitter node to vss holds that node below 1.3 V while its
*   side carries no steered current (code 0 or 63, or at power-up before vbn is up).
* Current: 700 uA steered plus about 24 uA of bleed, both from the load nodes; 100 uA divider
*   and 2 x 350 uA reference from vcc, about 4 uA of base current from vb; vddl: 10 x 6.7 uA = 67 uA in the gate dividers plus
*   the drivers' switching.
* Swing: none of its own; the outputs are current sinks into the slicer's preamplifier output nodes (its it_p / it_n).
* Sizes:
*   iu = 10.9375 uA = 700 uA / 64 (the range above).
*   Unit source w = wu = 0.5u * iu / 4.6875 uA = 1.17u, l = 1u: the current density of the
*     trim_dac's units, about 0.49 V of Vgs at tt, long
*     for output resistance and matching.
*   Switches w = 2u, l = 0.13u: 87.5 uA (8 units) with x near 0.6 V at vddl = 1.14 V, so the
*     source keeps 0.3 V or more of Vds; small, so the gate edges feed little charge (Cgd)
*     into the emitter nodes.
*   rer = (vb - Vbe(qref)) / (32 iu) = 0.2535 V / 350 uA = 0.71 kohm (rppd w = 1u).
*   mpd, mpo: sg13_hv_pmos w = 160u (ng = 16) l = 1u.
*   rdrv 60 kohm, rup 120 kohm, cdrv 15 fF: the edge above; each element draws vddl / 180 kohm
*     (about 6.7 uA) from vddl through the divider of its low gate.
*   Resistor fits (kit, tt): rppd w=0.5u R = 140.2 + 507.8*l[um]; rhigh w=0.5u R = 321 +
*   3238*l[um]; cap_cmim about 1.5 fF/um^2.
* Estimated wire loads: 5 fF on each emitter node (cw_sp, cw_sn).
.subckt lvl_dac d0 d1 d2 d3 d4 d5 it_p it_n vb vddl vcc vss
* unit current iu = 10.9375 uA (64 iu = 0.70 mA, see Range); the unit source keeps the
* current density of w = 0.5u, l = 1u at 4.6875 uA: wu = 0.5u * iu / 4.6875 uA
.param iu = 10.9375u
.param wu = {0.5u*iu/4.6875u}
.param lu = 1u
* reference emitter resistor: rer = (vb - Vbe(qref)) / (32 iu) = 0.2535 V / 350 uA = 0.724 kohm
* (vb - Vbe(100 uA) = 0.25 V, bias block; 3.5 mV more at 87.5 uA an emitter unit, qref Nx=4),
* rppd w = 1 um: l = (R - 70.1)/256.9 um
.param lrer = {(0.2535/(32*iu) - 70.1)/256.9*1e-6}
* reference collector resistor: 625 ohm (0.22 V at 350 uA), rppd w = 4 um with the length of
* 2.5 kohm at w = 1 um: l = (2500 - 70.1)/256.9 um
.param lrcr = 9.46u
* gate divider: rdrv 60 kohm from the driver, rup 120 kohm to vddl (rhigh): l = (R - 321)/3238 um
.param ldrv = 18.43u
.param lup = 36.96u
* divider 0.787: R1 = 0.213 * 25 kohm = 5.325 k, R2 = 0.787 * 25 kohm = 19.675 k; l = (R - 140.2)/507.8 um
.param lca = 10.21u
.param lcb = 38.47u
* bleed rhigh 100 kohm: l = (100k - 321)/3238 um
.param lbl = 30.78u
* ---- cascodes and their base ----
xrca vcc vcas vss rppd w=0.5u l={lca}
xrcb vcas vss vss rppd w=0.5u l={lcb}
xccas vcas vss cap_cmim w=13u l=13u
xqcp it_p vcas sp vss npn13G2 Nx=1
xqcn it_n vcas sn vss npn13G2 Nx=1
xrblp sp vss vss rhigh w=0.5u l={lbl}
xrbln sn vss vss rhigh w=0.5u l={lbl}
* estimated wire loads
cw_sp sp vss 5f
cw_sn sn vss 5f
* ---- reference ----
xqref nrc vb eref vss npn13G2 Nx=4
xrer eref vss vss rppd w=1u l={lrer}
xrcr nrc nrd vss rppd w=4u l={lrcr}
xmpd nrd nrd vcc vcc sg13_hv_pmos w=160u l=1u ng=16 ad=36.4p as=36.4p pd=214.4u ps=214.4u
xmpo vbn nrd vcc vcc sg13_hv_pmos w=160u l=1u ng=16 ad=36.4p as=36.4p pd=214.4u ps=214.4u
xmref vbn vbn vss vss sg13_lv_nmos w={wu} l={lu} m=32 ad={wu*0.34u} as={wu*0.34u} pd={2*wu+0.68u} ps={2*wu+0.68u}
xcref vbn vss cap_cmim w=26u l=26u
* ---- input inverters: d -> nb -> nt ----
xi1n0 nb0 d0 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xi1p0 nb0 d0 vddl vddl sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xi2n0 nt0 nb0 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xi2p0 nt0 nb0 vddl vddl sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xi1n1 nb1 d1 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xi1p1 nb1 d1 vddl vddl sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xi2n1 nt1 nb1 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xi2p1 nt1 nb1 vddl vddl sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xi1n2 nb2 d2 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xi1p2 nb2 d2 vddl vddl sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xi2n2 nt2 nb2 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xi2p2 nt2 nb2 vddl vddl sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xi1n3 nb3 d3 vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xi1p3 nb3 d3 vddl vddl sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xi2n3 a nb3 vss vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xi2p3 a nb3 vddl vddl sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xi1n4 nb4 d4 vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xi1p4 nb4 d4 vddl vddl sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xi2n4 b nb4 vss vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xi2p4 b nb4 vddl vddl sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xi1n5 nb5 d5 vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xi1p5 nb5 d5 vddl vddl sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xi2n5 c nb5 vss vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xi2p5 c nb5 vddl vddl sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
* ---- decoder: g_k is the complement of element k's steering bit ----
* binary elements 0..2: g = not d
xgn0 g0 nt0 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xgp0 g0 nt0 vddl vddl sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xgn1 g1 nt1 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xgp1 g1 nt1 vddl vddl sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xgn2 g2 nt2 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xgp2 g2 nt2 vddl vddl sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* t1 = c|b|a: g3 = NOR3(a, b, c)
xg3na g3 a vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xg3nb g3 b vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xg3nc g3 c vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xg3pc g3k1 c vddl vddl sg13_lv_pmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u
xg3pb g3k2 b g3k1 vddl sg13_lv_pmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u
xg3pa g3 a g3k2 vddl sg13_lv_pmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u
* t2 = c|b: g4 = NOR2(b, c)
xg4nb g4 b vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xg4nc g4 c vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xg4pc g4k1 c vddl vddl sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xg4pb g4 b g4k1 vddl sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
* t3 = c|(b&a): g5 = AOI21
xg5nc g5 c vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xg5nb g5 b g5m vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xg5na g5m a vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xg5pa g5k a vddl vddl sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xg5pb g5k b vddl vddl sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xg5pc g5 c g5k vddl sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
* t4 = c: g6 = INV(c)
xg6n g6 c vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xg6p g6 c vddl vddl sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* t5 = c&(b|a): g7 = OAI21
xg7nc g7 c g7m vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xg7na g7m a vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xg7nb g7m b vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xg7pc g7 c vddl vddl sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xg7pa g7k a vddl vddl sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xg7pb g7 b g7k vddl sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
* t6 = c&b: g8 = NAND2(b, c)
xg8nc g8 c g8m vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xg8nb g8m b vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xg8pb g8 b vddl vddl sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xg8pc g8 c vddl vddl sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* t7 = c&b&a: g9 = NAND3(a, b, c)
xg9nc g9 c g9m1 vss sg13_lv_nmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u
xg9nb g9m1 b g9m2 vss sg13_lv_nmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u
xg9na g9m2 a vss vss sg13_lv_nmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u
xg9pa g9 a vddl vddl sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xg9pb g9 b vddl vddl sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xg9pc g9 c vddl vddl sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* ---- elements 0..9: driver (g -> u -> ub), gate divider and RC edges, switch pair, source (m = units) ----
* element 0 (d0, 1 unit)
xun0 u0 g0 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xup0 u0 g0 vddl vddl sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xbn0 ub0 u0 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xbp0 ub0 u0 vddl vddl sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xrdp0 u0 dp0 vss rhigh w=0.5u l={ldrv}
xrup0 vddl dp0 vss rhigh w=0.5u l={lup}
xrdn0 ub0 dn0 vss rhigh w=0.5u l={ldrv}
xrun0 vddl dn0 vss rhigh w=0.5u l={lup}
xcdp0 dp0 vss cap_cmim w=3.2u l=3.2u
xcdn0 dn0 vss cap_cmim w=3.2u l=3.2u
xsp0 sp dp0 x0 vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xsn0 sn dn0 x0 vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xcs0 x0 vbn vss vss sg13_lv_nmos w={wu} l={lu} m=1 ad={wu*0.34u} as={wu*0.34u} pd={2*wu+0.68u} ps={2*wu+0.68u}
* element 1 (d1, 2 units)
xun1 u1 g1 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xup1 u1 g1 vddl vddl sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xbn1 ub1 u1 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xbp1 ub1 u1 vddl vddl sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xrdp1 u1 dp1 vss rhigh w=0.5u l={ldrv}
xrup1 vddl dp1 vss rhigh w=0.5u l={lup}
xrdn1 ub1 dn1 vss rhigh w=0.5u l={ldrv}
xrun1 vddl dn1 vss rhigh w=0.5u l={lup}
xcdp1 dp1 vss cap_cmim w=3.2u l=3.2u
xcdn1 dn1 vss cap_cmim w=3.2u l=3.2u
xsp1 sp dp1 x1 vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xsn1 sn dn1 x1 vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xcs1 x1 vbn vss vss sg13_lv_nmos w={wu} l={lu} m=2 ad={wu*0.34u} as={wu*0.34u} pd={2*wu+0.68u} ps={2*wu+0.68u}
* element 2 (d2, 4 units)
xun2 u2 g2 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xup2 u2 g2 vddl vddl sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xbn2 ub2 u2 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xbp2 ub2 u2 vddl vddl sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xrdp2 u2 dp2 vss rhigh w=0.5u l={ldrv}
xrup2 vddl dp2 vss rhigh w=0.5u l={lup}
xrdn2 ub2 dn2 vss rhigh w=0.5u l={ldrv}
xrun2 vddl dn2 vss rhigh w=0.5u l={lup}
xcdp2 dp2 vss cap_cmim w=3.2u l=3.2u
xcdn2 dn2 vss cap_cmim w=3.2u l=3.2u
xsp2 sp dp2 x2 vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xsn2 sn dn2 x2 vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xcs2 x2 vbn vss vss sg13_lv_nmos w={wu} l={lu} m=4 ad={wu*0.34u} as={wu*0.34u} pd={2*wu+0.68u} ps={2*wu+0.68u}
* element 3 (t1, 8 units)
xun3 u3 g3 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xup3 u3 g3 vddl vddl sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xbn3 ub3 u3 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xbp3 ub3 u3 vddl vddl sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xrdp3 u3 dp3 vss rhigh w=0.5u l={ldrv}
xrup3 vddl dp3 vss rhigh w=0.5u l={lup}
xrdn3 ub3 dn3 vss rhigh w=0.5u l={ldrv}
xrun3 vddl dn3 vss rhigh w=0.5u l={lup}
xcdp3 dp3 vss cap_cmim w=3.2u l=3.2u
xcdn3 dn3 vss cap_cmim w=3.2u l=3.2u
xsp3 sp dp3 x3 vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xsn3 sn dn3 x3 vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xcs3 x3 vbn vss vss sg13_lv_nmos w={wu} l={lu} m=8 ad={wu*0.34u} as={wu*0.34u} pd={2*wu+0.68u} ps={2*wu+0.68u}
* element 4 (t2, 8 units)
xun4 u4 g4 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xup4 u4 g4 vddl vddl sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xbn4 ub4 u4 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xbp4 ub4 u4 vddl vddl sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xrdp4 u4 dp4 vss rhigh w=0.5u l={ldrv}
xrup4 vddl dp4 vss rhigh w=0.5u l={lup}
xrdn4 ub4 dn4 vss rhigh w=0.5u l={ldrv}
xrun4 vddl dn4 vss rhigh w=0.5u l={lup}
xcdp4 dp4 vss cap_cmim w=3.2u l=3.2u
xcdn4 dn4 vss cap_cmim w=3.2u l=3.2u
xsp4 sp dp4 x4 vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xsn4 sn dn4 x4 vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xcs4 x4 vbn vss vss sg13_lv_nmos w={wu} l={lu} m=8 ad={wu*0.34u} as={wu*0.34u} pd={2*wu+0.68u} ps={2*wu+0.68u}
* element 5 (t3, 8 units)
xun5 u5 g5 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xup5 u5 g5 vddl vddl sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xbn5 ub5 u5 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xbp5 ub5 u5 vddl vddl sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xrdp5 u5 dp5 vss rhigh w=0.5u l={ldrv}
xrup5 vddl dp5 vss rhigh w=0.5u l={lup}
xrdn5 ub5 dn5 vss rhigh w=0.5u l={ldrv}
xrun5 vddl dn5 vss rhigh w=0.5u l={lup}
xcdp5 dp5 vss cap_cmim w=3.2u l=3.2u
xcdn5 dn5 vss cap_cmim w=3.2u l=3.2u
xsp5 sp dp5 x5 vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xsn5 sn dn5 x5 vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xcs5 x5 vbn vss vss sg13_lv_nmos w={wu} l={lu} m=8 ad={wu*0.34u} as={wu*0.34u} pd={2*wu+0.68u} ps={2*wu+0.68u}
* element 6 (t4, 8 units)
xun6 u6 g6 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xup6 u6 g6 vddl vddl sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xbn6 ub6 u6 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xbp6 ub6 u6 vddl vddl sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xrdp6 u6 dp6 vss rhigh w=0.5u l={ldrv}
xrup6 vddl dp6 vss rhigh w=0.5u l={lup}
xrdn6 ub6 dn6 vss rhigh w=0.5u l={ldrv}
xrun6 vddl dn6 vss rhigh w=0.5u l={lup}
xcdp6 dp6 vss cap_cmim w=3.2u l=3.2u
xcdn6 dn6 vss cap_cmim w=3.2u l=3.2u
xsp6 sp dp6 x6 vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xsn6 sn dn6 x6 vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xcs6 x6 vbn vss vss sg13_lv_nmos w={wu} l={lu} m=8 ad={wu*0.34u} as={wu*0.34u} pd={2*wu+0.68u} ps={2*wu+0.68u}
* element 7 (t5, 8 units)
xun7 u7 g7 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xup7 u7 g7 vddl vddl sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xbn7 ub7 u7 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xbp7 ub7 u7 vddl vddl sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xrdp7 u7 dp7 vss rhigh w=0.5u l={ldrv}
xrup7 vddl dp7 vss rhigh w=0.5u l={lup}
xrdn7 ub7 dn7 vss rhigh w=0.5u l={ldrv}
xrun7 vddl dn7 vss rhigh w=0.5u l={lup}
xcdp7 dp7 vss cap_cmim w=3.2u l=3.2u
xcdn7 dn7 vss cap_cmim w=3.2u l=3.2u
xsp7 sp dp7 x7 vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xsn7 sn dn7 x7 vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xcs7 x7 vbn vss vss sg13_lv_nmos w={wu} l={lu} m=8 ad={wu*0.34u} as={wu*0.34u} pd={2*wu+0.68u} ps={2*wu+0.68u}
* element 8 (t6, 8 units)
xun8 u8 g8 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xup8 u8 g8 vddl vddl sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xbn8 ub8 u8 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xbp8 ub8 u8 vddl vddl sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xrdp8 u8 dp8 vss rhigh w=0.5u l={ldrv}
xrup8 vddl dp8 vss rhigh w=0.5u l={lup}
xrdn8 ub8 dn8 vss rhigh w=0.5u l={ldrv}
xrun8 vddl dn8 vss rhigh w=0.5u l={lup}
xcdp8 dp8 vss cap_cmim w=3.2u l=3.2u
xcdn8 dn8 vss cap_cmim w=3.2u l=3.2u
xsp8 sp dp8 x8 vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xsn8 sn dn8 x8 vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xcs8 x8 vbn vss vss sg13_lv_nmos w={wu} l={lu} m=8 ad={wu*0.34u} as={wu*0.34u} pd={2*wu+0.68u} ps={2*wu+0.68u}
* element 9 (t7, 8 units)
xun9 u9 g9 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xup9 u9 g9 vddl vddl sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xbn9 ub9 u9 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xbp9 ub9 u9 vddl vddl sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xrdp9 u9 dp9 vss rhigh w=0.5u l={ldrv}
xrup9 vddl dp9 vss rhigh w=0.5u l={lup}
xrdn9 ub9 dn9 vss rhigh w=0.5u l={ldrv}
xrun9 vddl dn9 vss rhigh w=0.5u l={lup}
xcdp9 dp9 vss cap_cmim w=3.2u l=3.2u
xcdn9 dn9 vss cap_cmim w=3.2u l=3.2u
xsp9 sp dp9 x9 vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xsn9 sn dn9 x9 vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xcs9 x9 vbn vss vss sg13_lv_nmos w={wu} l={lu} m=8 ad={wu*0.34u} as={wu*0.34u} pd={2*wu+0.68u} ps={2*wu+0.68u}
* ---- fixed unit on it_n (mid-code zero) ----
xswh sn vddl xh vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xcsh xh vbn vss vss sg13_lv_nmos w={wu} l={lu} m=1 ad={wu*0.34u} as={wu*0.34u} pd={2*wu+0.68u} ps={2*wu+0.68u}
.ends lvl_dac
