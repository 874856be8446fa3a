* ctle1: first CTLE stage of the ilinkctlerx input, an RC-degenerated npn13G2 pair.
*
* Ports: in_p in_n out_p out_n rs0 rs1 rs2 cs0 cs1 cs2 vb vcc vddl vss
*   in_p/in_n: from the pads (rx_term), common mode vcm = vcc - 0.35 V.
*   out_p/out_n: level A (resistor loads to vcc), common mode vcc - 0.25 V at tt.
*   Non-inverting: in_p's device has its collector on out_n.
*   rs2..rs0, cs2..cs0: CMOS codes (0 or vddl), LSB first. A higher code gives more
*   boost in both arrays: rs = 7 leaves only the fixed degeneration resistor (largest Rs,
*   lowest DC gain), rs = 0 closes all three resistor branches; cs = 7 adds all three
*   capacitor branches (lowest zero), cs = 0 leaves only the switches' parasitics.
*   vddl is not drawn from (the codes drive the switch gates directly).
*
* Topology: npn13G2 pair xq1/xq2, one tail per side (xqt1/xqt2, base on vb, emitter
*   resistor RE to vss). Between the emitters ep/en: a fixed resistor rs0 in parallel with
*   three switched resistor branches (R/2, sg13_hv_pmos, R/2; the switch sits at the
*   branch's differential virtual ground) and three switched capacitor branches
*   (cap_cmim 2C, sg13_lv_nmos, cap_cmim 2C). Resistor loads RL to vcc.
*   Stage gain A(s) = RL / (re + Z(s)/2), Z = Rs || 1/(s Cs): zero at 1/(2 pi Rs Cs),
*   pole at the zero times (1 + Rs/(2 re)), output pole RL * C(out).
* Switches:
*   The emitters sit at vcm - Vbe, 1.20 V at tt and 1.29 V at ff_cold at rest (the block
*   bench's ctle1_emitter_v_op), about 0.2 V higher at the peak of 0.8 Vppd at the pads: above
*   the 1.32 V limit of sg13_lv, and an NMOS with its gate at vddl can't pass that level;
*   the resistor switches are therefore sg13_hv_pmos, gate on the code (0 = on), n-well
*   tied to one of its own terminals, about 12 kohm*um of on-resistance at Vgs = -1.3 V.
*   Each branch counts its switch (a third of the branch) in its resistance.
*   The capacitor branches are DC-isolated by their capacitors: their switch nodes are held
*   at vss by rhigh resistors (w = 0.5 um, l = 8 um: 26.2 kohm at tt, large against the
*   branch's reactance above 100 MHz), so the switches are sg13_lv_nmos with the gate on the
*   code (vddl = on): at DC their terminals sit at vss and the gate at 0 or vddl (at most
*   1.26 V, under the 1.32 V of sg13_lv); the emitters' signal reaches the switch nodes
*   through the capacitors (the block bench's check of these voltages is DC only).
* Device voltages (block bench, codes 0/37/63, 0.8 Vppd at the pads, four corners): npn13G2
*   Vce 0.67 to 1.395 V, the largest on an input device at code 0 at ff_cold (its base low,
*   its collector near vcc), 5 mV under the 1.4 V limit; Vbc at most 0.33 V (ss_cold), at
*   least 0.21 V under the kit device's saturation knee at every corner (ss_hot the least).
* Bias: 2 x 2.5 mA from vcc at tt (about 5.2 mA with the bias block's vb = 1.04 V).
* Swing: with ctle2 and ugbuf behind it (the ctle bench), 1 dB compression at 0.94 Vppd
*   differential at the pads at code 0 (tt; 0.77 Vppd at ff_cold) and 1.3 Vppd or more at
*   codes 37 and 63; output common mode vcc - 2.5 mA * RL.
* Sizes (resistor lengths from R and the kit's rppd fit at tt, R = heads + sheet * l:
*   w = 2 um: 35.1 + 129.2 * l[um] ohm; w = 6 um: 11.7 + 43.24 * l[um]; MIM sides from the
*   area term, s = sqrt(2C / 1.5 fF/um2), the perimeter adding 1 to 2 fF per capacitor):
*   xq1/xq2 Nx=1: 2.5 mA is at the fT peak of one emitter; the smallest device keeps the
*     input capacitance (Cbc plus Cbe bootstrapped by the degeneration) low for the return
*     loss with the 200 fF pad and the ESD.
*   RL = 100 ohm (rppd w=6u): 2.5 mA * 100 ohm = 0.25 V below vcc; RL/re sets the largest
*     high-frequency gain (about 19 dB before degeneration).
*   RE = (vb - Vbe(2.5 mA, Nx=2))/2.5 mA = (1.04 - 0.895) V / 2.5 mA = 58 ohm (rppd w=6u),
*     tails Nx=2: 2.5 mA per side at vb = 1.04 V.
*   rs0 = 329 ohm: rs = 7, DC gain of the stage about -6.5 dB.
*   Resistor branches 1.9k, 0.96k, 0.48k ohm total (rppd 2 x 608, 2 x 304, 2 x 152 ohm plus
*     hv PMOS of 20/40/80 um): binary conductance steps, Rs about 150 ohm at rs = 0 (about
*     -2 dB). The block bench's effective Rs, 2 (RL/A0 - Vt/I) from the DC gain, reads about
*     230 ohm at rs = 0 and 413 ohm at rs = 7 at tt: it also holds both devices' emitter-side
*     resistance (the kit model's 28.5 ohm at Nx=1 and high injection) beyond Vt/I.
*   Capacitor branches Cu = 40, 80, 160 fF differential (two cmim of 2C in series each):
*     at rs = 7 the zero moves from above 10 GHz (cs = 0) to about 1.6 GHz (cs = 7).
*   Capacitor switches sg13_lv_nmos 8/16/32 um: Ron*C corner above 40 GHz.
*   MOS ad/as/pd/ps: layout estimates for fingers of W/ng (not a design formula).
* Wire loads: from the extracted layout (layout/ctle1.py, build/layout/ctle1.gds; signoff's pex netlist
*   is what the configurations that list the drawn ctle1 simulate). The estimates that stood here before the
*   drawing, kept for the comparison (scripts/ctle1_caps.py prints both): 10 fF on each output (to ctle2),
*   4 fF on each emitter node (ideal capacitors cw_outp, cw_outn, cw_ep, cw_en to vss).
.subckt ctle1 in_p in_n out_p out_n rs0 rs1 rs2 cs0 cs1 cs2 vb vcc vddl vss
* RL = 100 ohm, w = 6 um: l = (100 - 11.7)/43.24 um
.param l_rl = 2.040u
* RE = (vb - Vbe)/I = 0.145 V / 2.5 mA = 58 ohm, w = 6 um: l = (58 - 11.7)/43.24 um
.param l_re = 1.070u
* rs0 = 329 ohm, w = 2 um: l = (329 - 35.1)/129.2 um
.param l_rs0 = 2.276u
* branch halves R/2 = 608, 304, 152 ohm, w = 2 um: l = (R/2 - 35.1)/129.2 um
.param l_rb0 = 4.436u
.param l_rb1 = 2.083u
.param l_rb2 = 0.907u
* branch capacitors 2C = 80, 160, 320 fF: s = sqrt(2C / 1.5 fF/um2)
.param s_cb0 = 7.30u
.param s_cb1 = 10.33u
.param s_cb2 = 14.61u
* rhigh holding the switch nodes at vss: w = 0.5 um, l = 8 um, 26.2 kohm at tt
.param l_rh = 8u
* resistor loads to vcc
xrl_p vcc out_p vss rppd w=6u l={l_rl}
xrl_n vcc out_n vss rppd w=6u l={l_rl}
* input pair: in_p's device drives out_n (non-inverting stage)
xq1 out_n in_p ep vss npn13G2 Nx=1
xq2 out_p in_n en vss npn13G2 Nx=1
* one tail per side
xqt1 ep vb et1 vss npn13G2 Nx=2
xqt2 en vb et2 vss npn13G2 Nx=2
xre1 et1 vss vss rppd w=6u l={l_re}
xre2 et2 vss vss rppd w=6u l={l_re}
* fixed degeneration resistor (all rs branches off: rs = 7)
xrs0 ep en vss rppd w=2u l={l_rs0}
* switched resistor branches: R/2 - sg13_hv_pmos - R/2, the switch at the branch's
* differential virtual ground; rs_k = 0 (gate low) closes branch k
xrb0p ep ra0 vss rppd w=2u l={l_rb0}
xmr0 ra0 rs0 rb0 ra0 sg13_hv_pmos w=20u l=0.4u ng=4 ad=4.550p as=4.550p pd=26.82u ps=26.82u
xrb0n rb0 en vss rppd w=2u l={l_rb0}
xrb1p ep ra1 vss rppd w=2u l={l_rb1}
xmr1 ra1 rs1 rb1 ra1 sg13_hv_pmos w=40u l=0.4u ng=8 ad=8.350p as=8.350p pd=48.34u ps=48.34u
xrb1n rb1 en vss rppd w=2u l={l_rb1}
xrb2p ep ra2 vss rppd w=2u l={l_rb2}
xmr2 ra2 rs2 rb2 ra2 sg13_hv_pmos w=80u l=0.4u ng=16 ad=15.950p as=15.950p pd=91.38u ps=91.38u
xrb2n rb2 en vss rppd w=2u l={l_rb2}
* switched capacitor branches: 2C - sg13_lv_nmos - 2C; switch nodes held at vss
* by rhigh resistors (DC-isolated by the capacitors); cs_k = vddl adds branch k
xcb0p ep ca0 cap_cmim w={s_cb0} l={s_cb0}
xmc0 ca0 cs0 cc0 vss sg13_lv_nmos w=8u l=0.13u ng=2 ad=2.120p as=2.120p pd=13.06u ps=13.06u
xcb0n en cc0 cap_cmim w={s_cb0} l={s_cb0}
xrh0a ca0 vss vss rhigh w=0.5u l={l_rh}
xrh0c cc0 vss vss rhigh w=0.5u l={l_rh}
xcb1p ep ca1 cap_cmim w={s_cb1} l={s_cb1}
xmc1 ca1 cs1 cc1 vss sg13_lv_nmos w=16u l=0.13u ng=4 ad=3.640p as=3.640p pd=21.82u ps=21.82u
xcb1n en cc1 cap_cmim w={s_cb1} l={s_cb1}
xrh1a ca1 vss vss rhigh w=0.5u l={l_rh}
xrh1c cc1 vss vss rhigh w=0.5u l={l_rh}
xcb2p ep ca2 cap_cmim w={s_cb2} l={s_cb2}
xmc2 ca2 cs2 cc2 vss sg13_lv_nmos w=32u l=0.13u ng=8 ad=6.680p as=6.680p pd=39.34u ps=39.34u
xcb2n en cc2 cap_cmim w={s_cb2} l={s_cb2}
xrh2a ca2 vss vss rhigh w=0.5u l={l_rh}
xrh2c cc2 vss vss rhigh w=0.5u l={l_rh}
.ends ctle1
