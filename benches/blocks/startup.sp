clkgen + deser start-up bench: DC operating point in reset, two releases, bit order and phases
* The clocking and deserialiser of rx_slice with their real blocks: the ck5q pin's clkbuf (as in
*   rx_slice), clkgen (two reset dividers, three clock buffers) and deser (1:2 tree, error path,
*   ten cml2cmos, cmos_div4, nine cmos_demux4), with rx_slice's estimated wire loads on the nets
*   between them (15 fF on k5q and on the slicer outputs, 20 fF on the four clocks) and 10 fF on each
*   of q0..q31, e0..e3 and ckw (the logic's inputs).
* Clock: ck5q, 5 GHz, from 25 ohm a leg, level A, 20 ps edges, crossing at 134 ps + m*200 ps: 50 ps
*   after the crossings of the lane's ck5i (84 ps + m*200 ps), which is not needed here (no slicer).
* Data: the slicers' outputs stand in as level-A PWL sources through 300 ohm a leg with 25 ps edges:
*   de = the PRBS7 (x^7 + x^6 + 1, seed all ones) at 5 Gb/s, changing at 110 ps + k*200 ps (26 ps
*   after the ck5i crossings: a clkbuf delay and a slicer clock-to-q at tt); do = the same PRBS7
*   100 ps later (as the odd slicer, half a 5 GHz period later); dx = de (the error slicer's
*   decisions equal to the even ones). So the serial 10 Gb/s stream is p0 p0 p1 p1 p2 p2 ... (the
*   PRBS7 with every bit twice); the even serial bits (q0, q2, .. of a word, from de) follow the
*   PRBS7's recurrence p[n] = p[n-6] xor p[n-7] and each odd bit equals the even bit before it.
*   The PRBS7 data (127 bits, 25.4 ns, repeated) is the inline PWL of the cml_demux2 bench.
* Supplies: vcc and vddl DC from t = 0; vb from the conventions' stand-in (100 uA into a
*   diode-connected npn13G2 plus 0.25 V, 1 kohm, 10 pF).
* Reset: rst_n through 1 kohm from a PWL source: low at the DC operating point, high at 1.0 ns
*   (start 1), low again at 19.5 ns and high at 20.8 ns (start 2). The second release is 99 clock
*   periods (19.8 ns) after the first, an odd number: the first divider takes the other 5 GHz
*   edge as its first, so c25i's phase against the data is the other of its two.
* The DC operating point: the dividers are forced by the reset, the CMOS slave nodes pulled down;
*   the latches of the 1:2 tree and of the error path that hold while the clocks stand still
*   (each cml_demux2's am and bs, the error path's x1 and x3) are bistable and get the .nodeset
*   lines below (the lane deck needs the same lines under xdut).
* Figures, per start s (1, 2), from three words read at ckw's falling edges from 8.5 ns after
*   the release on: prbs_err_s (even bits breaking the PRBS7 recurrence), pair_err_s (odd bits
*   unequal to the even bit before them), e_err_s (e_k unequal to q[8k+6] of the same word),
*   offset_s (the PRBS7 index of q0 of the first word read, by search), toggles_s (transitions of
*   q0 over the three words), c25i_phase_ps_s (a rising crossing of c25i after the release, modulo
*   400 ps, against the ck5q crossings), c125q_phase_ps_s (the same for c125q, modulo 800 ps),
*   ckw_per_ns_s (the word clock's period); op figures: the dividers' outputs and vce/vbc at the
*   operating point; worst_* over the whole run: the largest Vce and Vbc and the smallest Vce of
*   every npn13G2 (internal junctions, Vce = vbe - vbc), the highest lv PMOS gate in the
*   converters (lp, ln), and vcc and vddl currents.
* Models and standard cells: signoff's header and netlist (they replace a deck's own .lib and .include
* lines); a stand-alone run includes the corner's .lib lines from $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models
* and $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice first.
.param vdd=2.5
.param vddl=1.2
.include ../../blocks/cml_latch.sp
.include ../../blocks/cml_latch_r.sp
.include ../../blocks/clkbuf.sp
.include ../../blocks/cml2cmos.sp
.include ../../blocks/cmos_div4.sp
.include ../../blocks/cmos_demux4.sp
.include ../../parents/cml_div2.sp
.include ../../parents/cml_demux2.sp
.include ../../parents/clkgen.sp
.include ../../parents/deser.sp

vcc vcc 0 {vdd}
vddl vddl 0 {vddl}
ibr 0 nbr 100u
xqbr nbr nbr 0 0 npn13G2 Nx=1
vbo nvb0 nbr 0.25
rvb nvb0 vb 1k
cvb vb 0 10p

* ck5q: 5 GHz, 25 ohm a leg, crossings at 134 ps + m*200 ps
vckp sckp 0 pulse({vdd-0.3} {vdd} 124p 20p 20p 80p 200p)
vckn sckn 0 pulse({vdd} {vdd-0.3} 124p 20p 20p 80p 200p)
rckp sckp ck5q_p 25
rckn sckn ck5q_n 25
xbq ck5q_p ck5q_n k5q_p k5q_n vb vcc 0 clkbuf
cw_k5q_p k5q_p 0 15f
cw_k5q_n k5q_n 0 15f

* reset
vrst srst 0 pwl(0 0 1n 0 1.1n {vddl} 19.5n {vddl} 19.6n 0 20.8n 0 20.9n {vddl})
rrst srst rst_n 1k

