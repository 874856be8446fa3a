* deser: the deserialiser from the two 5 Gb/s slicer outputs to q[31:0] (parent; leaf blocks only).
*
* Stage 1 (cml_demux2, aligned outputs; b is the earlier bit): the even path on c25i, the odd path
*   on c25q (a quarter of the 2.5 GHz period later, as the odd decisions are 100 ps later).
* Stage 2: all four 2.5 Gb/s streams on c125q, so all eight 1.25 Gb/s streams change together,
*   one latch delay after each rising edge of c125q, and hold for 800 ps.
* Stream order: after each rising edge of c125q the eight streams hold eight consecutive serial bits;
*   earliest first they are ebb, obb, eab, oab, eba, oba, eaa, oaa (e/o: even/odd path; first letter
*   after it: stage-1 output; last: stage-2 output). Stream s (0..7) feeds cml2cmos s and
*   cmos_demux4 s, whose q0..q3 (q0 earliest) are q[s], q[s+8], q[s+16], q[s+24]: so q0 is the
*   earliest bit of the word and q31 the latest.
* The CMOS clock ck1 is c125q inverted through its own cml2cmos (the same delay as the data's), so
*   the CMOS samples at c125q's falling edge, in the middle of the streams' 800 ps.
* Error path: the error slicer's 5 Gb/s decisions dx pass a cml_latch transparent while c125i is high,
*   which keeps every fourth even decision; cml2cmos and cmos_demux4 give e0..e3 (e0 earliest).
.subckt deser de_p de_n do_p do_n dx_p dx_n c25i_p c25i_n c25q_p c25q_n c125i_p c125i_n c125q_p c125q_n
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31 e0 e1 e2 e3 ckw rst_n vb vcc vddl vss
xs1e de_p de_n c25i_p c25i_n ea_p ea_n eb_p eb_n vb vcc vss cml_demux2
xs1o do_p do_n c25q_p c25q_n oa_p oa_n ob_p ob_n vb vcc vss cml_demux2
xs2ea ea_p ea_n c125q_p c125q_n eaa_p eaa_n eab_p eab_n vb vcc vss cml_demux2
xs2eb eb_p eb_n c125q_p c125q_n eba_p eba_n ebb_p ebb_n vb vcc vss cml_demux2
xs2oa oa_p oa_n c125q_p c125q_n oaa_p oaa_n oab_p oab_n vb vcc vss cml_demux2
xs2ob ob_p ob_n c125q_p c125q_n oba_p oba_n obb_p obb_n vb vcc vss cml_demux2
xlx dx_p dx_n c125i_p c125i_n xl_p xl_n vb vcc vss cml_latch
xcc0 ebb_p ebb_n s0 vb vcc vddl vss cml2cmos
xcc1 obb_p obb_n s1 vb vcc vddl vss cml2cmos
xcc2 eab_p eab_n s2 vb vcc vddl vss cml2cmos
xcc3 oab_p oab_n s3 vb vcc vddl vss cml2cmos
xcc4 eba_p eba_n s4 vb vcc vddl vss cml2cmos
xcc5 oba_p oba_n s5 vb vcc vddl vss cml2cmos
xcc6 eaa_p eaa_n s6 vb vcc vddl vss cml2cmos
xcc7 oaa_p oaa_n s7 vb vcc vddl vss cml2cmos
xccx xl_p xl_n sx vb vcc vddl vss cml2cmos
* the CMOS clock: c125q inverted, so that its rising edge is c125q's falling edge
xcck c125q_n c125q_p ck1 vb vcc vddl vss cml2cmos
xdiv ck1 rst_n ck2 ckw vddl vss cmos_div4
xdm0 s0 ck1 ck2 ckw q0 q8 q16 q24 vddl vss cmos_demux4
xdm1 s1 ck1 ck2 ckw q1 q9 q17 q25 vddl vss cmos_demux4
xdm2 s2 ck1 ck2 ckw q2 q10 q18 q26 vddl vss cmos_demux4
xdm3 s3 ck1 ck2 ckw q3 q11 q19 q27 vddl vss cmos_demux4
xdm4 s4 ck1 ck2 ckw q4 q12 q20 q28 vddl vss cmos_demux4
xdm5 s5 ck1 ck2 ckw q5 q13 q21 q29 vddl vss cmos_demux4
xdm6 s6 ck1 ck2 ckw q6 q14 q22 q30 vddl vss cmos_demux4
xdm7 s7 ck1 ck2 ckw q7 q15 q23 q31 vddl vss cmos_demux4
xdmx sx ck1 ck2 ckw e0 e1 e2 e3 vddl vss cmos_demux4
.ends deser
