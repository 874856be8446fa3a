* deser: the deserialiser from the two 5 Gb/s slicer outputs to q[31:0] (parent; leaf blocks only).
*
* Ports: de (even slicer), do (odd slicer), dx (error slicer), the clocks c25i, c25q, c125i, c125q
*   from clkgen (c125i is not used here: it is kept for the port list and loads nothing), q0..q31,
*   e0..e3, ckw, rst_n (CMOS, active low), vb vcc vddl vss.
* Stage 1 (cml_demux2, aligned outputs; b is the earlier bit): the even path on c25i, the odd path
*   on c25q (a quarter of the 2.5 GHz period later, as the odd decisions are 100 ps later).
* Stage 2: all four 2.5 Gb/s streams on c125q, so all eight 1.25 Gb/s streams change together,
*   one latch delay after each rising edge of c125q, and hold for 800 ps. Its latches run at
*   cml_latch's low-current setting (itail 0.2 mA, ifol 0.1 mA, vsw 0.28 V: 0.4 mA a latch
*   against 0.74 mA; 400 ps bits leave room for the 1.4 kohm loads), as do the error path's
*   xx3/xx4 (the same 2.5 Gb/s on c125q): 22 latches, 7.3 mA less from vcc at tt.
* Stream order: after each rising edge of c125q the eight streams hold eight consecutive serial bits;
*   earliest first they are ebb, obb, eab, oab, eba, oba, eaa, oaa (e/o: even/odd path; first letter
*   after it: stage-1 output; last: stage-2 output). Stream s (0..7) feeds cml2cmos s and
*   cmos_demux4 s, whose q0..q3 (q0 earliest) are q[s], q[s+8], q[s+16], q[s+24]: so q0 is the
*   earliest bit of the word and q31 the latest.
* The CMOS clock ck1 is c125q inverted through its own cml2cmos (the same delay as the data's), so
*   the CMOS samples at c125q's falling edge, in the middle of the streams' 800 ps.
* Error path: the error slicer's 5 Gb/s decisions dx pass two master-slave flip-flops of cml_latch,
*   the same as the even data's path to stream eaa: xx1/xx2 take dx at each rising edge of c25i (as
*   the a output of the even stage-1 1:2), xx3/xx4 take that at each rising edge of c125q (as the a
*   output of xs2ea). So e changes with the eight data streams, one latch delay after each rising
*   edge of c125q, and holds for 800 ps; cml2cmos and cmos_demux4 give e0..e3 (e0 earliest).
*   e_k is the error slicer's decision at the even instant of bit 8k+6 of the word (E = 6): the
*   decision that stream eaa carries to q[8k+6].
* Word alignment: the dividers may start at either clock edge after the reset (and cmos_div4 at any
*   of its four ck phases); each start only moves the word boundary by whole bits: every output is
*   ordered by its sampling edge, so the bit order q0..q31 (consecutive serial bits, q0 earliest)
*   and E are the same from every start. The logic's gearbox finds the boundary.
* Reset: rst_n goes to cmos_div4 (counter cleared, ck4 = ckw low) and to the nine cmos_demux4
*   (their slave nodes cleared). The CML latches here have no reset: while the dividers are held
*   the clocks stand still and each latch either follows its input or holds (two states, given a
*   .nodeset by the deck).
* Wire loads (estimates, capacitors to vss): 10 fF on each leg of the stage-1 outputs (to stage 2)
*   and of the stage-2 and error outputs (to the converters), 15 fF on each converter output s0..s7
*   and sx (to its cmos_demux4), 40 fF on the CMOS clocks ck1 and ckw, 20 fF on ck2, 5 fF on each
*   leg of the error path's local nets.
.subckt deser de_p de_n do_p do_n dx_p dx_n c25i_p c25i_n c25q_p c25q_n c125i_p c125i_n c125q_p c125q_n
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31 e0 e1 e2 e3 ckw rst_n vb vcc vddl vss
xs1e de_p de_n c25i_p c25i_n ea_p ea_n eb_p eb_n vb vcc vss cml_demux2
xs1o do_p do_n c25q_p c25q_n oa_p oa_n ob_p ob_n vb vcc vss cml_demux2
xs2ea ea_p ea_n c125q_p c125q_n eaa_p eaa_n eab_p eab_n vb vcc vss cml_demux2 itail=0.2m ifol=0.1m vsw=0.28
xs2eb eb_p eb_n c125q_p c125q_n eba_p eba_n ebb_p ebb_n vb vcc vss cml_demux2 itail=0.2m ifol=0.1m vsw=0.28
xs2oa oa_p oa_n c125q_p c125q_n oaa_p oaa_n oab_p oab_n vb vcc vss cml_demux2 itail=0.2m ifol=0.1m vsw=0.28
xs2ob ob_p ob_n c125q_p c125q_n oba_p oba_n obb_p obb_n vb vcc vss cml_demux2 itail=0.2m ifol=0.1m vsw=0.28
* error path: flip-flop on the rising edge of c25i, then flip-flop on the rising edge of c125q
xxx1 dx_p dx_n c25i_n c25i_p x1_p x1_n vb vcc vss cml_latch
xxx2 x1_p x1_n c25i_p c25i_n x2_p x2_n vb vcc vss cml_latch
xxx3 x2_p x2_n c125q_n c125q_p x3_p x3_n vb vcc vss cml_latch itail=0.2m ifol=0.1m vsw=0.28
xxx4 x3_p x3_n c125q_p c125q_n xl_p xl_n vb vcc vss cml_latch itail=0.2m ifol=0.1m vsw=0.28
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
xdm0 s0 ck1 ck2 ckw rst_n q0 q8 q16 q24 vddl vss cmos_demux4
xdm1 s1 ck1 ck2 ckw rst_n q1 q9 q17 q25 vddl vss cmos_demux4
xdm2 s2 ck1 ck2 ckw rst_n q2 q10 q18 q26 vddl vss cmos_demux4
xdm3 s3 ck1 ck2 ckw rst_n q3 q11 q19 q27 vddl vss cmos_demux4
xdm4 s4 ck1 ck2 ckw rst_n q4 q12 q20 q28 vddl vss cmos_demux4
xdm5 s5 ck1 ck2 ckw rst_n q5 q13 q21 q29 vddl vss cmos_demux4
xdm6 s6 ck1 ck2 ckw rst_n q6 q14 q22 q30 vddl vss cmos_demux4
xdm7 s7 ck1 ck2 ckw rst_n q7 q15 q23 q31 vddl vss cmos_demux4
xdmx sx ck1 ck2 ckw rst_n e0 e1 e2 e3 vddl vss cmos_demux4
* estimated wire loads: stage-1 outputs to stage 2
cw_ea_p ea_p vss 10f
cw_ea_n ea_n vss 10f
cw_eb_p eb_p vss 10f
cw_eb_n eb_n vss 10f
cw_oa_p oa_p vss 10f
cw_oa_n oa_n vss 10f
cw_ob_p ob_p vss 10f
cw_ob_n ob_n vss 10f
* estimated wire loads: stage-2 and error outputs to the converters
cw_ebb_p ebb_p vss 10f
cw_ebb_n ebb_n vss 10f
cw_obb_p obb_p vss 10f
cw_obb_n obb_n vss 10f
cw_eab_p eab_p vss 10f
cw_eab_n eab_n vss 10f
cw_oab_p oab_p vss 10f
cw_oab_n oab_n vss 10f
cw_eba_p eba_p vss 10f
cw_eba_n eba_n vss 10f
cw_oba_p oba_p vss 10f
cw_oba_n oba_n vss 10f
cw_eaa_p eaa_p vss 10f
cw_eaa_n eaa_n vss 10f
cw_oaa_p oaa_p vss 10f
cw_oaa_n oaa_n vss 10f
cw_xl_p xl_p vss 10f
cw_xl_n xl_n vss 10f
* estimated wire loads: the error path's local nets
cw_x1_p x1_p vss 5f
cw_x1_n x1_n vss 5f
cw_x2_p x2_p vss 5f
cw_x2_n x2_n vss 5f
cw_x3_p x3_p vss 5f
cw_x3_n x3_n vss 5f
* estimated wire loads: converter outputs to the CMOS demultiplexers, CMOS clocks
cw_s0 s0 vss 15f
cw_s1 s1 vss 15f
cw_s2 s2 vss 15f
cw_s3 s3 vss 15f
cw_s4 s4 vss 15f
cw_s5 s5 vss 15f
cw_s6 s6 vss 15f
cw_s7 s7 vss 15f
cw_sx sx vss 15f
cw_ck1 ck1 vss 40f
cw_ck2 ck2 vss 20f
cw_ckw ckw vss 40f
.ends deser