* slicer outputs: PRBS7 at 5 Gb/s, 300 ohm a leg
vdep sdep 0 pwl(
+ 0.0p {vdd} 1297.5p {vdd} 1322.5p {vdd-0.3} 2497.5p {vdd-0.3} 2522.5p {vdd} 2697.5p {vdd}
+ 2722.5p {vdd-0.3} 3697.5p {vdd-0.3} 3722.5p {vdd} 4097.5p {vdd} 4122.5p {vdd-0.3} 4897.5p {vdd-0.3}
+ 4922.5p {vdd} 5097.5p {vdd} 5122.5p {vdd-0.3} 5297.5p {vdd-0.3} 5322.5p {vdd} 5497.5p {vdd}
+ 5522.5p {vdd-0.3} 6097.5p {vdd-0.3} 6122.5p {vdd} 6897.5p {vdd} 6922.5p {vdd-0.3} 7297.5p {vdd-0.3}
+ 7322.5p {vdd} 7497.5p {vdd} 7522.5p {vdd-0.3} 8097.5p {vdd-0.3} 8122.5p {vdd} 8297.5p {vdd}
+ 8322.5p {vdd-0.3} 8497.5p {vdd-0.3} 8522.5p {vdd} 8897.5p {vdd} 8922.5p {vdd-0.3} 9297.5p {vdd-0.3}
+ 9322.5p {vdd} 9897.5p {vdd} 9922.5p {vdd-0.3} 10097.5p {vdd-0.3} 10122.5p {vdd} 10297.5p {vdd}
+ 10322.5p {vdd-0.3} 10497.5p {vdd-0.3} 10522.5p {vdd} 10697.5p {vdd} 10722.5p {vdd-0.3} 11097.5p {vdd-0.3}
+ 11122.5p {vdd} 12097.5p {vdd} 12122.5p {vdd-0.3} 12297.5p {vdd-0.3} 12322.5p {vdd} 12497.5p {vdd}
+ 12522.5p {vdd-0.3} 13297.5p {vdd-0.3} 13322.5p {vdd} 13897.5p {vdd} 13922.5p {vdd-0.3} 14497.5p {vdd-0.3}
+ 14522.5p {vdd} 14697.5p {vdd} 14722.5p {vdd-0.3} 15097.5p {vdd-0.3} 15122.5p {vdd} 15297.5p {vdd}
+ 15322.5p {vdd-0.3} 15697.5p {vdd-0.3} 15722.5p {vdd} 16097.5p {vdd} 16122.5p {vdd-0.3} 16297.5p {vdd-0.3}
+ 16322.5p {vdd} 16697.5p {vdd} 16722.5p {vdd-0.3} 16897.5p {vdd-0.3} 16922.5p {vdd} 17097.5p {vdd}
+ 17122.5p {vdd-0.3} 17297.5p {vdd-0.3} 17322.5p {vdd} 17697.5p {vdd} 17722.5p {vdd-0.3} 17897.5p {vdd-0.3}
+ 17922.5p {vdd} 18697.5p {vdd} 18722.5p {vdd-0.3} 18897.5p {vdd-0.3} 18922.5p {vdd} 19297.5p {vdd}
+ 19322.5p {vdd-0.3} 19897.5p {vdd-0.3} 19922.5p {vdd} 20297.5p {vdd} 20322.5p {vdd-0.3} 20497.5p {vdd-0.3}
+ 20522.5p {vdd} 20697.5p {vdd} 20722.5p {vdd-0.3} 21097.5p {vdd-0.3} 21122.5p {vdd} 21297.5p {vdd}
+ 21322.5p {vdd-0.3} 21497.5p {vdd-0.3} 21522.5p {vdd} 22097.5p {vdd} 22122.5p {vdd-0.3} 22297.5p {vdd-0.3}
+ 22322.5p {vdd} 22897.5p {vdd} 22922.5p {vdd-0.3} 23297.5p {vdd-0.3} 23322.5p {vdd} 23697.5p {vdd}
+ 23722.5p {vdd-0.3} 24097.5p {vdd-0.3} 24122.5p {vdd} 24297.5p {vdd} 24322.5p {vdd-0.3} 24497.5p {vdd-0.3}
+ 24522.5p {vdd} 24697.5p {vdd} 24722.5p {vdd-0.3} 24897.5p {vdd-0.3} 24922.5p {vdd} 25097.5p {vdd}
+ 25122.5p {vdd-0.3} 25297.5p {vdd-0.3} 25322.5p {vdd} 25400p {vdd} ) r=0 td=0
vden sden 0 pwl(
+ 0.0p {vdd-0.3} 1297.5p {vdd-0.3} 1322.5p {vdd} 2497.5p {vdd} 2522.5p {vdd-0.3} 2697.5p {vdd-0.3}
+ 2722.5p {vdd} 3697.5p {vdd} 3722.5p {vdd-0.3} 4097.5p {vdd-0.3} 4122.5p {vdd} 4897.5p {vdd}
+ 4922.5p {vdd-0.3} 5097.5p {vdd-0.3} 5122.5p {vdd} 5297.5p {vdd} 5322.5p {vdd-0.3} 5497.5p {vdd-0.3}
+ 5522.5p {vdd} 6097.5p {vdd} 6122.5p {vdd-0.3} 6897.5p {vdd-0.3} 6922.5p {vdd} 7297.5p {vdd}
+ 7322.5p {vdd-0.3} 7497.5p {vdd-0.3} 7522.5p {vdd} 8097.5p {vdd} 8122.5p {vdd-0.3} 8297.5p {vdd-0.3}
+ 8322.5p {vdd} 8497.5p {vdd} 8522.5p {vdd-0.3} 8897.5p {vdd-0.3} 8922.5p {vdd} 9297.5p {vdd}
+ 9322.5p {vdd-0.3} 9897.5p {vdd-0.3} 9922.5p {vdd} 10097.5p {vdd} 10122.5p {vdd-0.3} 10297.5p {vdd-0.3}
+ 10322.5p {vdd} 10497.5p {vdd} 10522.5p {vdd-0.3} 10697.5p {vdd-0.3} 10722.5p {vdd} 11097.5p {vdd}
+ 11122.5p {vdd-0.3} 12097.5p {vdd-0.3} 12122.5p {vdd} 12297.5p {vdd} 12322.5p {vdd-0.3} 12497.5p {vdd-0.3}
+ 12522.5p {vdd} 13297.5p {vdd} 13322.5p {vdd-0.3} 13897.5p {vdd-0.3} 13922.5p {vdd} 14497.5p {vdd}
+ 14522.5p {vdd-0.3} 14697.5p {vdd-0.3} 14722.5p {vdd} 15097.5p {vdd} 15122.5p {vdd-0.3} 15297.5p {vdd-0.3}
+ 15322.5p {vdd} 15697.5p {vdd} 15722.5p {vdd-0.3} 16097.5p {vdd-0.3} 16122.5p {vdd} 16297.5p {vdd}
+ 16322.5p {vdd-0.3} 16697.5p {vdd-0.3} 16722.5p {vdd} 16897.5p {vdd} 16922.5p {vdd-0.3} 17097.5p {vdd-0.3}
+ 17122.5p {vdd} 17297.5p {vdd} 17322.5p {vdd-0.3} 17697.5p {vdd-0.3} 17722.5p {vdd} 17897.5p {vdd}
+ 17922.5p {vdd-0.3} 18697.5p {vdd-0.3} 18722.5p {vdd} 18897.5p {vdd} 18922.5p {vdd-0.3} 19297.5p {vdd-0.3}
+ 19322.5p {vdd} 19897.5p {vdd} 19922.5p {vdd-0.3} 20297.5p {vdd-0.3} 20322.5p {vdd} 20497.5p {vdd}
+ 20522.5p {vdd-0.3} 20697.5p {vdd-0.3} 20722.5p {vdd} 21097.5p {vdd} 21122.5p {vdd-0.3} 21297.5p {vdd-0.3}
+ 21322.5p {vdd} 21497.5p {vdd} 21522.5p {vdd-0.3} 22097.5p {vdd-0.3} 22122.5p {vdd} 22297.5p {vdd}
+ 22322.5p {vdd-0.3} 22897.5p {vdd-0.3} 22922.5p {vdd} 23297.5p {vdd} 23322.5p {vdd-0.3} 23697.5p {vdd-0.3}
+ 23722.5p {vdd} 24097.5p {vdd} 24122.5p {vdd-0.3} 24297.5p {vdd-0.3} 24322.5p {vdd} 24497.5p {vdd}
+ 24522.5p {vdd-0.3} 24697.5p {vdd-0.3} 24722.5p {vdd} 24897.5p {vdd} 24922.5p {vdd-0.3} 25097.5p {vdd-0.3}
+ 25122.5p {vdd} 25297.5p {vdd} 25322.5p {vdd-0.3} 25400p {vdd-0.3} ) r=0 td=0
vdop sdop 0 pwl(
+ 0.0p {vdd} 1297.5p {vdd} 1322.5p {vdd-0.3} 2497.5p {vdd-0.3} 2522.5p {vdd} 2697.5p {vdd}
+ 2722.5p {vdd-0.3} 3697.5p {vdd-0.3} 3722.5p {vdd} 4097.5p {vdd} 4122.5p {vdd-0.3} 4897.5p {vdd-0.3}
+ 4922.5p {vdd} 5097.5p {vdd} 5122.5p {vdd-0.3} 5297.5p {vdd-0.3} 5322.5p {vdd} 5497.5p {vdd}
+ 5522.5p {vdd-0.3} 6097.5p {vdd-0.3} 6122.5p {vdd} 6897.5p {vdd} 6922.5p {vdd-0.3} 7297.5p {vdd-0.3}
+ 7322.5p {vdd} 7497.5p {vdd} 7522.5p {vdd-0.3} 8097.5p {vdd-0.3} 8122.5p {vdd} 8297.5p {vdd}
+ 8322.5p {vdd-0.3} 8497.5p {vdd-0.3} 8522.5p {vdd} 8897.5p {vdd} 8922.5p {vdd-0.3} 9297.5p {vdd-0.3}
+ 9322.5p {vdd} 9897.5p {vdd} 9922.5p {vdd-0.3} 10097.5p {vdd-0.3} 10122.5p {vdd} 10297.5p {vdd}
+ 10322.5p {vdd-0.3} 10497.5p {vdd-0.3} 10522.5p {vdd} 10697.5p {vdd} 10722.5p {vdd-0.3} 11097.5p {vdd-0.3}
+ 11122.5p {vdd} 12097.5p {vdd} 12122.5p {vdd-0.3} 12297.5p {vdd-0.3} 12322.5p {vdd} 12497.5p {vdd}
+ 12522.5p {vdd-0.3} 13297.5p {vdd-0.3} 13322.5p {vdd} 13897.5p {vdd} 13922.5p {vdd-0.3} 14497.5p {vdd-0.3}
+ 14522.5p {vdd} 14697.5p {vdd} 14722.5p {vdd-0.3} 15097.5p {vdd-0.3} 15122.5p {vdd} 15297.5p {vdd}
+ 15322.5p {vdd-0.3} 15697.5p {vdd-0.3} 15722.5p {vdd} 16097.5p {vdd} 16122.5p {vdd-0.3} 16297.5p {vdd-0.3}
+ 16322.5p {vdd} 16697.5p {vdd} 16722.5p {vdd-0.3} 16897.5p {vdd-0.3} 16922.5p {vdd} 17097.5p {vdd}
+ 17122.5p {vdd-0.3} 17297.5p {vdd-0.3} 17322.5p {vdd} 17697.5p {vdd} 17722.5p {vdd-0.3} 17897.5p {vdd-0.3}
+ 17922.5p {vdd} 18697.5p {vdd} 18722.5p {vdd-0.3} 18897.5p {vdd-0.3} 18922.5p {vdd} 19297.5p {vdd}
+ 19322.5p {vdd-0.3} 19897.5p {vdd-0.3} 19922.5p {vdd} 20297.5p {vdd} 20322.5p {vdd-0.3} 20497.5p {vdd-0.3}
+ 20522.5p {vdd} 20697.5p {vdd} 20722.5p {vdd-0.3} 21097.5p {vdd-0.3} 21122.5p {vdd} 21297.5p {vdd}
+ 21322.5p {vdd-0.3} 21497.5p {vdd-0.3} 21522.5p {vdd} 22097.5p {vdd} 22122.5p {vdd-0.3} 22297.5p {vdd-0.3}
+ 22322.5p {vdd} 22897.5p {vdd} 22922.5p {vdd-0.3} 23297.5p {vdd-0.3} 23322.5p {vdd} 23697.5p {vdd}
+ 23722.5p {vdd-0.3} 24097.5p {vdd-0.3} 24122.5p {vdd} 24297.5p {vdd} 24322.5p {vdd-0.3} 24497.5p {vdd-0.3}
+ 24522.5p {vdd} 24697.5p {vdd} 24722.5p {vdd-0.3} 24897.5p {vdd-0.3} 24922.5p {vdd} 25097.5p {vdd}
+ 25122.5p {vdd-0.3} 25297.5p {vdd-0.3} 25322.5p {vdd} 25400p {vdd} ) r=0 td=100p
vdon sdon 0 pwl(
+ 0.0p {vdd-0.3} 1297.5p {vdd-0.3} 1322.5p {vdd} 2497.5p {vdd} 2522.5p {vdd-0.3} 2697.5p {vdd-0.3}
+ 2722.5p {vdd} 3697.5p {vdd} 3722.5p {vdd-0.3} 4097.5p {vdd-0.3} 4122.5p {vdd} 4897.5p {vdd}
+ 4922.5p {vdd-0.3} 5097.5p {vdd-0.3} 5122.5p {vdd} 5297.5p {vdd} 5322.5p {vdd-0.3} 5497.5p {vdd-0.3}
+ 5522.5p {vdd} 6097.5p {vdd} 6122.5p {vdd-0.3} 6897.5p {vdd-0.3} 6922.5p {vdd} 7297.5p {vdd}
+ 7322.5p {vdd-0.3} 7497.5p {vdd-0.3} 7522.5p {vdd} 8097.5p {vdd} 8122.5p {vdd-0.3} 8297.5p {vdd-0.3}
+ 8322.5p {vdd} 8497.5p {vdd} 8522.5p {vdd-0.3} 8897.5p {vdd-0.3} 8922.5p {vdd} 9297.5p {vdd}
+ 9322.5p {vdd-0.3} 9897.5p {vdd-0.3} 9922.5p {vdd} 10097.5p {vdd} 10122.5p {vdd-0.3} 10297.5p {vdd-0.3}
+ 10322.5p {vdd} 10497.5p {vdd} 10522.5p {vdd-0.3} 10697.5p {vdd-0.3} 10722.5p {vdd} 11097.5p {vdd}
+ 11122.5p {vdd-0.3} 12097.5p {vdd-0.3} 12122.5p {vdd} 12297.5p {vdd} 12322.5p {vdd-0.3} 12497.5p {vdd-0.3}
+ 12522.5p {vdd} 13297.5p {vdd} 13322.5p {vdd-0.3} 13897.5p {vdd-0.3} 13922.5p {vdd} 14497.5p {vdd}
+ 14522.5p {vdd-0.3} 14697.5p {vdd-0.3} 14722.5p {vdd} 15097.5p {vdd} 15122.5p {vdd-0.3} 15297.5p {vdd-0.3}
+ 15322.5p {vdd} 15697.5p {vdd} 15722.5p {vdd-0.3} 16097.5p {vdd-0.3} 16122.5p {vdd} 16297.5p {vdd}
+ 16322.5p {vdd-0.3} 16697.5p {vdd-0.3} 16722.5p {vdd} 16897.5p {vdd} 16922.5p {vdd-0.3} 17097.5p {vdd-0.3}
+ 17122.5p {vdd} 17297.5p {vdd} 17322.5p {vdd-0.3} 17697.5p {vdd-0.3} 17722.5p {vdd} 17897.5p {vdd}
+ 17922.5p {vdd-0.3} 18697.5p {vdd-0.3} 18722.5p {vdd} 18897.5p {vdd} 18922.5p {vdd-0.3} 19297.5p {vdd-0.3}
+ 19322.5p {vdd} 19897.5p {vdd} 19922.5p {vdd-0.3} 20297.5p {vdd-0.3} 20322.5p {vdd} 20497.5p {vdd}
+ 20522.5p {vdd-0.3} 20697.5p {vdd-0.3} 20722.5p {vdd} 21097.5p {vdd} 21122.5p {vdd-0.3} 21297.5p {vdd-0.3}
+ 21322.5p {vdd} 21497.5p {vdd} 21522.5p {vdd-0.3} 22097.5p {vdd-0.3} 22122.5p {vdd} 22297.5p {vdd}
+ 22322.5p {vdd-0.3} 22897.5p {vdd-0.3} 22922.5p {vdd} 23297.5p {vdd} 23322.5p {vdd-0.3} 23697.5p {vdd-0.3}
+ 23722.5p {vdd} 24097.5p {vdd} 24122.5p {vdd-0.3} 24297.5p {vdd-0.3} 24322.5p {vdd} 24497.5p {vdd}
+ 24522.5p {vdd-0.3} 24697.5p {vdd-0.3} 24722.5p {vdd} 24897.5p {vdd} 24922.5p {vdd-0.3} 25097.5p {vdd-0.3}
+ 25122.5p {vdd} 25297.5p {vdd} 25322.5p {vdd-0.3} 25400p {vdd-0.3} ) r=0 td=100p
vdxp sdxp 0 pwl(
+ 0.0p {vdd} 1297.5p {vdd} 1322.5p {vdd-0.3} 2497.5p {vdd-0.3} 2522.5p {vdd} 2697.5p {vdd}
+ 2722.5p {vdd-0.3} 3697.5p {vdd-0.3} 3722.5p {vdd} 4097.5p {vdd} 4122.5p {vdd-0.3} 4897.5p {vdd-0.3}
+ 4922.5p {vdd} 5097.5p {vdd} 5122.5p {vdd-0.3} 5297.5p {vdd-0.3} 5322.5p {vdd} 5497.5p {vdd}
+ 5522.5p {vdd-0.3} 6097.5p {vdd-0.3} 6122.5p {vdd} 6897.5p {vdd} 6922.5p {vdd-0.3} 7297.5p {vdd-0.3}
+ 7322.5p {vdd} 7497.5p {vdd} 7522.5p {vdd-0.3} 8097.5p {vdd-0.3} 8122.5p {vdd} 8297.5p {vdd}
+ 8322.5p {vdd-0.3} 8497.5p {vdd-0.3} 8522.5p {vdd} 8897.5p {vdd} 8922.5p {vdd-0.3} 9297.5p {vdd-0.3}
+ 9322.5p {vdd} 9897.5p {vdd} 9922.5p {vdd-0.3} 10097.5p {vdd-0.3} 10122.5p {vdd} 10297.5p {vdd}
+ 10322.5p {vdd-0.3} 10497.5p {vdd-0.3} 10522.5p {vdd} 10697.5p {vdd} 10722.5p {vdd-0.3} 11097.5p {vdd-0.3}
+ 11122.5p {vdd} 12097.5p {vdd} 12122.5p {vdd-0.3} 12297.5p {vdd-0.3} 12322.5p {vdd} 12497.5p {vdd}
+ 12522.5p {vdd-0.3} 13297.5p {vdd-0.3} 13322.5p {vdd} 13897.5p {vdd} 13922.5p {vdd-0.3} 14497.5p {vdd-0.3}
+ 14522.5p {vdd} 14697.5p {vdd} 14722.5p {vdd-0.3} 15097.5p {vdd-0.3} 15122.5p {vdd} 15297.5p {vdd}
+ 15322.5p {vdd-0.3} 15697.5p {vdd-0.3} 15722.5p {vdd} 16097.5p {vdd} 16122.5p {vdd-0.3} 16297.5p {vdd-0.3}
+ 16322.5p {vdd} 16697.5p {vdd} 16722.5p {vdd-0.3} 16897.5p {vdd-0.3} 16922.5p {vdd} 17097.5p {vdd}
+ 17122.5p {vdd-0.3} 17297.5p {vdd-0.3} 17322.5p {vdd} 17697.5p {vdd} 17722.5p {vdd-0.3} 17897.5p {vdd-0.3}
+ 17922.5p {vdd} 18697.5p {vdd} 18722.5p {vdd-0.3} 18897.5p {vdd-0.3} 18922.5p {vdd} 19297.5p {vdd}
+ 19322.5p {vdd-0.3} 19897.5p {vdd-0.3} 19922.5p {vdd} 20297.5p {vdd} 20322.5p {vdd-0.3} 20497.5p {vdd-0.3}
+ 20522.5p {vdd} 20697.5p {vdd} 20722.5p {vdd-0.3} 21097.5p {vdd-0.3} 21122.5p {vdd} 21297.5p {vdd}
+ 21322.5p {vdd-0.3} 21497.5p {vdd-0.3} 21522.5p {vdd} 22097.5p {vdd} 22122.5p {vdd-0.3} 22297.5p {vdd-0.3}
+ 22322.5p {vdd} 22897.5p {vdd} 22922.5p {vdd-0.3} 23297.5p {vdd-0.3} 23322.5p {vdd} 23697.5p {vdd}
+ 23722.5p {vdd-0.3} 24097.5p {vdd-0.3} 24122.5p {vdd} 24297.5p {vdd} 24322.5p {vdd-0.3} 24497.5p {vdd-0.3}
+ 24522.5p {vdd} 24697.5p {vdd} 24722.5p {vdd-0.3} 24897.5p {vdd-0.3} 24922.5p {vdd} 25097.5p {vdd}
+ 25122.5p {vdd-0.3} 25297.5p {vdd-0.3} 25322.5p {vdd} 25400p {vdd} ) r=0 td=0
vdxn sdxn 0 pwl(
+ 0.0p {vdd-0.3} 1297.5p {vdd-0.3} 1322.5p {vdd} 2497.5p {vdd} 2522.5p {vdd-0.3} 2697.5p {vdd-0.3}
+ 2722.5p {vdd} 3697.5p {vdd} 3722.5p {vdd-0.3} 4097.5p {vdd-0.3} 4122.5p {vdd} 4897.5p {vdd}
+ 4922.5p {vdd-0.3} 5097.5p {vdd-0.3} 5122.5p {vdd} 5297.5p {vdd} 5322.5p {vdd-0.3} 5497.5p {vdd-0.3}
+ 5522.5p {vdd} 6097.5p {vdd} 6122.5p {vdd-0.3} 6897.5p {vdd-0.3} 6922.5p {vdd} 7297.5p {vdd}
+ 7322.5p {vdd-0.3} 7497.5p {vdd-0.3} 7522.5p {vdd} 8097.5p {vdd} 8122.5p {vdd-0.3} 8297.5p {vdd-0.3}
+ 8322.5p {vdd} 8497.5p {vdd} 8522.5p {vdd-0.3} 8897.5p {vdd-0.3} 8922.5p {vdd} 9297.5p {vdd}
+ 9322.5p {vdd-0.3} 9897.5p {vdd-0.3} 9922.5p {vdd} 10097.5p {vdd} 10122.5p {vdd-0.3} 10297.5p {vdd-0.3}
+ 10322.5p {vdd} 10497.5p {vdd} 10522.5p {vdd-0.3} 10697.5p {vdd-0.3} 10722.5p {vdd} 11097.5p {vdd}
+ 11122.5p {vdd-0.3} 12097.5p {vdd-0.3} 12122.5p {vdd} 12297.5p {vdd} 12322.5p {vdd-0.3} 12497.5p {vdd-0.3}
+ 12522.5p {vdd} 13297.5p {vdd} 13322.5p {vdd-0.3} 13897.5p {vdd-0.3} 13922.5p {vdd} 14497.5p {vdd}
+ 14522.5p {vdd-0.3} 14697.5p {vdd-0.3} 14722.5p {vdd} 15097.5p {vdd} 15122.5p {vdd-0.3} 15297.5p {vdd-0.3}
+ 15322.5p {vdd} 15697.5p {vdd} 15722.5p {vdd-0.3} 16097.5p {vdd-0.3} 16122.5p {vdd} 16297.5p {vdd}
+ 16322.5p {vdd-0.3} 16697.5p {vdd-0.3} 16722.5p {vdd} 16897.5p {vdd} 16922.5p {vdd-0.3} 17097.5p {vdd-0.3}
+ 17122.5p {vdd} 17297.5p {vdd} 17322.5p {vdd-0.3} 17697.5p {vdd-0.3} 17722.5p {vdd} 17897.5p {vdd}
+ 17922.5p {vdd-0.3} 18697.5p {vdd-0.3} 18722.5p {vdd} 18897.5p {vdd} 18922.5p {vdd-0.3} 19297.5p {vdd-0.3}
+ 19322.5p {vdd} 19897.5p {vdd} 19922.5p {vdd-0.3} 20297.5p {vdd-0.3} 20322.5p {vdd} 20497.5p {vdd}
+ 20522.5p {vdd-0.3} 20697.5p {vdd-0.3} 20722.5p {vdd} 21097.5p {vdd} 21122.5p {vdd-0.3} 21297.5p {vdd-0.3}
+ 21322.5p {vdd} 21497.5p {vdd} 21522.5p {vdd-0.3} 22097.5p {vdd-0.3} 22122.5p {vdd} 22297.5p {vdd}
+ 22322.5p {vdd-0.3} 22897.5p {vdd-0.3} 22922.5p {vdd} 23297.5p {vdd} 23322.5p {vdd-0.3} 23697.5p {vdd-0.3}
+ 23722.5p {vdd} 24097.5p {vdd} 24122.5p {vdd-0.3} 24297.5p {vdd-0.3} 24322.5p {vdd} 24497.5p {vdd}
+ 24522.5p {vdd-0.3} 24697.5p {vdd-0.3} 24722.5p {vdd} 24897.5p {vdd} 24922.5p {vdd-0.3} 25097.5p {vdd-0.3}
+ 25122.5p {vdd} 25297.5p {vdd} 25322.5p {vdd-0.3} 25400p {vdd-0.3} ) r=0 td=0
rdep sdep de_p 300
rden sden de_n 300
rdop sdop do_p 300
rdon sdon do_n 300
rdxp sdxp dx_p 300
rdxn sdxn dx_n 300
cw_de_p de_p 0 15f
cw_de_n de_n 0 15f
cw_do_p do_p 0 15f
cw_do_n do_n 0 15f
cw_dx_p dx_p 0 15f
cw_dx_n dx_n 0 15f

