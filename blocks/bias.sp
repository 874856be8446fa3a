* bias: tail-bias line vb and input common mode vcm for the ilinkctlerx slice.
*
* Ports: iref vb vcm vcc vddl vss
*   iref  100 uA reference current entering the block (from a current source tied to vcc).
*         The node sits at vb + Vbe(q2): 1.81 V at tt, 1.98 V at ss_cold, 1.91 V at ff_cold,
*         1.65 V at ss_hot with no load on vb. The reference source therefore works with
*         vcc - v(iref) of headroom, the least with 0.5 mA more on vb (q2's Vbe up): 0.64 V at
*         tt, 0.66 V at ss_hot, 0.68 V at ff_cold and 0.35 V at ss_cold, the least (low supply,
*         high Vbe); the block bench prints it as iref_headroom_v.
*   vb    Vbe(npn13G2 Nx=1 at 100 uA) + 0.25 V: about 1.04 V at tt, 1.13 V at ss_cold, 1.07 V
*         at ff_cold, 0.98 V at ss_hot. A tail (npn13G2, base on vb, emitter resistor RE to
*         vss) carries I = (vb - Vbe(I))/RE: RE = 160 ohm (rppd) gives 1 mA.
*   vcm   0.86 * vcc, i.e. vcc - 0.35 V (2.15 V at tt), the termination's common mode.
*   vddl  not used (the block draws nothing from it).
*
* Topology:
*   Reference: q1 (npn13G2 Nx=1) with r1 = 2.5 kohm rppd in its emitter; the 100 uA forced into
*   its collector makes its base vb = Vbe(100 uA) + 0.25 V. The emitter resistor is rppd, the
*   type used for every tail's RE, so a tail's current I = 100 uA * r1/RE + (Vbe terms) does
*   not move with the sheet-resistance corner.
*   Beta helper: q2 (npn13G2 Nx=2) emitter follower from the collector node of q1 drives vb,
*   so the tails' base currents (about 57 mA / beta, up to 0.5 mA) come from vcc through q2,
*   not from the reference. The loop q1 -> iref node -> q2 -> vb holds vb: a 0.5 mA change
*   of load moves q2's base current by 0.5 mA/beta, which q1 supplies with a vb change of
*   (0.5 mA/beta) * (r1 + 1/gm1), a few mV.
*   rc1 (5 kohm) in q1's collector takes 0.5 V off q1's Vce (Vbe1 + Vbe2 would be 1.6 V
*   without it): Vce(q1) = Vbe1 + Vbe2 - 0.5 V, 1.06 V at tt, 1.24 V at ff_cold, 0.82 V at
*   ss_hot; its Vbc = 0.5 V - Vbe2 is negative at every corner.
*   q2's collector: rc2 = 500 ohm to vcc, and rx = 8 kohm from q2's collector node nc2 to vss.
*   Vce(q2) = vcc - vb - rc2 * (I(rbl) + v(nc2)/rx + I(load)). With no load the drop across
*   rc2 is 0.5 kohm * (0.1 mA + 0.3 mA) = 0.2 V, which holds Vce(q2) at 1.34 V at ff_cold
*   (vcc - vb is 1.55 V there, over the 1.4 V limit); with the 0.5 mA of the largest tail base
*   current the drop grows by only rc2 * 0.5 mA = 0.25 V, so q2 keeps 0.80 V at ss_cold
*   (Vbc 0.09 V, 0.6 V below the kit device's saturation knee there: out of saturation).
*   The current for that drop is drawn by rx beside q2, not through it, so q2's Vbe and with
*   it the iref node's headroom stay where they were.
*   rbl (10 kohm, 0.1 mA) keeps q2 biased with no load.
*   Compensation: cc (0.5 pF MIM) on the iref node makes it the dominant pole (loop unity gain
*   near 120 MHz); the vb pole (gm2/cvb, above 300 MHz at the 0.1 mA bleed) lies above it.
*   Decoupling: cvb, one 38x38 um MIM capacitor (about 2.2 pF) from vb to vss, with the tails'
*   own base capacitance (about 1 pF) beside it.
*   Start-up: the 100 uA reference charges cc to about 1.9 V in about 10 ns, and the divider
*   settles vcm (with rx_term's 4 pF) with a 2.3 ns time constant.
*   Common mode: rppd divider rt = 350 ohm (vcc to vcm), rb = 2.15 kohm (vcm to vss),
*   1 mA, vcm = rb/(rt + rb) * vcc = 0.86 * vcc; Thevenin 300 ohm, decoupled by cvcm, one
*   50x50 um MIM capacitor (about 3.7 pF) plus rx_term's 4 pF.
*
* Current: 0.1 mA reference + 0.1 mA bleed + 0.3 mA through rx + 1 mA divider = 1.5 mA from
* vcc at tt (plus the tails' base currents, which pass through q2 and belong to the tails);
* nothing from vddl.
* Sizes: resistor lengths from R and the kit's rppd fit at tt (R = heads + sheet * l):
*   w = 0.5 um: R = 140.3 + 507.8 * l[um] ohm; w = 1 um: 70.1 + 256.9 * l[um];
*   w = 2 um: 35.1 + 129.2 * l[um]. MIM sides from C = 1.5 fF/um2 * s^2 + 0.16 fF/um * s
*   (area and perimeter terms of cap_cmim, square plates).
.subckt bias iref vb vcm vcc vddl vss
* r1 = (vb - Vbe1)/Iref = 0.25 V / 100 uA = 2.5 kohm, w = 1 um: l = (2500 - 70.1)/256.9 um
.param l_r1 = 9.46u
* rc1 = 0.5 V / 100 uA = 5 kohm, w = 0.5 um: l = (5000 - 140.3)/507.8 um
.param l_rc1 = 9.57u
* rc2 = 500 ohm (0.2 V / 0.4 mA with no load), w = 1 um: l = (500 - 70.1)/256.9 um
.param l_rc2 = 1.67u
* rx = v(nc2)/0.3 mA = 2.4 V / 0.3 mA = 8 kohm, w = 0.5 um: l = (8000 - 140.3)/507.8 um
.param l_rx = 15.48u
* rbl = vb / 0.1 mA = 10 kohm, w = 0.5 um: l = (10000 - 140.3)/507.8 um
.param l_rbl = 19.42u
* rt = Rth/0.86 = 350 ohm, w = 2 um: l = (350 - 35.1)/129.2 um
.param l_rt = 2.44u
* rb = Rth/0.14 = 2.15 kohm, w = 2 um: l = (2150 - 35.1)/129.2 um
.param l_rb = 16.37u
* cc = 0.5 pF: s = 18.3 um gives 1.5*18.3^2 + 0.16*18.3 = 505 fF
.param s_cc = 18.3u
* cvb = 2.2 pF: s = 38 um gives 1.5*38^2 + 0.16*38 = 2172 fF
.param s_cvb = 38u
* cvcm = 3.7 pF: s = 50 um gives 1.5*50^2 + 0.16*50 = 3758 fF
.param s_cm = 50u
xq1 nc1 vb e1 vss npn13G2 Nx=1
xr1 e1 vss vss rppd w=1u l={l_r1}
xrc1 iref nc1 vss rppd w=0.5u l={l_rc1}
xq2 nc2 iref vb vss npn13G2 Nx=2
xrc2 vcc nc2 vss rppd w=1u l={l_rc2}
xrx nc2 vss vss rppd w=0.5u l={l_rx}
xrbl vb vss vss rppd w=0.5u l={l_rbl}
xcc iref vss cap_cmim w={s_cc} l={s_cc}
xcvb vb vss cap_cmim w={s_cvb} l={s_cvb}
xrt vcc vcm vss rppd w=2u l={l_rt}
xrb vcm vss vss rppd w=2u l={l_rb}
xcm vcm vss cap_cmim w={s_cm} l={s_cm}
.ends bias
