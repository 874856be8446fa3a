* ctle2: second CTLE stage of the ilinkctlerx input; the same form as ctle1, own sizes.
*
* Ports: in_p in_n out_p out_n rs0 rs1 rs2 cs0 cs1 cs2 vb vcc vddl vss
*   in_p/in_n: from ctle1, level A (vcc - 0.25 V). out_p/out_n: to ugbuf, level A,
*   common mode vcc - 0.25 V at tt. Non-inverting (in_p's device drives out_n).
*   Codes as in ctle1: a higher rs or cs code gives more boost; rs = 7 is the fixed
*   resistor alone, cs = 0 the switches' parasitics alone. vddl is not drawn from.
*
* Topology: npn13G2 pair, one tail per side (base on vb, RE to vss, its collector tp/tn
*   reaching the emitter ep/en through Rt), between the
*   emitters a fixed resistor, three switched resistor branches (R/2, sg13_hv_pmos, R/2)
*   and three switched capacitor branches (cap_cmim 2C, sg13_lv_nmos, cap_cmim 2C, switch
*   nodes held at vss by rhigh); resistor loads to vcc.
*   A(s) = RL / (re + Z(s)/2), Z = Rs || 1/(s Cs).
* Tail voltage: each emitter follows its own base (the degeneration lies between the two
*   emitters), so with ctle1 at its code of most DC gain (0) and 0.8 Vppd at the pads the
*   emitter swings by about +-0.18 V around 1.42 V at ff_cold; a tail straight on the emitter
*   then reached a Vce of 1.415 V at ctle2's code 63 (over the 1.4 V of npn13G2). Rt = 50 ohm
*   carries the tail's 2 mA, takes 0.1 V off its Vce and nothing off the signal: the tail is a
*   current source, so Rt in series with it leaves the degeneration alone; it only puts 50 ohm
*   in front of the tail's collector capacitance. Over the 64 codes at the four corners the
*   stage's response moved by at most 0.006 dB at DC and 0.063 dB at 5 GHz (boost up by 0.01
*   to 0.07 dB), by the block bench before and after.
* Switches: the emitters sit at about 1.32 V at tt (input at vcc - 0.25 V) and 1.42 V at
*   ff_cold, so the resistor switches are sg13_hv_pmos (gate on the code, 0 = on, n-well
*   on one of its terminals). The capacitor switches are sg13_lv_nmos at vss level.
* Device voltages (block bench, ctle1 at code 0, ctle2 at codes 0/37/63, 0.8 Vppd at the
*   pads, four corners): npn13G2 Vce 0.63 to 1.315 V (the tails at ff_cold), Vbc at most
*   0.35 V (ff_cold), at least 0.22 V under the kit device's saturation knee at every corner.
* Bias: 2 x 2.0 mA from vcc at tt (about 4.1 mA with vb = 1.04 V).
* Swing: its input is ctle1's output (DC gain below 0 dB), so the stage sees less than
*   0.8 Vppd; output common mode vcc - 2.0 mA * RL.
* Sizes (resistor lengths from R and the kit's rppd fit at tt, R = heads + sheet * l:
*   w = 2 um: 35.1 + 129.2 * l[um] ohm; w = 5 um: 14.0 + 51.87 * l[um]; MIM sides from the
*   area term, s = sqrt(2C / 1.5 fF/um2)):
*   Pair Nx=1 (2 mA, near the fT peak); RL = 125 ohm (rppd w=5u): 0.25 V drop.
*   RE = (vb - Vbe(2 mA, Nx=2))/2 mA = (1.04 - 0.88) V / 2 mA = 80 ohm (rppd w=5u), tails
*     Nx=2: 2.0 mA per side.
*   Fixed rs0 = 399 ohm (rs = 7: DC gain about -6.5 dB); branches 2.5k, 1.27k, 0.63k ohm
*     total (rppd 2 x 922, 2 x 461, 2 x 231 ohm plus hv PMOS of 16/32/64 um): Rs about
*     190 ohm at rs = 0. The block bench's effective Rs, 2 (RL/A0 - Vt/I) from the DC gain,
*     reads about 280 ohm at rs = 0 and 495 ohm at rs = 7 at tt: it also holds both devices'
*     emitter-side resistance (the kit model's 28.5 ohm at Nx=1 and high injection).
*   Capacitor branches Cu = 32, 64, 128 fF differential (2C = 64, 128, 256 fF each side);
*     lv NMOS switches 6/12/24 um, their nodes held at vss by rhigh (w = 0.5 um, l = 8 um,
*     26.2 kohm at tt); at DC their terminals sit at vss and the gate at 0 or vddl (at most
*     1.26 V, under the 1.32 V of sg13_lv).
*   MOS ad/as/pd/ps: layout estimates for fingers of W/ng (not a design formula).
*   The same zero range as ctle1, so both stages share one code map: the block benches give
*   boosts within 0.05 dB of ctle1's at codes 37 and 63 at tt (5.22 / 9.24 dB against 5.22 /
*   9.26 dB); at code 0 ctle2 has 0.2 dB less.
* Wire loads (estimates): 10 fF on each input (the parent's wire from the drawn ctle1's outputs: ctle1's
*   extracted netlist holds only its own wiring up to its edge, 3 fF a leg, and the 10 fF its schematic
*   carried for this wire before it was drawn now sit here), 10 fF on each output (to ugbuf), 4 fF on
*   each emitter node, 2 fF on each tail collector.
.subckt ctle2 in_p in_n out_p out_n rs0 rs1 rs2 cs0 cs1 cs2 vb vcc vddl vss
* RL = 125 ohm, w = 5 um: l = (125 - 14.0)/51.87 um
.param l_rl = 2.137u
* RE = (vb - Vbe)/I = 0.16 V / 2 mA = 80 ohm, w = 5 um: l = (80 - 14.0)/51.87 um
.param l_re = 1.271u
* Rt = 0.1 V / 2 mA = 50 ohm, w = 5 um: l = (50 - 14.0)/51.87 um
.param l_rt = 0.693u
* rs0 = 399 ohm, w = 2 um: l = (399 - 35.1)/129.2 um
.param l_rs0 = 2.816u
* branch halves R/2 = 922, 461, 231 ohm, w = 2 um: l = (R/2 - 35.1)/129.2 um
.param l_rb0 = 6.867u
.param l_rb1 = 3.298u
.param l_rb2 = 1.516u
* branch capacitors 2C = 64, 128, 256 fF: s = sqrt(2C / 1.5 fF/um2)
.param s_cb0 = 6.53u
.param s_cb1 = 9.24u
.param s_cb2 = 13.06u
* rhigh holding the switch nodes at vss: w = 0.5 um, l = 8 um, 26.2 kohm at tt
.param l_rh = 8u
* resistor loads to vcc
xrl_p vcc out_p vss rppd w=5u l={l_rl}
xrl_n vcc out_n vss rppd w=5u l={l_rl}
* input pair: in_p's device drives out_n (non-inverting stage)
xq1 out_n in_p ep vss npn13G2 Nx=1
xq2 out_p in_n en vss npn13G2 Nx=1
* one tail per side
xqt1 tp vb et1 vss npn13G2 Nx=2
xqt2 tn vb et2 vss npn13G2 Nx=2
* Rt: DC drop between each emitter and its tail's collector
xrt1 ep tp vss rppd w=5u l={l_rt}
xrt2 en tn vss rppd w=5u l={l_rt}
xre1 et1 vss vss rppd w=5u l={l_re}
xre2 et2 vss vss rppd w=5u l={l_re}
* fixed degeneration resistor (all rs branches off: rs = 7)
xrs0 ep en vss rppd w=2u l={l_rs0}
* switched resistor branches: R/2 - sg13_hv_pmos - R/2, the switch at the branch's
* differential virtual ground; rs_k = 0 (gate low) closes branch k
xrb0p ep ra0 vss rppd w=2u l={l_rb0}
xmr0 ra0 rs0 rb0 ra0 sg13_hv_pmos w=16u l=0.4u ng=4 ad=3.640p as=3.640p pd=21.82u ps=21.82u
xrb0n rb0 en vss rppd w=2u l={l_rb0}
xrb1p ep ra1 vss rppd w=2u l={l_rb1}
xmr1 ra1 rs1 rb1 ra1 sg13_hv_pmos w=32u l=0.4u ng=8 ad=6.680p as=6.680p pd=39.34u ps=39.34u
xrb1n rb1 en vss rppd w=2u l={l_rb1}
xrb2p ep ra2 vss rppd w=2u l={l_rb2}
xmr2 ra2 rs2 rb2 ra2 sg13_hv_pmos w=64u l=0.4u ng=16 ad=12.760p as=12.760p pd=74.38u ps=74.38u
xrb2n rb2 en vss rppd w=2u l={l_rb2}
* switched capacitor branches: 2C - sg13_lv_nmos - 2C; switch nodes held at vss
* by rhigh resistors (DC-isolated by the capacitors); cs_k = vddl adds branch k
xcb0p ep ca0 cap_cmim w={s_cb0} l={s_cb0}
xmc0 ca0 cs0 cc0 vss sg13_lv_nmos w=6u l=0.13u ng=2 ad=1.590p as=1.590p pd=10.06u ps=10.06u
xcb0n en cc0 cap_cmim w={s_cb0} l={s_cb0}
xrh0a ca0 vss vss rhigh w=0.5u l={l_rh}
xrh0c cc0 vss vss rhigh w=0.5u l={l_rh}
xcb1p ep ca1 cap_cmim w={s_cb1} l={s_cb1}
xmc1 ca1 cs1 cc1 vss sg13_lv_nmos w=12u l=0.13u ng=4 ad=2.730p as=2.730p pd=16.82u ps=16.82u
xcb1n en cc1 cap_cmim w={s_cb1} l={s_cb1}
xrh1a ca1 vss vss rhigh w=0.5u l={l_rh}
xrh1c cc1 vss vss rhigh w=0.5u l={l_rh}
xcb2p ep ca2 cap_cmim w={s_cb2} l={s_cb2}
xmc2 ca2 cs2 cc2 vss sg13_lv_nmos w=24u l=0.13u ng=8 ad=5.010p as=5.010p pd=30.34u ps=30.34u
xcb2n en cc2 cap_cmim w={s_cb2} l={s_cb2}
xrh2a ca2 vss vss rhigh w=0.5u l={l_rh}
xrh2c cc2 vss vss rhigh w=0.5u l={l_rh}
* estimated wire loads
cw_inp in_p vss 10f
cw_inn in_n vss 10f
cw_outp out_p vss 10f
cw_outn out_n vss 10f
cw_ep ep vss 4f
cw_en en vss 4f
cw_tp tp vss 2f
cw_tn tn vss 2f
.ends ctle2