xclk k5q_p k5q_n c25i_p c25i_n c25q_p c25q_n c125i_p c125i_n c125q_p c125q_n rst_n vb vcc 0 clkgen
cw_c25i_p c25i_p 0 20f
cw_c25i_n c25i_n 0 20f
cw_c25q_p c25q_p 0 20f
cw_c25q_n c25q_n 0 20f
cw_c125i_p c125i_p 0 20f
cw_c125i_n c125i_n 0 20f
cw_c125q_p c125q_p 0 20f
cw_c125q_n c125q_n 0 20f
xdes de_p de_n do_p do_n dx_p dx_n c25i_p c25i_n c25q_p c25q_n c125i_p c125i_n c125q_p c125q_n
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31
+ e0 e1 e2 e3 ckw rst_n vb vcc vddl 0 deser
* the logic's inputs
cl_q0 q0 0 10f
cl_q1 q1 0 10f
cl_q2 q2 0 10f
cl_q3 q3 0 10f
cl_q4 q4 0 10f
cl_q5 q5 0 10f
cl_q6 q6 0 10f
cl_q7 q7 0 10f
cl_q8 q8 0 10f
cl_q9 q9 0 10f
cl_q10 q10 0 10f
cl_q11 q11 0 10f
cl_q12 q12 0 10f
cl_q13 q13 0 10f
cl_q14 q14 0 10f
cl_q15 q15 0 10f
cl_q16 q16 0 10f
cl_q17 q17 0 10f
cl_q18 q18 0 10f
cl_q19 q19 0 10f
cl_q20 q20 0 10f
cl_q21 q21 0 10f
cl_q22 q22 0 10f
cl_q23 q23 0 10f
cl_q24 q24 0 10f
cl_q25 q25 0 10f
cl_q26 q26 0 10f
cl_q27 q27 0 10f
cl_q28 q28 0 10f
cl_q29 q29 0 10f
cl_q30 q30 0 10f
cl_q31 q31 0 10f
cl_e0 e0 0 10f
cl_e1 e1 0 10f
cl_e2 e2 0 10f
cl_e3 e3 0 10f
cl_ckw ckw 0 10f

