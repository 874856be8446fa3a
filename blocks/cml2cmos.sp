* cml2cmos: CML level A (vcc domain) to rail-to-rail 0..vddl CMOS, non-inverting
*
* Ports: in_p in_n (CML level A: each side vcc .. vcc - 0.3 V, common mode vcc - 0.15 V),
*        out (CMOS, 0..vddl, high when in_p > in_n), vb (tail-bias line), vcc vddl vss.
*
* Topology
*  1. Emitter followers q1/q2 (npn13G2 Nx=1, collectors on vcc) buffer the cml_latch outputs;
*     their base current (under 0.3 uA) does not load the latch's 375 ohm resistors.
*  2. Level shift: a resistor rs (rppd) from each emitter ep/en down to lp/ln, carrying a constant
*     current from an lv NMOS sink (ms_p/ms_n). The shift is I*rs = 6 * Iref * rs with
*     Iref = (vb - Vbe)/rre, so it is a ratio of two rppd resistors times the 0.25..0.33 V that vb
*     leaves across rre: about 1.0 V at every corner. No attenuation: lp/ln keep the full 0.3 V
*     swing per side. lp/ln common mode: 0.53 V at tt, 0.34 V at ss_cold (low vcc, high Vbe),
*     up to 0.62 V at ff_cold; all of it inside the PMOS pair's input range.
*     cs (cap_cmim, about 24 fF) across each rs is a speed-up capacitor: lp/ln carry about 9 fF,
*     so edges pass with 0.7..0.8 of their step at once and the rest through rs within ~0.1 ns.
*  3. Bias: qr (npn13G2, base on vb) with rre = 25 kohm sinks Iref = 10..13 uA from the
*     diode-connected lv PMOS mpr; mpm mirrors it 1:1 into the NMOS diode mnd, whose gate gb sets
*     the two sinks (6:1, about 75 uA each, also the emitter-follower current); mpt mirrors mpr
*     5:1 as the tail of the input pair (about 60 uA). L = 0.5 um / 0.3 um for mirror accuracy.
*     mpr is wide (12/0.3 um) so that its Vsg stays near Vth and qr keeps Vce >= 0.3 V at ss_cold.
*  4. lv PMOS differential pair mp1/mp2 (2/0.13 um) with an NMOS current-mirror load mn1/mn2
*     (1/0.13 um): a PMOS pair because lp/ln sit at 0.34..0.62 V, low in the 1.14..1.26 V rail.
*     Single-ended output o (non-inverting: in_p high -> ln low -> mp2 on -> o high).
*  5. sg13g2_inv_1 then sg13g2_inv_4 square o up and drive the clock net (ten inv_1 inputs plus
*     about 40 fF of wire in the slice) with ~50 ps edges.
*
* Currents (tt): vcc 0.17 mA (two followers/sinks 2 x 75 uA, reference 12 uA);
*   vddl static 0.09 mA (reference and mirror 2 x 12 uA, tail 60 uA) plus the inverters' switching
*   current: 0.22 mA in all when the clock instance toggles at 1.25 GHz into its load.
* Swing: in 0.3 V per side; lp/ln 0.25 V per side; o about 0.1..1.0 V; out 0..vddl.
* Voltages: only q1, q2, qr and the resistors rs / caps cs see nodes above vddl. In operation lp/ln
*   stay below 0.9 V (lv MOS gates and drains below 1.32 V). If vcc comes up while vddl is still
*   off, the sinks are off and lp/ln follow ep/en (about 1.6 V): bring vddl up with or before vcc.
* vb: the block's only use of vb is qr's base; it draws under 0.1 uA from it.
.subckt cml2cmos in_p in_n out vb vcc vddl vss
* emitter followers
xq1 vcc in_p ep vss npn13G2 Nx=1
xq2 vcc in_n en vss npn13G2 Nx=1
* level-shift resistors (23 um / 0.5 um rppd, about 12 kohm) with speed-up capacitors
xrsp ep lp vss rppd w=0.5u l=23u
xrsn en ln vss rppd w=0.5u l=23u
xcsp ep lp cap_cmim w=4u l=4u
xcsn en ln cap_cmim w=4u l=4u
* constant-current sinks, 6 x the reference
xmsp lp gb vss vss sg13_lv_nmos w=3u l=0.5u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
xmsn ln gb vss vss sg13_lv_nmos w=3u l=0.5u ng=1 ad=1.02p as=1.02p pd=6.68u ps=6.68u
* reference: Iref = (vb - Vbe) / rre, rre = 47 um / 0.5 um rppd (about 25 kohm)
xqr nr vb er vss npn13G2 Nx=1
xrre er vss vss rppd w=0.5u l=47u
xmpr nr nr vddl vddl sg13_lv_pmos w=12u l=0.3u ng=2 ad=2.04p as=2.04p pd=14.68u ps=14.68u
xmpm gb nr vddl vddl sg13_lv_pmos w=12u l=0.3u ng=2 ad=2.04p as=2.04p pd=14.68u ps=14.68u
xmnd gb gb vss vss sg13_lv_nmos w=0.5u l=0.5u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
* PMOS input pair, tail 5 x Iref, NMOS mirror load
xmpt pt nr vddl vddl sg13_lv_pmos w=60u l=0.3u ng=12 ad=10.2p as=10.2p pd=70.7u ps=70.7u
xmp1 a lp pt vddl sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmp2 o ln pt vddl sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xmn1 a a vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmn2 o a vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* output: two standard-cell inverters
xi1 o1 o vddl vss sg13g2_inv_1
xi2 out o1 vddl vss sg13g2_inv_4
.ends cml2cmos
