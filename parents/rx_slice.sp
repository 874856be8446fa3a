* rx_slice: the ilinkctlerx receiver slice, pad to 32-bit CMOS word (parent; leaf blocks only).
* pad -> rx_term -> ctle1 -> ctle2 -> ugbuf (+ os_dac at its outputs) -> dfe (two summers,
* even/odd/error slicers, tap/trim/level DACs) -> deser (CML 1:2 tree, cml2cmos, CMOS 1:4,
* word clock) -> q[31:0], e[3:0] at ckw = 312.5 MHz. bias makes vb and vcm from the 100 uA
* reference at iref.
* Clocks: each 5 GHz clock pin drives one clkbuf and nothing else: ck5i -> xbck5i -> k5i, the
* clock of the three slicers; ck5q -> xbck5q -> k5q, the clock of clkgen (not inverted: the
* dividers' outputs change a divider delay plus a buffer delay, about 35 ps at tt, after a rising
* edge of ck5q, which lags ck5i by 50 ps: about 30 ps before the middle of the slicers' output bits,
* which start a buffer delay plus a slicer clock-to-q after each ck5i edge). clkgen buffers its
* own outputs.
* Reset: rst_n (CMOS, active low) holds clkgen's dividers at their reset state and clears the
* deserialiser's CMOS (cmos_div4, cmos_demux4).
* q0 is the earliest bit of each word; e0..e3 are four error-slicer decisions, e_k the one at the
* even instant of bit 8k+6 of the word (deser's notes).
* Wire loads (estimates, capacitors to vss): 10 fF on each leg of the front end's nets between
* blocks (c1, c2, bo), 15 fF on each leg of the slicer outputs (de, do, dx: dfe to deser) and of
* the buffered 5 GHz clocks (k5i to three slicers, k5q to clkgen), 20 fF on each leg of the four
* clocks from clkgen to deser.
.subckt rx_slice pad_p pad_n ck5i_p ck5i_n ck5q_p ck5q_n q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31 e0 e1 e2 e3 ckw
+ c1rs0 c1rs1 c1rs2 c1cs0 c1cs1 c1cs2 c2rs0 c2rs1 c2rs2 c2cs0 c2cs1 c2cs2 os0 os1 os2 os3 os4 os5 os6 tap0 tap1 tap2 tap3 tap4 tap5 trime0 trime1 trime2 trime3 trime4 trime5 trime6 trimo0 trimo1 trimo2 trimo3 trimo4 trimo5 trimo6 trimx0 trimx1 trimx2 trimx3 trimx4 trimx5 trimx6 lvl0 lvl1 lvl2 lvl3 lvl4 lvl5
+ rst_n iref vcc vddl vss
xbias iref vb vcm vcc vddl vss bias
xterm pad_p pad_n vcm vcc vss rx_term
xctle1 pad_p pad_n c1_p c1_n c1rs0 c1rs1 c1rs2 c1cs0 c1cs1 c1cs2 vb vcc vddl vss ctle1
xctle2 c1_p c1_n c2_p c2_n c2rs0 c2rs1 c2rs2 c2cs0 c2cs1 c2cs2 vb vcc vddl vss ctle2
xbuf c2_p c2_n bo_p bo_n vb vcc vss ugbuf
xosdac os0 os1 os2 os3 os4 os5 os6 bo_p bo_n vb vddl vcc vss os_dac
xdfe bo_p bo_n k5i_p k5i_n de_p de_n do_p do_n dx_p dx_n
+ tap0 tap1 tap2 tap3 tap4 tap5 trime0 trime1 trime2 trime3 trime4 trime5 trime6 trimo0 trimo1 trimo2 trimo3 trimo4 trimo5 trimo6 trimx0 trimx1 trimx2 trimx3 trimx4 trimx5 trimx6 lvl0 lvl1 lvl2 lvl3 lvl4 lvl5 vb vddl vcc vss dfe
* 5 GHz clock buffers
xbck5i ck5i_p ck5i_n k5i_p k5i_n vb vcc vss clkbuf
xbck5q ck5q_p ck5q_n k5q_p k5q_n vb vcc vss clkbuf
xclk k5q_p k5q_n c25i_p c25i_n c25q_p c25q_n c125i_p c125i_n c125q_p c125q_n rst_n vb vcc vss clkgen
xdes de_p de_n do_p do_n dx_p dx_n c25i_p c25i_n c25q_p c25q_n c125i_p c125i_n c125q_p c125q_n
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31 e0 e1 e2 e3 ckw rst_n vb vcc vddl vss deser
* estimated wire loads
cw_c1_p c1_p vss 10f
cw_c1_n c1_n vss 10f
cw_c2_p c2_p vss 10f
cw_c2_n c2_n vss 10f
cw_bo_p bo_p vss 10f
cw_bo_n bo_n vss 10f
cw_de_p de_p vss 15f
cw_de_n de_n vss 15f
cw_do_p do_p vss 15f
cw_do_n do_n vss 15f
cw_dx_p dx_p vss 15f
cw_dx_n dx_n vss 15f
cw_k5i_p k5i_p vss 15f
cw_k5i_n k5i_n vss 15f
cw_k5q_p k5q_p vss 15f
cw_k5q_n k5q_n vss 15f
cw_c25i_p c25i_p vss 20f
cw_c25i_n c25i_n vss 20f
cw_c25q_p c25q_p vss 20f
cw_c25q_n c25q_n vss 20f
cw_c125i_p c125i_p vss 20f
cw_c125i_n c125i_n vss 20f
cw_c125q_p c125q_p vss 20f
cw_c125q_n c125q_n vss 20f
.ends rx_slice