* the holding latches at the DC operating point (clocks standing still with their _p side high)
.nodeset v(xdes.xs1e.am_p)={vdd} v(xdes.xs1e.am_n)={vdd-0.29} v(xdes.xs1e.bs_p)={vdd} v(xdes.xs1e.bs_n)={vdd-0.29}
.nodeset v(xdes.xs1o.am_p)={vdd} v(xdes.xs1o.am_n)={vdd-0.29} v(xdes.xs1o.bs_p)={vdd} v(xdes.xs1o.bs_n)={vdd-0.29}
.nodeset v(xdes.xs2ea.am_p)={vdd} v(xdes.xs2ea.am_n)={vdd-0.29} v(xdes.xs2ea.bs_p)={vdd} v(xdes.xs2ea.bs_n)={vdd-0.29}
.nodeset v(xdes.xs2eb.am_p)={vdd} v(xdes.xs2eb.am_n)={vdd-0.29} v(xdes.xs2eb.bs_p)={vdd} v(xdes.xs2eb.bs_n)={vdd-0.29}
.nodeset v(xdes.xs2oa.am_p)={vdd} v(xdes.xs2oa.am_n)={vdd-0.29} v(xdes.xs2oa.bs_p)={vdd} v(xdes.xs2oa.bs_n)={vdd-0.29}
.nodeset v(xdes.xs2ob.am_p)={vdd} v(xdes.xs2ob.am_n)={vdd-0.29} v(xdes.xs2ob.bs_p)={vdd} v(xdes.xs2ob.bs_n)={vdd-0.29}
.nodeset v(xdes.x1_p)={vdd} v(xdes.x1_n)={vdd-0.29} v(xdes.x3_p)={vdd} v(xdes.x3_n)={vdd-0.29}

