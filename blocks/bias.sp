* bias: tail-bias line vb and input common mode vcm for the ilinkctlerx slice.
*
* Ports: iref vb vcm vcc vddl vss
*   iref  100 uA reference current entering the block (from a current source tied to vcc;
*         the node sits at vb + Vbe(Q2), about 1.9 V at tt, so the source needs about 0.5 V
*         of headroom below vcc).
*   vb    Vbe(npn13G2 Nx=1 at 100 uA) + 0.25 V: about 1.04 V at tt, 1.11 V at -40 C, 0.93 V
*         at 125 C. A tail (npn13G2, base on vb, emitter resistor RE to vss) carries
*         I = (vb - Vbe(I))/RE: RE = 160 ohm (rppd) gives 1 mA.
*   vcm   vcc - 0.35 V (2.15 V at tt), the termination's common mode.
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
*   without it); rc2 (1 kohm) in q2's collector keeps q2's Vce (vcc - vb, 1.55 V at ff_cold)
*   under 1.5 V. rbl (10 kohm, 0.1 mA) keeps q2 biased with no load.
*   Compensation: cc (0.5 pF MIM) on the iref node makes it the dominant pole (loop unity gain
*   near 120 MHz); the vb pole (gm2/cvb, above 300 MHz at the 0.1 mA bleed) lies above it.
*   Decoupling: cvb, one 38x38 um MIM capacitor (about 2.2 pF) from vb to vss, with the tails'
*   own base capacitance (about 1 pF) beside it.
*   Start-up: the 100 uA reference charges cc to about 1.9 V in about 10 ns, and the divider
*   settles vcm (with rx_term's 4 pF) with a 2.3 ns time constant: cc, cvb and the divider
*   were first 10 times and 4 times slower (5 pF, 22 pF, 1.2 kohm), which kept vb from
*   settling for about 95 ns after power-up (docs/failures.md).
*   Common mode: rppd divider rt = 350 ohm (vcc to vcm), rb = 2.15 kohm (vcm to vss),
*   1 mA, vcm = 0.86 * vcc; Thevenin 300 ohm, decoupled by cvcm, one 50x50 um MIM capacitor
*   (about 3.7 pF) plus rx_term's 4 pF.
*
* Current: 0.1 mA reference + 0.1 mA bleed + 1 mA divider = 1.2 mA from vcc (plus the
* tails' base currents, which pass through q2 and belong to the tails); nothing from vddl.
* Resistor sizes from kit fits (tt): rppd w=1u: R = 70.1 + 256.9*l[um] ohm;
* w=0.5u: R = 140.2 + 507.8*l[um] ohm; w=20u: R = 3.5 + 12.99*l[um] ohm.
.subckt bias iref vb vcm vcc vddl vss
xq1 nc1 vb e1 vss npn13G2 Nx=1
xr1 e1 vss vss rppd w=1u l=9.46u
xrc1 iref nc1 vss rppd w=0.5u l=9.57u
xq2 nc2 iref vb vss npn13G2 Nx=2
xrc2 vcc nc2 vss rppd w=1u l=3.62u
xrbl vb vss vss rppd w=0.5u l=19.42u
xcc iref vss cap_cmim w=18.3u l=18.3u
xcvb vb vss cap_cmim w=38u l=38u
xrt vcc vcm vss rppd w=2u l=2.45u
xrb vcm vss vss rppd w=2u l=16.46u
xcm vcm vss cap_cmim w=50u l=50u
.ends bias
