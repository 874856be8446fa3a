* ctle2: second CTLE stage of the ilinkctlerx input; the same form as ctle1, own sizes.
*
* Ports: in_p in_n out_p out_n rs0 rs1 rs2 cs0 cs1 cs2 vb vcc vddl vss
*   in_p/in_n: from ctle1, level A (vcc - 0.25 V). out_p/out_n: to ugbuf, level A,
*   common mode vcc - 0.25 V at tt. Non-inverting (in_p's device drives out_n).
*   Codes as in ctle1: a higher rs or cs code gives more boost; rs = 7 is the fixed
*   resistor alone, cs = 0 the switches' parasitics alone. vddl is not drawn from.
*
* Topology: npn13G2 pair, one tail per side (base on vb, RE to vss), between the
*   emitters a fixed resistor, three switched resistor branches (R/2, sg13_hv_pmos, R/2)
*   and three switched capacitor branches (cap_cmim 2C, sg13_lv_nmos, cap_cmim 2C, switch
*   nodes held at vss by rhigh); resistor loads to vcc.
*   A(s) = RL / (re + Z(s)/2), Z = Rs || 1/(s Cs).
* Switches: the emitters sit at about 1.32 V at tt (input at vcc - 0.25 V) and 1.45 V at
*   ff_cold, so the resistor switches are sg13_hv_pmos (gate on the code, 0 = on, n-well
*   on one of its terminals). The capacitor switches are sg13_lv_nmos at vss level.
* Bias: 2 x 2.0 mA from vcc at tt (about 4.1 mA with vb = 1.04 V).
* Swing: its input is ctle1's output (DC gain below 0 dB), so the stage sees less than
*   0.8 Vppd; output common mode vcc - 2.0 mA * RL.
* Sizes:
*   Pair Nx=1 (2 mA, near the fT peak); RL = 125 ohm (rppd w=5u): 0.25 V drop.
*   RE = 80 ohm (rppd w=5u), tails Nx=2: 2.0 mA per side.
*   Fixed rs0 = 400 ohm (rs = 7: DC gain about -6.5 dB); branches 2.5k, 1.27k, 0.63k ohm
*     total (rppd 1850/925/463 ohm plus hv PMOS of 16/32/64 um): Rs about 190 ohm at rs = 0.
*   Capacitor branches Cu = 32, 64, 128 fF differential; lv NMOS switches 6/12/24 um.
*   The same zero range as ctle1 (Rs Cs products match), so both stages share one code map.
* Wire loads (estimates): 10 fF on each output (to ugbuf), 4 fF on each emitter node.
.subckt ctle2 in_p in_n out_p out_n rs0 rs1 rs2 cs0 cs1 cs2 vb vcc vddl vss
* resistor loads to vcc
xrl_p vcc out_p vss rppd w=5u l=2.137u
xrl_n vcc out_n vss rppd w=5u l=2.137u
* input pair: in_p's device drives out_n (non-inverting stage)
xq1 out_n in_p ep vss npn13G2 Nx=1
xq2 out_p in_n en vss npn13G2 Nx=1
* one tail per side
xqt1 ep vb et1 vss npn13G2 Nx=2
xqt2 en vb et2 vss npn13G2 Nx=2
xre1 et1 vss vss rppd w=5u l=1.271u
xre2 et2 vss vss rppd w=5u l=1.271u
* fixed degeneration resistor (all rs branches off: rs = 7)
xrs0 ep en vss rppd w=2u l=2.816u
* switched resistor branches: R/2 - sg13_hv_pmos - R/2, the switch at the branch's
* differential virtual ground; rs_k = 0 (gate low) closes branch k
xrb0p ep ra0 vss rppd w=2u l=6.867u
xmr0 ra0 rs0 rb0 ra0 sg13_hv_pmos w=16u l=0.4u ng=4 ad=3.640p as=3.640p pd=21.82u ps=21.82u
xrb0n rb0 en vss rppd w=2u l=6.867u
xrb1p ep ra1 vss rppd w=2u l=3.298u
xmr1 ra1 rs1 rb1 ra1 sg13_hv_pmos w=32u l=0.4u ng=8 ad=6.680p as=6.680p pd=39.34u ps=39.34u
xrb1n rb1 en vss rppd w=2u l=3.298u
xrb2p ep ra2 vss rppd w=2u l=1.516u
xmr2 ra2 rs2 rb2 ra2 sg13_hv_pmos w=64u l=0.4u ng=16 ad=12.760p as=12.760p pd=74.38u ps=74.38u
xrb2n rb2 en vss rppd w=2u l=1.516u
* switched capacitor branches: 2C - sg13_lv_nmos - 2C; switch nodes held at vss
* by rhigh resistors (DC-isolated by the capacitors); cs_k = vddl adds branch k
xcb0p ep ca0 cap_cmim w=6.53u l=6.53u
xmc0 ca0 cs0 cc0 vss sg13_lv_nmos w=6u l=0.13u ng=2 ad=1.590p as=1.590p pd=10.06u ps=10.06u
xcb0n en cc0 cap_cmim w=6.53u l=6.53u
xrh0a ca0 vss vss rhigh w=0.5u l=8u
xrh0c cc0 vss vss rhigh w=0.5u l=8u
xcb1p ep ca1 cap_cmim w=9.24u l=9.24u
xmc1 ca1 cs1 cc1 vss sg13_lv_nmos w=12u l=0.13u ng=4 ad=2.730p as=2.730p pd=16.82u ps=16.82u
xcb1n en cc1 cap_cmim w=9.24u l=9.24u
xrh1a ca1 vss vss rhigh w=0.5u l=8u
xrh1c cc1 vss vss rhigh w=0.5u l=8u
xcb2p ep ca2 cap_cmim w=13.06u l=13.06u
xmc2 ca2 cs2 cc2 vss sg13_lv_nmos w=24u l=0.13u ng=8 ad=5.010p as=5.010p pd=30.34u ps=30.34u
xcb2n en cc2 cap_cmim w=13.06u l=13.06u
xrh2a ca2 vss vss rhigh w=0.5u l=8u
xrh2c cc2 vss vss rhigh w=0.5u l=8u
* estimated wire loads
cw_outp out_p vss 10f
cw_outn out_n vss 10f
cw_ep ep vss 4f
cw_en en vss 4f
.ends ctle2