.control
set num_threads=1
set noaskquit
* ---- what is kept: words, clocks, converter nodes, every npn13G2's junctions ----
save q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31
save e0 e1 e2 e3 ckw rst_n vddl c25i_p c25i_n c125q_p c125q_n i(vcc) i(vddl)
foreach c xcc0 xcc1 xcc2 xcc3 xcc4 xcc5 xcc6 xcc7 xccx xcck
  save xdes.{$c}.lp xdes.{$c}.ln
end
set lat_r = ( xclk.xdiv1.xm xclk.xdiv1.xs xclk.xdiv2.xm xclk.xdiv2.xs )
set lat = ( xdes.xxx1 xdes.xxx2 xdes.xxx3 xdes.xxx4 )
foreach m xs1e xs1o xs2ea xs2eb xs2oa xs2ob
  foreach l xam xas xbm xbs xbr
    set lat = ( $lat xdes.{$m}.{$l} )
  end
end
set bufs = ( xbq xclk.xb25i xclk.xb25q xclk.xb125q )
set convs = ( xdes.xcc0 xdes.xcc1 xdes.xcc2 xdes.xcc3 xdes.xcc4 xdes.xcc5 xdes.xcc6 xdes.xcc7 xdes.xccx xdes.xcck )
set dlat = ( xqd_p xqd_n xqh_p xqh_n xqc_p xqc_n xqt xqf_p xqf_n )
set dlat_r = ( $dlat xqr xqrc )
set dbuf = ( xqi_p xqi_n xqt )
set dconv = ( xq1 xq2 )
set devs = ( )
foreach p $lat_r
  foreach d $dlat_r
    set devs = ( $devs {$p}.{$d} )
  end
