* trim_dac: 7-bit segmented lv NMOS current-steering DAC under npn13G2 cascodes: a slicer's
* offset trim.
*
* Ports: d0 d1 d2 d3 d4 d5 d6 it_p it_n vb vddl vcc vss
*   d0..d6: code, CMOS 0 / vddl, LSB first. Each port drives one inverter (2 to 4 fF).
*   it_p, it_n: current sinks from a slicer's preamplifier output nodes (its it_p / it_n pins, level A,
*   about vcc - 0.1 V in the block bench).
*   vb: not used (the DAC's reference comes from vcc through an rppd resistor, see Bias).
*   Offset binary: I(it_p) - I(it_n) = (code - 64) * LSB, LSB = 2*Iu = 2.8125 uA differential
*   at the design value (range -180 uA at code 0 to +177.2 uA at code 127). With the slicer's
*   threshold shift (about 0.38 mV/uA at tt) that is about +-70 mV of threshold at the
*   slicer's input at tt (the block bench: -71.0 / +69.9 mV), 1.1 mV a step (the bench prints
*   trim_v per code), about +-128 mV
*   and 2.0 mV a step referred to the pads (0.54 V/V from the pads to the slicer's input at
*   CTLE code 37/37). A higher code sinks more from it_p and raises the slicer's threshold.
*   Range: the trim takes what os_dac leaves on its slicer: half the difference of the even and
*   odd paths' offsets (their summers' and slicers' mismatch) on the data slicers, and on the error
*   slicer its own offset less the mean of the two data slicers' (the os DAC settles at their
*   midpoint) plus half the summers' difference. The spread is widest at ss_hot, where the gain from
*   the pads to the slicers' preamplifier outputs is about 0.7 times tt's, so the slicers' own offsets
*   (the master's undegenerated input pair above all, blocks/slicer.sp) reach the pads larger: over
*   signoff's 30 ss_hot mismatch samples (the offset bench at 023bd89, schematic, CTLE 36/36, 6-bit
*   trims of the same LSB) a data slicer's share was 41.2 mV sigma at the pads, 81 mV at most, and the
*   error slicer's 83.5 mV sigma, 178 mV at most, against the 6-bit ranges of about +-85 and +-140 mV
*   there: three error trims railed (samples 1, 2, 16), and data trims reached codes 2 and 62.
*   Seven bits at the same LSB double the range and keep the step: +-170 mV (data, 4.1 sigma) and
*   about +-280 mV (error, 3.4 sigma of that spread) at the pads at ss_hot, and a loop that ends
*   within a code of the best leaves one step, 2.7 and 4.4 mV there. The step is not made finer:
*   the error slicer's 4.4 mV at the pads at ss_hot already left its trimmed offset at 5.5 mV at most
*   over those samples.
*   On the error slicer the trim adds to lvl_dac's 0.70 mA on the same loads: with both at their end
*   codes the same way the preamplifier's weak side keeps (1.6 - 0.70 - 0.32)/2 = 0.29 mA of its
*   1.6 mA, and one load carries at most about 2.9 mA, 0.35 V below vcc (estimates from the
*   currents, not simulated).
* Instance parameter: ifs, the full-scale steered current (default 180 uA: the even and odd slicers'
*   trims, xtre and xtro in parents/dfe.sp, are the design above). The error slicer's instance (xtrx)
*   sets ifs = 320u. Why: its preamplifier (1.6 mA, rdg 300 ohm, rlp 120 ohm, for the level DAC,
*   blocks/slicer.sp) moves its threshold by rdg + 2 Vt/ipre = 332 ohm a uA at tt (350 ohm on a data
*   slicer), and its gain from the pads to its preamplifier's output is about 0.62 times a data
*   slicer's, so its own offset reaches the pads larger (its share above); 320 uA over 128 codes is the
*   step of the 6-bit 160 uA design (about 3.5 mV at the pads at tt, 4.4 mV at ss_hot) at twice its
*   range: the block bench's instance x reads -121.6 / +117.8 mV at the error slicer's input at tt
*   (-106.4 / +102.5 at ss_cold to -131.6 / +127.9 at ff_cold; instance d -71.0 / +69.9 mV at tt:
*   docs/notes/trim_dac.md). Every size that follows from iu
*   scales with it (lu and ws keep the current density, rref keeps 32 iu), so the design is the same
*   one at another current.
*
* Topology: 128 units of Iu = 1.40625 uA, each always on; the code steers each unit to it_p or
*   it_n, so I(it_p) + I(it_n) = 128 Iu = 180 uA at every code. Segmented (os_dac's segmentation):
*   - d0..d3 binary: elements of 1, 2, 4 and 8 units;
*   - d4..d6 thermometer: 7 identical elements of 16 units, t1..t7 (t_k = (d6 d5 d4 >= k)),
*     so the largest current that swaps at a major carry is 16 units against 15 (63 -> 64);
*   - one fixed unit on it_n (a source and an always-on switch) cancels the half LSB that the
*     steering alone leaves at code 64, so the mid code gives zero.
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
*   recharged it came through the newly-on switch: 25 LSB of overshoot on a full-scale step.
*   A separate low rail for the inverters failed: an lv NMOS with its source on a 0.67 V rail
*   and its bulk on vss did not turn on.)
*   Decoder: after two input inverters per bit (those of d4..d6 larger: they drive four to
*   seven gate inputs), one single-stage CMOS gate per element (NOR3, NOR2, AOI21, INV, OAI21,
*   NAND2, NAND3 for t1..t7; INV for d0..d3), so every path has three gates before the driver.
* Bias: the unit sources mirror mref (32 units, diode-connected) fed from vcc by rref:
*   32 Iu = (vcc - Vgs(mref)) / rref. rref is rppd like the slicer's degeneration and loads,
*   so the threshold step (current times rppd) holds against the resistor corner; the DAC's
*   current rises with vcc and at ff, where the slicer's shift per uA is smallest. cref (1 pF
*   MIM) holds vbn against the x nodes' kicks through the sources' Cgd. vb is not used, so the
*   DAC comes up with vcc and vddl alone.
* Cascode base: vcas = 0.787 * vcc from an rppd divider (both rppd, the ratio holds at every
*   corner), 100 uA, with 0.25 pF (about 1 ns). 0.787 puts the emitter nodes at 1.2 to 1.29 V
*   at ff_cold, so the cascode's Vce (load node less emitter) stays under 1.4 V with the load
*   node at vcc - 0.03 V and the lv switches' drains under 1.32 V; at ss_cold vcas stays
*   below the lowest load node (Vbc < 0: forward active).
*   rbl (100 kohm rhigh) from each emitter node to vss holds that node below 1.3 V while its
*   side carries no steered current (code 0 or 127, or at power-up before vbn is up).
* Current: 180 uA steered (ifs; 320 uA on the error slicer) plus about 24 uA of bleed, both from
*   the load nodes; 100 uA divider and 45 uA reference (ifs / 4; 80 uA on the error slicer) from
*   vcc; vddl: 11 x 6.7 uA = 74 uA in the gate dividers plus the drivers' switching. Against the
*   6-bit design of the same step: 90 uA more steered on each data slicer and 160 uA on the error
*   slicer, with the same references: about 0.85 mW from vcc for the three (0.085 pJ/bit).
* Swing: none of its own; the outputs are current sinks into the slicer's preamplifier output nodes (its it_p / it_n).
* Sizes:
*   iu = ifs / 128 = 1.40625 uA at the default 180 uA (the range above); 2.5 uA at 320 uA, where lu is
*     1.875u, ws 2.67u and rref 25.1 kohm by the same formulas.
*   Unit source w = 0.5u, l = lu = 1u * 4.6875 uA / iu = 3.33u: the current density of
*     lvl_dac's unit (about 0.49 V of Vgs at tt). Its mismatch does not matter here: with
*     mismatch in trim_dac alone the offset at mid code was under 0.7 mV at the pads (l = 5u,
*     4 samples, the 6-bit design), against 23 mV rms from a dfe_sum and 11 mV from a slicer.
*   Switches w = ws = 0.5u * (16 iu) / 7.5 uA = 1.5u, l = 0.13u: 22.5 uA (16 units, the largest
*     element) at the density of the first sizing (x near 0.7 V at vddl = 1.14 V); small, so the
*     gate edges feed little charge (Cgd) into the emitter nodes against this DAC's small LSB.
*   rref = (2.5 V - 0.49 V) / (32 iu) = 44.7 kohm (0.49 V: Vgs of the mirror at tt, read from
*     the bench's vbn_v).
*   rdrv 60 kohm, rup 120 kohm, cdrv 15 fF: the edge above; each element draws vddl / 180 kohm
*     (about 6.7 uA) from vddl through the divider of its low gate.
*   Resistor fits (kit, tt): rppd w=0.5u R = 140.2 + 507.8*l[um]; rhigh w=0.5u R = 321 +
*   3238*l[um]; cap_cmim about 1.5 fF/um^2.
* Estimated wire loads: 5 fF on each emitter node (cw_sp, cw_sn).
.subckt trim_dac d0 d1 d2 d3 d4 d5 d6 it_p it_n vb vddl vcc vss params: ifs=180u
* unit current: ifs / 128 (the range, see Sizes and Instance parameter): 1.40625 uA at the default 180 uA
.param iu = {ifs/128}
* reference: R = (2.5 - 0.49)/(32*iu) = 44.7 kohm (0.49 V: Vgs of the mirror at tt); l = (R - 140.2)/507.8 um
.param lref = {((2.5 - 0.49)/(32*iu) - 140.2)/507.8*1e-6}
* unit source length: 1u * 4.6875u / iu (lvl_dac's current density), 3.33 um
.param lu = {1u*4.6875u/iu}
* switch width: 0.5u * (16*iu) / 7.5u (15 uA a um, as in the first sizing), 1.5 um
.param ws = {0.5u*16*iu/7.5u}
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
xrref vcc vbn vss rppd w=0.5u l={lref}
xmref vbn vbn vss vss sg13_lv_nmos w=0.5u l={lu} m=32 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xcref vbn vss cap_cmim w=26u l=26u
* ---- input inverters: d -> nb -> nt (d4..d6 -> a, b, c) ----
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
xi1n3 nb3 d3 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xi1p3 nb3 d3 vddl vddl sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xi2n3 nt3 nb3 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xi2p3 nt3 nb3 vddl vddl sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xi1n4 nb4 d4 vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xi1p4 nb4 d4 vddl vddl sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xi2n4 a nb4 vss vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xi2p4 a nb4 vddl vddl sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xi1n5 nb5 d5 vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xi1p5 nb5 d5 vddl vddl sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xi2n5 b nb5 vss vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xi2p5 b nb5 vddl vddl sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
xi1n6 nb6 d6 vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xi1p6 nb6 d6 vddl vddl sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xi2n6 c nb6 vss vss sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xi2p6 c nb6 vddl vddl sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
* ---- decoder: g_k is the complement of element k's steering bit ----
* binary elements 0..3: g = not d
xgn0 g0 nt0 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xgp0 g0 nt0 vddl vddl sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xgn1 g1 nt1 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xgp1 g1 nt1 vddl vddl sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xgn2 g2 nt2 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xgp2 g2 nt2 vddl vddl sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xgn3 g3 nt3 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xgp3 g3 nt3 vddl vddl sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* t1 = c|b|a: g4 = NOR3(a, b, c)
xg4na g4 a vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xg4nb g4 b vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xg4nc g4 c vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xg4pc g4k1 c vddl vddl sg13_lv_pmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u
xg4pb g4k2 b g4k1 vddl sg13_lv_pmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u
xg4pa g4 a g4k2 vddl sg13_lv_pmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u
* t2 = c|b: g5 = NOR2(b, c)
xg5nb g5 b vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xg5nc g5 c vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xg5pc g5k1 c vddl vddl sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xg5pb g5 b g5k1 vddl sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
* t3 = c|(b&a): g6 = AOI21
xg6nc g6 c vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xg6nb g6 b g6m vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xg6na g6m a vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xg6pa g6k a vddl vddl sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xg6pb g6k b vddl vddl sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xg6pc g6 c g6k vddl sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
* t4 = c: g7 = INV(c)
xg7n g7 c vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xg7p g7 c vddl vddl sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* t5 = c&(b|a): g8 = OAI21
xg8nc g8 c g8m vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xg8na g8m a vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xg8nb g8m b vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xg8pc g8 c vddl vddl sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xg8pa g8k a vddl vddl sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
xg8pb g8 b g8k vddl sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
* t6 = c&b: g9 = NAND2(b, c)
xg9nc g9 c g9m vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xg9nb g9m b vss vss sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xg9pb g9 b vddl vddl sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xg9pc g9 c vddl vddl sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* t7 = c&b&a: g10 = NAND3(a, b, c)
xg10nc g10 c g10m1 vss sg13_lv_nmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u
xg10nb g10m1 b g10m2 vss sg13_lv_nmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u
xg10na g10m2 a vss vss sg13_lv_nmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u
xg10pa g10 a vddl vddl sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xg10pb g10 b vddl vddl sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xg10pc g10 c vddl vddl sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
* ---- elements 0..10: driver (g -> u -> ub), gate divider and RC edges, switch pair, source ----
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
xsp0 sp dp0 x0 vss sg13_lv_nmos w={ws} l=0.13u ad={ws*0.34u} as={ws*0.34u} pd={2*ws+0.68u} ps={2*ws+0.68u}
xsn0 sn dn0 x0 vss sg13_lv_nmos w={ws} l=0.13u ad={ws*0.34u} as={ws*0.34u} pd={2*ws+0.68u} ps={2*ws+0.68u}
xcs0 x0 vbn vss vss sg13_lv_nmos w=0.5u l={lu} m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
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
xsp1 sp dp1 x1 vss sg13_lv_nmos w={ws} l=0.13u ad={ws*0.34u} as={ws*0.34u} pd={2*ws+0.68u} ps={2*ws+0.68u}
xsn1 sn dn1 x1 vss sg13_lv_nmos w={ws} l=0.13u ad={ws*0.34u} as={ws*0.34u} pd={2*ws+0.68u} ps={2*ws+0.68u}
xcs1 x1 vbn vss vss sg13_lv_nmos w=0.5u l={lu} m=2 ad=0.17p as=0.17p pd=1.68u ps=1.68u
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
xsp2 sp dp2 x2 vss sg13_lv_nmos w={ws} l=0.13u ad={ws*0.34u} as={ws*0.34u} pd={2*ws+0.68u} ps={2*ws+0.68u}
xsn2 sn dn2 x2 vss sg13_lv_nmos w={ws} l=0.13u ad={ws*0.34u} as={ws*0.34u} pd={2*ws+0.68u} ps={2*ws+0.68u}
xcs2 x2 vbn vss vss sg13_lv_nmos w=0.5u l={lu} m=4 ad=0.17p as=0.17p pd=1.68u ps=1.68u
* element 3 (d3, 8 units)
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
xsp3 sp dp3 x3 vss sg13_lv_nmos w={ws} l=0.13u ad={ws*0.34u} as={ws*0.34u} pd={2*ws+0.68u} ps={2*ws+0.68u}
xsn3 sn dn3 x3 vss sg13_lv_nmos w={ws} l=0.13u ad={ws*0.34u} as={ws*0.34u} pd={2*ws+0.68u} ps={2*ws+0.68u}
xcs3 x3 vbn vss vss sg13_lv_nmos w=0.5u l={lu} m=8 ad=0.17p as=0.17p pd=1.68u ps=1.68u
* element 4 (t1, 16 units)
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
xsp4 sp dp4 x4 vss sg13_lv_nmos w={ws} l=0.13u ad={ws*0.34u} as={ws*0.34u} pd={2*ws+0.68u} ps={2*ws+0.68u}
xsn4 sn dn4 x4 vss sg13_lv_nmos w={ws} l=0.13u ad={ws*0.34u} as={ws*0.34u} pd={2*ws+0.68u} ps={2*ws+0.68u}
xcs4 x4 vbn vss vss sg13_lv_nmos w=0.5u l={lu} m=16 ad=0.17p as=0.17p pd=1.68u ps=1.68u
* element 5 (t2, 16 units)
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
xsp5 sp dp5 x5 vss sg13_lv_nmos w={ws} l=0.13u ad={ws*0.34u} as={ws*0.34u} pd={2*ws+0.68u} ps={2*ws+0.68u}
xsn5 sn dn5 x5 vss sg13_lv_nmos w={ws} l=0.13u ad={ws*0.34u} as={ws*0.34u} pd={2*ws+0.68u} ps={2*ws+0.68u}
xcs5 x5 vbn vss vss sg13_lv_nmos w=0.5u l={lu} m=16 ad=0.17p as=0.17p pd=1.68u ps=1.68u
* element 6 (t3, 16 units)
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
xsp6 sp dp6 x6 vss sg13_lv_nmos w={ws} l=0.13u ad={ws*0.34u} as={ws*0.34u} pd={2*ws+0.68u} ps={2*ws+0.68u}
xsn6 sn dn6 x6 vss sg13_lv_nmos w={ws} l=0.13u ad={ws*0.34u} as={ws*0.34u} pd={2*ws+0.68u} ps={2*ws+0.68u}
xcs6 x6 vbn vss vss sg13_lv_nmos w=0.5u l={lu} m=16 ad=0.17p as=0.17p pd=1.68u ps=1.68u
* element 7 (t4, 16 units)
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
xsp7 sp dp7 x7 vss sg13_lv_nmos w={ws} l=0.13u ad={ws*0.34u} as={ws*0.34u} pd={2*ws+0.68u} ps={2*ws+0.68u}
xsn7 sn dn7 x7 vss sg13_lv_nmos w={ws} l=0.13u ad={ws*0.34u} as={ws*0.34u} pd={2*ws+0.68u} ps={2*ws+0.68u}
xcs7 x7 vbn vss vss sg13_lv_nmos w=0.5u l={lu} m=16 ad=0.17p as=0.17p pd=1.68u ps=1.68u
* element 8 (t5, 16 units)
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
xsp8 sp dp8 x8 vss sg13_lv_nmos w={ws} l=0.13u ad={ws*0.34u} as={ws*0.34u} pd={2*ws+0.68u} ps={2*ws+0.68u}
xsn8 sn dn8 x8 vss sg13_lv_nmos w={ws} l=0.13u ad={ws*0.34u} as={ws*0.34u} pd={2*ws+0.68u} ps={2*ws+0.68u}
xcs8 x8 vbn vss vss sg13_lv_nmos w=0.5u l={lu} m=16 ad=0.17p as=0.17p pd=1.68u ps=1.68u
* element 9 (t6, 16 units)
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
xsp9 sp dp9 x9 vss sg13_lv_nmos w={ws} l=0.13u ad={ws*0.34u} as={ws*0.34u} pd={2*ws+0.68u} ps={2*ws+0.68u}
xsn9 sn dn9 x9 vss sg13_lv_nmos w={ws} l=0.13u ad={ws*0.34u} as={ws*0.34u} pd={2*ws+0.68u} ps={2*ws+0.68u}
xcs9 x9 vbn vss vss sg13_lv_nmos w=0.5u l={lu} m=16 ad=0.17p as=0.17p pd=1.68u ps=1.68u
* element 10 (t7, 16 units)
xun10 u10 g10 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xup10 u10 g10 vddl vddl sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xbn10 ub10 u10 vss vss sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
xbp10 ub10 u10 vddl vddl sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
xrdp10 u10 dp10 vss rhigh w=0.5u l={ldrv}
xrup10 vddl dp10 vss rhigh w=0.5u l={lup}
xrdn10 ub10 dn10 vss rhigh w=0.5u l={ldrv}
xrun10 vddl dn10 vss rhigh w=0.5u l={lup}
xcdp10 dp10 vss cap_cmim w=3.2u l=3.2u
xcdn10 dn10 vss cap_cmim w=3.2u l=3.2u
xsp10 sp dp10 x10 vss sg13_lv_nmos w={ws} l=0.13u ad={ws*0.34u} as={ws*0.34u} pd={2*ws+0.68u} ps={2*ws+0.68u}
xsn10 sn dn10 x10 vss sg13_lv_nmos w={ws} l=0.13u ad={ws*0.34u} as={ws*0.34u} pd={2*ws+0.68u} ps={2*ws+0.68u}
xcs10 x10 vbn vss vss sg13_lv_nmos w=0.5u l={lu} m=16 ad=0.17p as=0.17p pd=1.68u ps=1.68u
* ---- fixed unit on it_n (mid-code zero) ----
xswh sn vddl xh vss sg13_lv_nmos w={ws} l=0.13u ad={ws*0.34u} as={ws*0.34u} pd={2*ws+0.68u} ps={2*ws+0.68u}
xcsh xh vbn vss vss sg13_lv_nmos w=0.5u l={lu} m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
.ends trim_dac
