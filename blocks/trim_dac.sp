* trim_dac: 6-bit segmented lv NMOS current-steering DAC under npn13G2 cascodes: a slicer's
* offset trim.
*
* Ports: d0 d1 d2 d3 d4 d5 it_p it_n vb vddl vcc vss
*   d0..d5: code, CMOS 0 / vddl, LSB first. Each port drives one inverter (2 to 4 fF).
*   it_p, it_n: current sinks from a slicer's preamplifier output nodes (its it_p / it_n pins, level A,
*   about vcc - 0.1 V in the block bench).
*   vb: not used (the DAC's reference comes from vcc through an rppd resistor, see Bias).
*   Offset binary: I(it_p) - I(it_n) = (code - 32) * LSB, LSB = 2*Iu = 2.8125 uA differential
*   at the design value (range -90 uA at code 0 to +87.2 uA at code 63). With the slicer's
*   threshold shift (about 0.38 mV/uA at tt) that is about +-35 mV of threshold at the
*   slicer's input at tt, 1.1 mV a step (the bench prints trim_v per code), about +-65 mV
*   and 2.0 mV a step referred to the pads (0.54 V/V from the pads to the slicer's input at
*   CTLE code 37/37). A higher code sinks more from it_p and raises the slicer's threshold.
*   Range: the trim takes what os_dac leaves on its slicer, half the difference of the two
*   summer paths (dfe_sum and slicer preamplifier mismatch) on the data slicers, and that
*   plus the error slicer's own preamplifier on the error slicer: 16.5 and 20.6 mV rms at the
*   pads over 29 of signoff's 30 tt mismatch samples, 40 mV at most (the failures record,
*   attempt 2 of the offset row), where the old +-60 uA reached +-44 mV. +-90 uA is 3.2 sigma
*   of the error slicer's share and 3.9 sigma of a data slicer's, with a step (2.0 mV at the
*   pads) that leaves the trimmed offset well under the 6 mV asked for. On the error slicer
*   the trim adds to lvl_dac's 0.70 mA on the same loads: with both at their end codes the
*   same way the preamplifier's weak side keeps (ipre - I)/2, about 0.065 mA of its 0.9 mA
*   tail at tt (0.08 mA with the old trim range; an estimate, not simulated).
* Instance parameter: ifs, the full-scale steered current (default 90 uA: the even and odd slicers'
*   trims, xtre and xtro in parents/dfe.sp, are the design above). The error slicer's instance (xtrx)
*   sets ifs = 160u. Why: its preamplifier (1.6 mA, rdg 300 ohm, rlp 120 ohm, for the level DAC,
*   blocks/slicer.sp) moves its threshold by rdg + 2 Vt/ipre = 332 ohm a uA at tt (350 ohm on a data
*   slicer), so 90 uA reached only about +-30 mV at the summer, +-63 mV at the pads (1.99 mV a code
*   at the pads, fitted over the 27 samples that did not rail in the clean-clone sign-off run at
*   9b2d03f, tt, schematic). And its own offset is larger: what its trim has to take (its pretrim
*   offset less the os correction and the even slicer's residual) spread -82.0 to +73.6 mV at the
*   pads over the 29 samples of that run with figures, -9.3 mV mean, 33.2 mV sigma; samples 19 and 28
*   railed at code 0 and 63 and trimmed to 20.8 and 12.0 mV. (A likely reason, not measured: the
*   master's own input-pair offset reaches the summer divided by the preamplifier's gain, about 0.33
*   here against 0.52 on a data slicer.) The range asked for: the mean plus 3 sigma, about 109 mV at
*   the pads, and at least 1.3 times the worst sample; ifs = 90 uA * 110/63 = about 157 uA, taken as
*   160 uA (iu = 2.5 uA). The block bench (benches/blocks/trim_dac.sp, instance x, into the error
*   slicer with lvl_dac at mid code) reads -61.0 to +57.3 mV at the slicer's input at tt (-53.5 to
*   +49.6 mV at ss_cold, the smallest; -66.0 to +62.3 mV at ff_cold), so about -113 to +106 mV at the
*   pads at tt: 1.38 times sample 19's -82 mV and 1.44 times sample 28's +73.6 mV (about -99 to
*   +92 mV at ss_cold). A step is about 3.5 mV at the pads, so the loop's end code (within a code of
*   the best) leaves at most about 1.5 steps, 5.3 mV, under the 6 mV asked for. Every size that follows from iu scales
*   with it (lu and ws keep the current density, rref keeps 32 iu), so the design is the same one
*   at another current. On the error slicer's loads: the level's 0.70 mA and 0.16 mA of trim the
*   same way leave the preamplifier's weak side (1.6 - 0.86)/2 = 0.37 mA (0.41 mA with the old
*   trim), and the loads carry at most about 2.7 mA, 0.32 V below vcc (an estimate from the currents).
*
* Topology: 64 units of Iu = 1.40625 uA, each always on; the code steers each unit to it_p or
*   it_n, so I(it_p) + I(it_n) = 64 Iu = 90 uA at every code. Segmented:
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
*   side carries no steered current (code 0 or 63, or at power-up before vbn is up).
* Current: 90 uA steered (ifs; 160 uA on the error slicer) plus about 24 uA of bleed, both from the
*   load nodes; 100 uA divider and 45 uA reference (ifs / 2; 80 uA on the error slicer) from vcc; vddl: 10 x 6.7 uA = 67 uA in the gate dividers plus
*   the drivers' switching. The wider range costs 45 uA from vcc a DAC (0.11 mW).
* Swing: none of its own; the outputs are current sinks into the slicer's preamplifier output nodes (its it_p / it_n).
* Sizes:
*   iu = ifs / 64 = 1.40625 uA at the default 90 uA (the range above); 2.5 uA at 160 uA, where lu is
*     1.875u, ws 1.33u and rref 25.1 kohm by the same formulas.
*   Unit source w = 0.5u, l = lu = 1u * 4.6875 uA / iu = 3.33u: the current density of
*     lvl_dac's unit (about 0.49 V of Vgs at tt). Its mismatch does not matter here: with
*     mismatch in trim_dac alone the offset at mid code was under 0.7 mV at the pads (l = 5u,
*     4 samples), against 23 mV rms from a dfe_sum and 11 mV from a slicer.
*   Switches w = ws = 0.5u * (8 iu) / 7.5 uA = 0.75u, l = 0.13u: 11.25 uA (8 units) at the
*     density of the first sizing (x near 0.7 V at vddl = 1.14 V); small, so the gate edges
*     feed little charge (Cgd) into the emitter nodes against this DAC's small LSB.
*   rref = (2.5 V - 0.49 V) / (32 iu) = 44.7 kohm (0.49 V: Vgs of the mirror at tt, read from
*     the bench's vbn_v).
*   rdrv 60 kohm, rup 120 kohm, cdrv 15 fF: the edge above; each element draws vddl / 180 kohm
*     (about 6.7 uA) from vddl through the divider of its low gate.
*   Resistor fits (kit, tt): rppd w=0.5u R = 140.2 + 507.8*l[um]; rhigh w=0.5u R = 321 +
*   3238*l[um]; cap_cmim about 1.5 fF/um^2.
* Estimated wire loads: 5 fF on each emitter node (cw_sp, cw_sn).
.subckt trim_dac d0 d1 d2 d3 d4 d5 it_p it_n vb vddl vcc vss params: ifs=90u
* unit current: ifs / 64 (the range, see Sizes and Instance parameter): 1.40625 uA at the default 90 uA
.param iu = {ifs/64}
* reference: R = (2.5 - 0.49)/(32*iu) = 44.7 kohm (0.49 V: Vgs of the mirror at tt); l = (R - 140.2)/507.8 um
.param lref = {((2.5 - 0.49)/(32*iu) - 140.2)/507.8*1e-6}
* unit source length: 1u * 4.6875u / iu (lvl_dac's current density), 3.33 um
.param lu = {1u*4.6875u/iu}
* switch width: 0.5u * (8*iu) / 7.5u (15 uA a um, as in the first sizing), 0.75 um
.param ws = {0.5u*8*iu/7.5u}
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
xsp3 sp dp3 x3 vss sg13_lv_nmos w={ws} l=0.13u ad={ws*0.34u} as={ws*0.34u} pd={2*ws+0.68u} ps={2*ws+0.68u}
xsn3 sn dn3 x3 vss sg13_lv_nmos w={ws} l=0.13u ad={ws*0.34u} as={ws*0.34u} pd={2*ws+0.68u} ps={2*ws+0.68u}
xcs3 x3 vbn vss vss sg13_lv_nmos w=0.5u l={lu} m=8 ad=0.17p as=0.17p pd=1.68u ps=1.68u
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
xsp4 sp dp4 x4 vss sg13_lv_nmos w={ws} l=0.13u ad={ws*0.34u} as={ws*0.34u} pd={2*ws+0.68u} ps={2*ws+0.68u}
xsn4 sn dn4 x4 vss sg13_lv_nmos w={ws} l=0.13u ad={ws*0.34u} as={ws*0.34u} pd={2*ws+0.68u} ps={2*ws+0.68u}
xcs4 x4 vbn vss vss sg13_lv_nmos w=0.5u l={lu} m=8 ad=0.17p as=0.17p pd=1.68u ps=1.68u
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
xsp5 sp dp5 x5 vss sg13_lv_nmos w={ws} l=0.13u ad={ws*0.34u} as={ws*0.34u} pd={2*ws+0.68u} ps={2*ws+0.68u}
xsn5 sn dn5 x5 vss sg13_lv_nmos w={ws} l=0.13u ad={ws*0.34u} as={ws*0.34u} pd={2*ws+0.68u} ps={2*ws+0.68u}
xcs5 x5 vbn vss vss sg13_lv_nmos w=0.5u l={lu} m=8 ad=0.17p as=0.17p pd=1.68u ps=1.68u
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
xsp6 sp dp6 x6 vss sg13_lv_nmos w={ws} l=0.13u ad={ws*0.34u} as={ws*0.34u} pd={2*ws+0.68u} ps={2*ws+0.68u}
xsn6 sn dn6 x6 vss sg13_lv_nmos w={ws} l=0.13u ad={ws*0.34u} as={ws*0.34u} pd={2*ws+0.68u} ps={2*ws+0.68u}
xcs6 x6 vbn vss vss sg13_lv_nmos w=0.5u l={lu} m=8 ad=0.17p as=0.17p pd=1.68u ps=1.68u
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
xsp7 sp dp7 x7 vss sg13_lv_nmos w={ws} l=0.13u ad={ws*0.34u} as={ws*0.34u} pd={2*ws+0.68u} ps={2*ws+0.68u}
xsn7 sn dn7 x7 vss sg13_lv_nmos w={ws} l=0.13u ad={ws*0.34u} as={ws*0.34u} pd={2*ws+0.68u} ps={2*ws+0.68u}
xcs7 x7 vbn vss vss sg13_lv_nmos w=0.5u l={lu} m=8 ad=0.17p as=0.17p pd=1.68u ps=1.68u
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
xsp8 sp dp8 x8 vss sg13_lv_nmos w={ws} l=0.13u ad={ws*0.34u} as={ws*0.34u} pd={2*ws+0.68u} ps={2*ws+0.68u}
xsn8 sn dn8 x8 vss sg13_lv_nmos w={ws} l=0.13u ad={ws*0.34u} as={ws*0.34u} pd={2*ws+0.68u} ps={2*ws+0.68u}
xcs8 x8 vbn vss vss sg13_lv_nmos w=0.5u l={lu} m=8 ad=0.17p as=0.17p pd=1.68u ps=1.68u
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
xsp9 sp dp9 x9 vss sg13_lv_nmos w={ws} l=0.13u ad={ws*0.34u} as={ws*0.34u} pd={2*ws+0.68u} ps={2*ws+0.68u}
xsn9 sn dn9 x9 vss sg13_lv_nmos w={ws} l=0.13u ad={ws*0.34u} as={ws*0.34u} pd={2*ws+0.68u} ps={2*ws+0.68u}
xcs9 x9 vbn vss vss sg13_lv_nmos w=0.5u l={lu} m=8 ad=0.17p as=0.17p pd=1.68u ps=1.68u
* ---- fixed unit on it_n (mid-code zero) ----
xswh sn vddl xh vss sg13_lv_nmos w={ws} l=0.13u ad={ws*0.34u} as={ws*0.34u} pd={2*ws+0.68u} ps={2*ws+0.68u}
xcsh xh vbn vss vss sg13_lv_nmos w=0.5u l={lu} m=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
.ends trim_dac