end
foreach p $lat
  foreach d $dlat
    set devs = ( $devs {$p}.{$d} )
  end
end
foreach p $bufs
  foreach d $dbuf
    set devs = ( $devs {$p}.{$d} )
  end
end
foreach p $convs
  foreach d $dconv
    set devs = ( $devs {$p}.{$d} )
  end
end
let ndev = 0
foreach d $devs
  save @q.{$d}.qnpn13g2[vbe] @q.{$d}.qnpn13g2[vbc]
  let ndev = ndev + 1
end

* ---- the DC operating point (reset held) ----
op
let op_div1_i = v(xclk.d25i_p) - v(xclk.d25i_n)
let op_div1_q = v(xclk.d25q_p) - v(xclk.d25q_n)
let op_div2_i = v(c125i_p) - v(c125i_n)
let op_div2_q = v(xclk.d125q_p) - v(xclk.d125q_n)
let op_ck1 = v(xdes.ck1)
let op_ckw = v(ckw)
let op_vce_max = -10
let op_vce_min = 10
let op_vbc_max = -10
foreach d $devs
  let vbcj = @q.{$d}.qnpn13g2[vbc]
  let vcej = @q.{$d}.qnpn13g2[vbe] - vbcj
  if vcej > op_vce_max
    let op_vce_max = vcej
  end
  if vcej < op_vce_min
    let op_vce_min = vcej
  end
  if vbcj > op_vbc_max
    let op_vbc_max = vbcj
  end
