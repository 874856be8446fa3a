* rx_slice: the ilinkctlerx receiver slice, pad to 32-bit CMOS word (parent; leaf blocks only).
* pad -> rx_term -> ctle1 -> ctle2 -> ugbuf (+ os_dac at its outputs) -> dfe (two summers,
* even/odd/error slicers, tap/trim/level DACs) -> deser (CML 1:2 tree, cml2cmos, CMOS 1:4,
* word clock) -> q[31:0], e[3:0] at ckw = 312.5 MHz. Clocks: ck5i clocks the slicers, ck5q the
* divider chain (clkgen), inverted: the dividers change half a 5 GHz period after ck5q rises, in the
* middle of the slicers' output bits. bias makes vb and vcm from the 100 uA reference at iref.
* q0 is the earliest bit of each word; e0..e3 are four error-slicer decisions, one every
* fourth even decision, e0 the earliest.
.subckt rx_slice pad_p pad_n ck5i_p ck5i_n ck5q_p ck5q_n q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31 e0 e1 e2 e3 ckw
+ c1rs0 c1rs1 c1rs2 c1cs0 c1cs1 c1cs2 c2rs0 c2rs1 c2rs2 c2cs0 c2cs1 c2cs2 os0 os1 os2 os3 os4 os5 os6 tap0 tap1 tap2 tap3 tap4 tap5 trime0 trime1 trime2 trime3 trime4 trime5 trimo0 trimo1 trimo2 trimo3 trimo4 trimo5 trimx0 trimx1 trimx2 trimx3 trimx4 trimx5 lvl0 lvl1 lvl2 lvl3 lvl4 lvl5
+ rst_n iref vcc vddl vss
xbias iref vb vcm vcc vddl vss bias
xterm pad_p pad_n vcm vcc vss rx_term
xctle1 pad_p pad_n c1_p c1_n c1rs0 c1rs1 c1rs2 c1cs0 c1cs1 c1cs2 vb vcc vddl vss ctle1
xctle2 c1_p c1_n c2_p c2_n c2rs0 c2rs1 c2rs2 c2cs0 c2cs1 c2cs2 vb vcc vddl vss ctle2
xbuf c2_p c2_n bo_p bo_n vb vcc vss ugbuf
xosdac os0 os1 os2 os3 os4 os5 os6 bo_p bo_n vb vddl vcc vss os_dac
xdfe bo_p bo_n ck5i_p ck5i_n de_p de_n do_p do_n dx_p dx_n
+ tap0 tap1 tap2 tap3 tap4 tap5 trime0 trime1 trime2 trime3 trime4 trime5 trimo0 trimo1 trimo2 trimo3 trimo4 trimo5 trimx0 trimx1 trimx2 trimx3 trimx4 trimx5 lvl0 lvl1 lvl2 lvl3 lvl4 lvl5 vb vddl vcc vss dfe
xclk ck5q_n ck5q_p c25i_p c25i_n c25q_p c25q_n c125i_p c125i_n c125q_p c125q_n vb vcc vss clkgen
xdes de_p de_n do_p do_n dx_p dx_n c25i_p c25i_n c25q_p c25q_n c125i_p c125i_n c125q_p c125q_n
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31 e0 e1 e2 e3 ckw rst_n vb vcc vddl vss deser
.ends rx_slice