end
echo "op_div1_i_v = $&op_div1_i"
echo "op_div1_q_v = $&op_div1_q"
echo "op_div2_i_v = $&op_div2_i"
echo "op_div2_q_v = $&op_div2_q"
echo "op_ck1_v = $&op_ck1"
echo "op_ckw_v = $&op_ckw"
echo "op_vce_min = $&op_vce_min"
echo "op_vce_max = $&op_vce_max"
echo "op_vbc_max = $&op_vbc_max"

* ---- the transient from that operating point ----
tran 1p 39.5n 0 4p
let lvl = vecmax(v(vddl))/2
* the PRBS7, seed all ones: p[n] = p[n-6] xor p[n-7]
let p = vector(127)
let n = 0
while n < 7
  let p[n] = 1
  let n = n + 1
end
while n < 127
  let x = p[n-6] + p[n-7]
  let p[n] = x - 2*floor(x/2)
  let n = n + 1
end
let nmeasfail = 0
let trel = vector(2)
let trel[0] = 1.05n
let trel[1] = 20.85n
let sidx = 0
while sidx < 2
  let s = vector(96)
  let ee = vector(12)
  let tstart = trel[sidx] + 8.5n
  let w = 0
  let tw = tstart
  while w < 3
    let tf = -1
    meas tran tf when v(ckw)=$&lvl fall=1 td=$&tw
    if tf < 0
      let nmeasfail = nmeasfail + 1
    end
    let j = 0
    foreach qq q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31
      let vq = -10
      meas tran vq find v($qq) at=$&tf
      if vq < -5
        let nmeasfail = nmeasfail + 1
      end
      let s[32*w + j] = vq gt lvl
      let j = j + 1
    end
    let k = 0
    foreach qq e0 e1 e2 e3
      let vq = -10
      meas tran vq find v($qq) at=$&tf
      if vq < -5
        let nmeasfail = nmeasfail + 1
      end
      let ee[4*w + k] = vq gt lvl
      let k = k + 1
    end
    let tw = tf + 0.1n
    let w = w + 1
  end
  * the even serial bits against the recurrence, the odd bits against the even bit before them
  let prbs_err = 0
  let pair_err = 0
  let i = 0
  while i < 48
    let pair_err = pair_err + abs(s[2*i + 1] - s[2*i])
    if i > 6
      let x = s[2*i] + s[2*i - 12] + s[2*i - 14]
      let prbs_err = prbs_err + x - 2*floor(x/2)
    end
    let i = i + 1
  end
  * e_k against q[8k+6]
  let e_err = 0
  let w = 0
  while w < 3
    let k = 0
    while k < 4
      let e_err = e_err + abs(ee[4*w + k] - s[32*w + 8*k + 6])
      let k = k + 1
    end
    let w = w + 1
  end
  * offset: the PRBS7 index of q0 of the first word
  let offset = -1
  let k = 0
  while k < 127
    let mism = 0
    let i = 0
    while i < 48
      let ix = k + i
      let ix = ix - 127*floor(ix/127)
      let mism = mism + abs(s[2*i] - p[ix])
      if mism > 0
        let i = 48
      end
      let i = i + 1
    end
    if mism = 0
      let offset = k
      let k = 127
    end
    let k = k + 1
  end
  * q0 transitions over the three words
  let tog = 0
  let w = 1
  while w < 3
    let tog = tog + abs(s[32*w] - s[32*(w - 1)])
    let w = w + 1
  end
  let tog_all = 0
  let i = 1
  while i < 96
    let tog_all = tog_all + abs(s[i] - s[i - 1])
    let i = i + 1
  end
  * clock phases after the release, against the ck5q crossings (134 ps + m*200 ps)
  let tph = trel[sidx] + 5n
  let t25 = -1
  meas tran t25 when v(c25i_p)=v(c25i_n) rise=1 td=$&tph
  let ph25 = t25 - 134p
  let ph25 = (ph25 - 400p*floor(ph25/400p))*1e12
  let t125 = -1
  meas tran t125 when v(c125q_p)=v(c125q_n) rise=1 td=$&tph
  let ph125 = t125 - 134p
  let ph125 = (ph125 - 800p*floor(ph125/800p))*1e12
  let tk1 = -1
  let tk2 = -1
  meas tran tk1 when v(ckw)=$&lvl rise=1 td=$&tph
  let tk1d = tk1 + 0.1n
  meas tran tk2 when v(ckw)=$&lvl rise=1 td=$&tk1d
  let ckwper = (tk2 - tk1)*1e9
  let sn = sidx + 1
  echo "prbs_err_$&sn = $&prbs_err"
  echo "pair_err_$&sn = $&pair_err"
  echo "e_err_$&sn = $&e_err"
  echo "offset_$&sn = $&offset"
  echo "toggles_$&sn = $&tog_all"
  echo "c25i_phase_ps_$&sn = $&ph25"
  echo "c125q_phase_ps_$&sn = $&ph125"
  echo "ckw_per_ns_$&sn = $&ckwper"
  let sidx = sidx + 1
end
echo "nmeasfail = $&nmeasfail"
* ---- worst junction voltages over the whole run ----
let vce_max = -10
let vce_min = 10
let vbc_max = -10
foreach d $devs
  let vbcj = @q.{$d}.qnpn13g2[vbc]
  let vcej = @q.{$d}.qnpn13g2[vbe] - vbcj
  let m1 = vecmax(vcej)
  let m2 = vecmin(vcej)
  let m3 = vecmax(vbcj)
  if m1 > vce_max
    let vce_max = m1
  end
  if m2 < vce_min
    let vce_min = m2
  end
  if m3 > vbc_max
    let vbc_max = m3
  end
end
let lpmax = 0
foreach c xcc0 xcc1 xcc2 xcc3 xcc4 xcc5 xcc6 xcc7 xccx xcck
  let m1 = vecmax(v(xdes.{$c}.lp))
  let m2 = vecmax(v(xdes.{$c}.ln))
  if m1 > lpmax
    let lpmax = m1
  end
  if m2 > lpmax
    let lpmax = m2
  end
end
meas tran ivcc avg i(vcc) from=10n to=19n
meas tran ivddl avg i(vddl) from=10n to=19n
let ivcc_ma = -ivcc*1e3
let ivddl_ma = -ivddl*1e3
echo "npn_count = $&ndev"
echo "worst_vce_min = $&vce_min"
echo "worst_vce_max = $&vce_max"
echo "worst_vbc_max = $&vbc_max"
echo "worst_lv_gate_v = $&lpmax"
echo "ivcc_ma = $&ivcc_ma"
echo "ivddl_ma = $&ivddl_ma"
.endc
.end
