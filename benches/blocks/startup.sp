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
*   inverted and 100 ps later (as the odd slicer, half a 5 GHz period later: its legs are crossed
*   onto do_n / do_p); dx = de (the error slicer decides at the even instants). So the serial
*   10 Gb/s stream is p0 ~p0 p1 ~p1 p2 ~p2 ...: the even serial bits (q0, q2, .. of a word, from
*   de) follow the PRBS7's recurrence p[n] = p[n-6] xor p[n-7], each odd bit is the inverse of the
*   even bit before it, so the order of every bit of the word and the error bit's place are
*   read from the words themselves. The PRBS7 data (127 bits, 25.4 ns, repeated) is the inline
*   PWL of the cml_demux2 bench; every source level rides on ckdc, which ramps with vcc.
* Supplies: vcc and vddl ramp from 0 over 1 ns, and the transient starts from all nodes at 0 V
*   (uic, as the lane: ngspice finds no DC operating point of clkgen with the whole deser,
*   docs/notes/deser.md); vb from the real bias block, its 100 uA reference ramped with the
*   supplies (the conventions' stand-in, 1 kohm into 10 pF, took tens of ns to charge from 0 V:
*   the dividers had no tail current at the first release). The clock's and the data's levels
*   ride on ckdc (0 to vcc with the supplies), so no source drives a base above a collector
*   while vcc is still at 0 V.
* Reset: rst_n through 1 kohm from a PWL source: low from the start, high at 10.0 ns (start 1, as
*   the lane, once the bias is up), low again at 28.5 ns and high at 29.8 ns (start 2). The second release is 99 clock periods
*   (19.8 ns) after the first, an odd number: the first divider takes the other 5 GHz edge as its
*   first, so c25i's phase against the data is the other of its two.
* Figures, per start s (1, 2), from three consecutive words read at ckw's falling edges from
*   8.5 ns after the release on:
*   bit_order_err_s: the bits of the three words (96) that differ from the serial stream with
*     q0 the earliest bit and q0..q31 consecutive serial bits (q[2i] = p[offset + i], q[2i+1] =
*     ~p[offset + i], word after word); 0 shows that bit order by simulation; 96 when no offset
*     was found. bit_order_s: 1 when bit_order_err_s is 0, else 0.
*   e_pos_s: the j (0..7) for which e_k equals q[8k+j] in all twelve e bits of the three words,
*     when exactly one j does (else -1): the error decision's place in each 8-bit group, shown
*     by simulation (e_pos_matches_s: how many j did). e_err_s: e_k unequal to q[8k+6].
*   prbs_err_s (even bits breaking the PRBS7 recurrence), pair_err_s (odd bits not the inverse of
*     the even bit before them), offset_s (the PRBS7 index of q0 of the first word read, by
*     search), toggles_s (transitions over the 96 bits);
*   the start phases, against the ck5q crossings (134 ps + m*200 ps): c25i_phase_ps_s (first
*     divider: a rising crossing of c25i after the release, modulo 400 ps), c125q_phase_ps_s
*     (second divider: c125q, modulo 800 ps) and ckw_phase_ps_s (cmos_div4: ckw's rising edge at
*     vddl/2, modulo 3.2 ns); ckw_per_ns_s (the word clock's period).
*   rst_* figures: the dividers' outputs and the CMOS clocks at 9.9 ns, reset held.
*   worst_* from 9 ns on (the supplies and the bias up): the largest Vce and Vbc and the smallest
*   Vce of every npn13G2 (internal junctions, Vce = vbe - vbc), the highest lv PMOS gate in the
*   converters (lp, ln); and the vcc and vddl currents (19 to 28 ns).
* Models and standard cells: signoff's header and netlist (they replace a deck's own .lib and .include
* lines); a stand-alone run includes the corner's .lib lines from $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models
* and $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice first.
.param vdd=2.5
.param vddl=1.2
.include ../../blocks/cml_latch.sp
.include ../../blocks/bias.sp
.include ../../blocks/cml_latch_r.sp
.include ../../blocks/clkbuf.sp
.include ../../blocks/cml2cmos.sp
.include ../../blocks/cmos_div4.sp
.include ../../blocks/cmos_demux4.sp
.include ../../parents/cml_div2.sp
.include ../../parents/cml_demux2.sp
.include ../../parents/clkgen.sp
.include ../../parents/deser.sp

* supplies and the bias stand-in ramp up from 0 over 1 ns; ckdc carries the sources' levels
.options klu
vcc vcc 0 pwl(0 0 1n {vdd})
vddl vddl 0 pwl(0 0 1n {vddl})
vckdc ckdc 0 pwl(0 0 1n {vdd})
* vb from the real bias block (as in rx_slice), its 100 uA reference ramped with the supplies
iref vcc iref pwl(0 0 1n 100u)
xbias iref vb vcm vcc vddl 0 bias

* ck5q: 5 GHz, 25 ohm a leg, crossings at 134 ps + m*200 ps
vckp sckp ckdc pulse(-0.3 0 124p 20p 20p 80p 200p)
vckn sckn ckdc pulse(0 -0.3 124p 20p 20p 80p 200p)
rckp sckp ck5q_p 25
rckn sckn ck5q_n 25
xbq ck5q_p ck5q_n k5q_p k5q_n vb vcc 0 clkbuf
cw_k5q_p k5q_p 0 15f
cw_k5q_n k5q_n 0 15f

* reset
vrst srst 0 pwl(0 0 10n 0 10.1n {vddl} 28.5n {vddl} 28.6n 0 29.8n 0 29.9n {vddl})
rrst srst rst_n 1k

* slicer outputs: PRBS7 at 5 Gb/s, 300 ohm a leg, levels on ckdc (0 = vcc, -0.3 = vcc - 0.3 V)
vdep sdep ckdc pwl(
+ 0.0p 0 1297.5p 0 1322.5p -0.3 2497.5p -0.3 2522.5p 0 2697.5p 0
+ 2722.5p -0.3 3697.5p -0.3 3722.5p 0 4097.5p 0 4122.5p -0.3 4897.5p -0.3
+ 4922.5p 0 5097.5p 0 5122.5p -0.3 5297.5p -0.3 5322.5p 0 5497.5p 0
+ 5522.5p -0.3 6097.5p -0.3 6122.5p 0 6897.5p 0 6922.5p -0.3 7297.5p -0.3
+ 7322.5p 0 7497.5p 0 7522.5p -0.3 8097.5p -0.3 8122.5p 0 8297.5p 0
+ 8322.5p -0.3 8497.5p -0.3 8522.5p 0 8897.5p 0 8922.5p -0.3 9297.5p -0.3
+ 9322.5p 0 9897.5p 0 9922.5p -0.3 10097.5p -0.3 10122.5p 0 10297.5p 0
+ 10322.5p -0.3 10497.5p -0.3 10522.5p 0 10697.5p 0 10722.5p -0.3 11097.5p -0.3
+ 11122.5p 0 12097.5p 0 12122.5p -0.3 12297.5p -0.3 12322.5p 0 12497.5p 0
+ 12522.5p -0.3 13297.5p -0.3 13322.5p 0 13897.5p 0 13922.5p -0.3 14497.5p -0.3
+ 14522.5p 0 14697.5p 0 14722.5p -0.3 15097.5p -0.3 15122.5p 0 15297.5p 0
+ 15322.5p -0.3 15697.5p -0.3 15722.5p 0 16097.5p 0 16122.5p -0.3 16297.5p -0.3
+ 16322.5p 0 16697.5p 0 16722.5p -0.3 16897.5p -0.3 16922.5p 0 17097.5p 0
+ 17122.5p -0.3 17297.5p -0.3 17322.5p 0 17697.5p 0 17722.5p -0.3 17897.5p -0.3
+ 17922.5p 0 18697.5p 0 18722.5p -0.3 18897.5p -0.3 18922.5p 0 19297.5p 0
+ 19322.5p -0.3 19897.5p -0.3 19922.5p 0 20297.5p 0 20322.5p -0.3 20497.5p -0.3
+ 20522.5p 0 20697.5p 0 20722.5p -0.3 21097.5p -0.3 21122.5p 0 21297.5p 0
+ 21322.5p -0.3 21497.5p -0.3 21522.5p 0 22097.5p 0 22122.5p -0.3 22297.5p -0.3
+ 22322.5p 0 22897.5p 0 22922.5p -0.3 23297.5p -0.3 23322.5p 0 23697.5p 0
+ 23722.5p -0.3 24097.5p -0.3 24122.5p 0 24297.5p 0 24322.5p -0.3 24497.5p -0.3
+ 24522.5p 0 24697.5p 0 24722.5p -0.3 24897.5p -0.3 24922.5p 0 25097.5p 0
+ 25122.5p -0.3 25297.5p -0.3 25322.5p 0 25400p 0 ) r=0 td=0
vden sden ckdc pwl(
+ 0.0p -0.3 1297.5p -0.3 1322.5p 0 2497.5p 0 2522.5p -0.3 2697.5p -0.3
+ 2722.5p 0 3697.5p 0 3722.5p -0.3 4097.5p -0.3 4122.5p 0 4897.5p 0
+ 4922.5p -0.3 5097.5p -0.3 5122.5p 0 5297.5p 0 5322.5p -0.3 5497.5p -0.3
+ 5522.5p 0 6097.5p 0 6122.5p -0.3 6897.5p -0.3 6922.5p 0 7297.5p 0
+ 7322.5p -0.3 7497.5p -0.3 7522.5p 0 8097.5p 0 8122.5p -0.3 8297.5p -0.3
+ 8322.5p 0 8497.5p 0 8522.5p -0.3 8897.5p -0.3 8922.5p 0 9297.5p 0
+ 9322.5p -0.3 9897.5p -0.3 9922.5p 0 10097.5p 0 10122.5p -0.3 10297.5p -0.3
+ 10322.5p 0 10497.5p 0 10522.5p -0.3 10697.5p -0.3 10722.5p 0 11097.5p 0
+ 11122.5p -0.3 12097.5p -0.3 12122.5p 0 12297.5p 0 12322.5p -0.3 12497.5p -0.3
+ 12522.5p 0 13297.5p 0 13322.5p -0.3 13897.5p -0.3 13922.5p 0 14497.5p 0
+ 14522.5p -0.3 14697.5p -0.3 14722.5p 0 15097.5p 0 15122.5p -0.3 15297.5p -0.3
+ 15322.5p 0 15697.5p 0 15722.5p -0.3 16097.5p -0.3 16122.5p 0 16297.5p 0
+ 16322.5p -0.3 16697.5p -0.3 16722.5p 0 16897.5p 0 16922.5p -0.3 17097.5p -0.3
+ 17122.5p 0 17297.5p 0 17322.5p -0.3 17697.5p -0.3 17722.5p 0 17897.5p 0
+ 17922.5p -0.3 18697.5p -0.3 18722.5p 0 18897.5p 0 18922.5p -0.3 19297.5p -0.3
+ 19322.5p 0 19897.5p 0 19922.5p -0.3 20297.5p -0.3 20322.5p 0 20497.5p 0
+ 20522.5p -0.3 20697.5p -0.3 20722.5p 0 21097.5p 0 21122.5p -0.3 21297.5p -0.3
+ 21322.5p 0 21497.5p 0 21522.5p -0.3 22097.5p -0.3 22122.5p 0 22297.5p 0
+ 22322.5p -0.3 22897.5p -0.3 22922.5p 0 23297.5p 0 23322.5p -0.3 23697.5p -0.3
+ 23722.5p 0 24097.5p 0 24122.5p -0.3 24297.5p -0.3 24322.5p 0 24497.5p 0
+ 24522.5p -0.3 24697.5p -0.3 24722.5p 0 24897.5p 0 24922.5p -0.3 25097.5p -0.3
+ 25122.5p 0 25297.5p 0 25322.5p -0.3 25400p -0.3 ) r=0 td=0
vdop sdop ckdc pwl(
+ 0.0p 0 1297.5p 0 1322.5p -0.3 2497.5p -0.3 2522.5p 0 2697.5p 0
+ 2722.5p -0.3 3697.5p -0.3 3722.5p 0 4097.5p 0 4122.5p -0.3 4897.5p -0.3
+ 4922.5p 0 5097.5p 0 5122.5p -0.3 5297.5p -0.3 5322.5p 0 5497.5p 0
+ 5522.5p -0.3 6097.5p -0.3 6122.5p 0 6897.5p 0 6922.5p -0.3 7297.5p -0.3
+ 7322.5p 0 7497.5p 0 7522.5p -0.3 8097.5p -0.3 8122.5p 0 8297.5p 0
+ 8322.5p -0.3 8497.5p -0.3 8522.5p 0 8897.5p 0 8922.5p -0.3 9297.5p -0.3
+ 9322.5p 0 9897.5p 0 9922.5p -0.3 10097.5p -0.3 10122.5p 0 10297.5p 0
+ 10322.5p -0.3 10497.5p -0.3 10522.5p 0 10697.5p 0 10722.5p -0.3 11097.5p -0.3
+ 11122.5p 0 12097.5p 0 12122.5p -0.3 12297.5p -0.3 12322.5p 0 12497.5p 0
+ 12522.5p -0.3 13297.5p -0.3 13322.5p 0 13897.5p 0 13922.5p -0.3 14497.5p -0.3
+ 14522.5p 0 14697.5p 0 14722.5p -0.3 15097.5p -0.3 15122.5p 0 15297.5p 0
+ 15322.5p -0.3 15697.5p -0.3 15722.5p 0 16097.5p 0 16122.5p -0.3 16297.5p -0.3
+ 16322.5p 0 16697.5p 0 16722.5p -0.3 16897.5p -0.3 16922.5p 0 17097.5p 0
+ 17122.5p -0.3 17297.5p -0.3 17322.5p 0 17697.5p 0 17722.5p -0.3 17897.5p -0.3
+ 17922.5p 0 18697.5p 0 18722.5p -0.3 18897.5p -0.3 18922.5p 0 19297.5p 0
+ 19322.5p -0.3 19897.5p -0.3 19922.5p 0 20297.5p 0 20322.5p -0.3 20497.5p -0.3
+ 20522.5p 0 20697.5p 0 20722.5p -0.3 21097.5p -0.3 21122.5p 0 21297.5p 0
+ 21322.5p -0.3 21497.5p -0.3 21522.5p 0 22097.5p 0 22122.5p -0.3 22297.5p -0.3
+ 22322.5p 0 22897.5p 0 22922.5p -0.3 23297.5p -0.3 23322.5p 0 23697.5p 0
+ 23722.5p -0.3 24097.5p -0.3 24122.5p 0 24297.5p 0 24322.5p -0.3 24497.5p -0.3
+ 24522.5p 0 24697.5p 0 24722.5p -0.3 24897.5p -0.3 24922.5p 0 25097.5p 0
+ 25122.5p -0.3 25297.5p -0.3 25322.5p 0 25400p 0 ) r=0 td=100p
vdon sdon ckdc pwl(
+ 0.0p -0.3 1297.5p -0.3 1322.5p 0 2497.5p 0 2522.5p -0.3 2697.5p -0.3
+ 2722.5p 0 3697.5p 0 3722.5p -0.3 4097.5p -0.3 4122.5p 0 4897.5p 0
+ 4922.5p -0.3 5097.5p -0.3 5122.5p 0 5297.5p 0 5322.5p -0.3 5497.5p -0.3
+ 5522.5p 0 6097.5p 0 6122.5p -0.3 6897.5p -0.3 6922.5p 0 7297.5p 0
+ 7322.5p -0.3 7497.5p -0.3 7522.5p 0 8097.5p 0 8122.5p -0.3 8297.5p -0.3
+ 8322.5p 0 8497.5p 0 8522.5p -0.3 8897.5p -0.3 8922.5p 0 9297.5p 0
+ 9322.5p -0.3 9897.5p -0.3 9922.5p 0 10097.5p 0 10122.5p -0.3 10297.5p -0.3
+ 10322.5p 0 10497.5p 0 10522.5p -0.3 10697.5p -0.3 10722.5p 0 11097.5p 0
+ 11122.5p -0.3 12097.5p -0.3 12122.5p 0 12297.5p 0 12322.5p -0.3 12497.5p -0.3
+ 12522.5p 0 13297.5p 0 13322.5p -0.3 13897.5p -0.3 13922.5p 0 14497.5p 0
+ 14522.5p -0.3 14697.5p -0.3 14722.5p 0 15097.5p 0 15122.5p -0.3 15297.5p -0.3
+ 15322.5p 0 15697.5p 0 15722.5p -0.3 16097.5p -0.3 16122.5p 0 16297.5p 0
+ 16322.5p -0.3 16697.5p -0.3 16722.5p 0 16897.5p 0 16922.5p -0.3 17097.5p -0.3
+ 17122.5p 0 17297.5p 0 17322.5p -0.3 17697.5p -0.3 17722.5p 0 17897.5p 0
+ 17922.5p -0.3 18697.5p -0.3 18722.5p 0 18897.5p 0 18922.5p -0.3 19297.5p -0.3
+ 19322.5p 0 19897.5p 0 19922.5p -0.3 20297.5p -0.3 20322.5p 0 20497.5p 0
+ 20522.5p -0.3 20697.5p -0.3 20722.5p 0 21097.5p 0 21122.5p -0.3 21297.5p -0.3
+ 21322.5p 0 21497.5p 0 21522.5p -0.3 22097.5p -0.3 22122.5p 0 22297.5p 0
+ 22322.5p -0.3 22897.5p -0.3 22922.5p 0 23297.5p 0 23322.5p -0.3 23697.5p -0.3
+ 23722.5p 0 24097.5p 0 24122.5p -0.3 24297.5p -0.3 24322.5p 0 24497.5p 0
+ 24522.5p -0.3 24697.5p -0.3 24722.5p 0 24897.5p 0 24922.5p -0.3 25097.5p -0.3
+ 25122.5p 0 25297.5p 0 25322.5p -0.3 25400p -0.3 ) r=0 td=100p
vdxp sdxp ckdc pwl(
+ 0.0p 0 1297.5p 0 1322.5p -0.3 2497.5p -0.3 2522.5p 0 2697.5p 0
+ 2722.5p -0.3 3697.5p -0.3 3722.5p 0 4097.5p 0 4122.5p -0.3 4897.5p -0.3
+ 4922.5p 0 5097.5p 0 5122.5p -0.3 5297.5p -0.3 5322.5p 0 5497.5p 0
+ 5522.5p -0.3 6097.5p -0.3 6122.5p 0 6897.5p 0 6922.5p -0.3 7297.5p -0.3
+ 7322.5p 0 7497.5p 0 7522.5p -0.3 8097.5p -0.3 8122.5p 0 8297.5p 0
+ 8322.5p -0.3 8497.5p -0.3 8522.5p 0 8897.5p 0 8922.5p -0.3 9297.5p -0.3
+ 9322.5p 0 9897.5p 0 9922.5p -0.3 10097.5p -0.3 10122.5p 0 10297.5p 0
+ 10322.5p -0.3 10497.5p -0.3 10522.5p 0 10697.5p 0 10722.5p -0.3 11097.5p -0.3
+ 11122.5p 0 12097.5p 0 12122.5p -0.3 12297.5p -0.3 12322.5p 0 12497.5p 0
+ 12522.5p -0.3 13297.5p -0.3 13322.5p 0 13897.5p 0 13922.5p -0.3 14497.5p -0.3
+ 14522.5p 0 14697.5p 0 14722.5p -0.3 15097.5p -0.3 15122.5p 0 15297.5p 0
+ 15322.5p -0.3 15697.5p -0.3 15722.5p 0 16097.5p 0 16122.5p -0.3 16297.5p -0.3
+ 16322.5p 0 16697.5p 0 16722.5p -0.3 16897.5p -0.3 16922.5p 0 17097.5p 0
+ 17122.5p -0.3 17297.5p -0.3 17322.5p 0 17697.5p 0 17722.5p -0.3 17897.5p -0.3
+ 17922.5p 0 18697.5p 0 18722.5p -0.3 18897.5p -0.3 18922.5p 0 19297.5p 0
+ 19322.5p -0.3 19897.5p -0.3 19922.5p 0 20297.5p 0 20322.5p -0.3 20497.5p -0.3
+ 20522.5p 0 20697.5p 0 20722.5p -0.3 21097.5p -0.3 21122.5p 0 21297.5p 0
+ 21322.5p -0.3 21497.5p -0.3 21522.5p 0 22097.5p 0 22122.5p -0.3 22297.5p -0.3
+ 22322.5p 0 22897.5p 0 22922.5p -0.3 23297.5p -0.3 23322.5p 0 23697.5p 0
+ 23722.5p -0.3 24097.5p -0.3 24122.5p 0 24297.5p 0 24322.5p -0.3 24497.5p -0.3
+ 24522.5p 0 24697.5p 0 24722.5p -0.3 24897.5p -0.3 24922.5p 0 25097.5p 0
+ 25122.5p -0.3 25297.5p -0.3 25322.5p 0 25400p 0 ) r=0 td=0
vdxn sdxn ckdc pwl(
+ 0.0p -0.3 1297.5p -0.3 1322.5p 0 2497.5p 0 2522.5p -0.3 2697.5p -0.3
+ 2722.5p 0 3697.5p 0 3722.5p -0.3 4097.5p -0.3 4122.5p 0 4897.5p 0
+ 4922.5p -0.3 5097.5p -0.3 5122.5p 0 5297.5p 0 5322.5p -0.3 5497.5p -0.3
+ 5522.5p 0 6097.5p 0 6122.5p -0.3 6897.5p -0.3 6922.5p 0 7297.5p 0
+ 7322.5p -0.3 7497.5p -0.3 7522.5p 0 8097.5p 0 8122.5p -0.3 8297.5p -0.3
+ 8322.5p 0 8497.5p 0 8522.5p -0.3 8897.5p -0.3 8922.5p 0 9297.5p 0
+ 9322.5p -0.3 9897.5p -0.3 9922.5p 0 10097.5p 0 10122.5p -0.3 10297.5p -0.3
+ 10322.5p 0 10497.5p 0 10522.5p -0.3 10697.5p -0.3 10722.5p 0 11097.5p 0
+ 11122.5p -0.3 12097.5p -0.3 12122.5p 0 12297.5p 0 12322.5p -0.3 12497.5p -0.3
+ 12522.5p 0 13297.5p 0 13322.5p -0.3 13897.5p -0.3 13922.5p 0 14497.5p 0
+ 14522.5p -0.3 14697.5p -0.3 14722.5p 0 15097.5p 0 15122.5p -0.3 15297.5p -0.3
+ 15322.5p 0 15697.5p 0 15722.5p -0.3 16097.5p -0.3 16122.5p 0 16297.5p 0
+ 16322.5p -0.3 16697.5p -0.3 16722.5p 0 16897.5p 0 16922.5p -0.3 17097.5p -0.3
+ 17122.5p 0 17297.5p 0 17322.5p -0.3 17697.5p -0.3 17722.5p 0 17897.5p 0
+ 17922.5p -0.3 18697.5p -0.3 18722.5p 0 18897.5p 0 18922.5p -0.3 19297.5p -0.3
+ 19322.5p 0 19897.5p 0 19922.5p -0.3 20297.5p -0.3 20322.5p 0 20497.5p 0
+ 20522.5p -0.3 20697.5p -0.3 20722.5p 0 21097.5p 0 21122.5p -0.3 21297.5p -0.3
+ 21322.5p 0 21497.5p 0 21522.5p -0.3 22097.5p -0.3 22122.5p 0 22297.5p 0
+ 22322.5p -0.3 22897.5p -0.3 22922.5p 0 23297.5p 0 23322.5p -0.3 23697.5p -0.3
+ 23722.5p 0 24097.5p 0 24122.5p -0.3 24297.5p -0.3 24322.5p 0 24497.5p 0
+ 24522.5p -0.3 24697.5p -0.3 24722.5p 0 24897.5p 0 24922.5p -0.3 25097.5p -0.3
+ 25122.5p 0 25297.5p 0 25322.5p -0.3 25400p -0.3 ) r=0 td=0
rdep sdep de_p 300
rden sden de_n 300
* do inverted: the odd source's legs crossed
rdop sdop do_n 300
rdon sdon do_p 300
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

* No .nodeset: the transient starts from 0 V (uic), where the reset and the clocks' start set the
* holding latches; a deck that solves the DC operating point needs the lines of docs/notes/deser.md.

.control
set num_threads=1
set noaskquit
* ---- what is kept: words, clocks, converter nodes, every npn13G2's junctions ----
save q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31
save e0 e1 e2 e3 ckw rst_n vddl c25i_p c25i_n c125q_p c125q_n i(vcc) i(vddl)
save xclk.d25i_p xclk.d25i_n xclk.d25q_p xclk.d25q_n c125i_p c125i_n xclk.d125q_p xclk.d125q_n xdes.ck1 vb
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

* ---- the transient from 0 V (uic), the supplies ramping ----
tran 10p 48.5n 0 3p uic
let lvl = vecmax(v(vddl))/2
* the reset-held state at 9.9 ns (the dividers forced, the clocks standing still)
let rst_div1_i_v = -10
let rst_div1_q_v = -10
let rst_div2_i_v = -10
let rst_div2_q_v = -10
let rst_ck1_v = -10
let rst_ckw_v = -10
let dd = v(xclk.d25i_p) - v(xclk.d25i_n)
meas tran rst_div1_i_v find dd at=9.9n
let dd = v(xclk.d25q_p) - v(xclk.d25q_n)
meas tran rst_div1_q_v find dd at=9.9n
let dd = v(c125i_p) - v(c125i_n)
meas tran rst_div2_i_v find dd at=9.9n
let dd = v(xclk.d125q_p) - v(xclk.d125q_n)
meas tran rst_div2_q_v find dd at=9.9n
meas tran rst_ck1_v find v(xdes.ck1) at=9.9n
meas tran rst_ckw_v find v(ckw) at=9.9n
let rst_vb_v = -10
meas tran rst_vb_v find v(vb) at=9.9n
echo "rst_vb_v = $&rst_vb_v"
echo "rst_div1_i_v = $&rst_div1_i_v"
echo "rst_div1_q_v = $&rst_div1_q_v"
echo "rst_div2_i_v = $&rst_div2_i_v"
echo "rst_div2_q_v = $&rst_div2_q_v"
echo "rst_ck1_v = $&rst_ck1_v"
echo "rst_ckw_v = $&rst_ckw_v"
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
let trel[0] = 10.05n
let trel[1] = 29.85n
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
  * the even serial bits against the recurrence, the odd bits against the inverse of the even bit
  * before them
  let prbs_err = 0
  let pair_err = 0
  let i = 0
  while i < 48
    let pair_err = pair_err + 1 - abs(s[2*i + 1] - s[2*i])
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
  * the bit order: every bit of the three words against the serial stream from offset on
  let border_err = 96
  if offset > -1
    let border_err = 0
    let i = 0
    while i < 48
      let ix = offset + i
      let ix = ix - 127*floor(ix/127)
      let border_err = border_err + abs(s[2*i] - p[ix]) + abs(s[2*i + 1] - (1 - p[ix]))
      let i = i + 1
    end
  end
  let border_ok = 0
  if border_err = 0
    let border_ok = 1
  end
  * the error bit's place: the j of q[8k+j] that e_k equals in all twelve e bits
  let e_pos = -1
  let e_nm = 0
  let j = 0
  while j < 8
    let mm = 0
    let w = 0
    while w < 3
      let k = 0
      while k < 4
        let mm = mm + abs(ee[4*w + k] - s[32*w + 8*k + j])
        let k = k + 1
      end
      let w = w + 1
    end
    if mm = 0
      let e_pos = j
      let e_nm = e_nm + 1
    end
    let j = j + 1
  end
  if e_nm > 1
    let e_pos = -1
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
  let phw = tk1 - 134p
  let phw = (phw - 3.2n*floor(phw/3.2n))*1e12
  if t25 < 0 | t125 < 0 | tk1 < 0 | tk2 < 0
    let nmeasfail = nmeasfail + 1
  end
  let sn = sidx + 1
  echo "bit_order_err_$&sn = $&border_err"
  echo "bit_order_$&sn = $&border_ok"
  echo "e_pos_$&sn = $&e_pos"
  echo "e_pos_matches_$&sn = $&e_nm"
  echo "prbs_err_$&sn = $&prbs_err"
  echo "pair_err_$&sn = $&pair_err"
  echo "e_err_$&sn = $&e_err"
  echo "offset_$&sn = $&offset"
  echo "toggles_$&sn = $&tog_all"
  echo "c25i_phase_ps_$&sn = $&ph25"
  echo "c125q_phase_ps_$&sn = $&ph125"
  echo "ckw_phase_ps_$&sn = $&phw"
  echo "ckw_per_ns_$&sn = $&ckwper"
  let sidx = sidx + 1
end
echo "nmeasfail = $&nmeasfail"
* ---- worst junction voltages from 9 ns on (the supplies and the bias up), with the device ----
let win = 10*(time lt 9n)
let vce_max = -10
let vce_min = 10
let vbc_max = -10
foreach d $devs
  let vbcj = @q.{$d}.qnpn13g2[vbc]
  let vcej = @q.{$d}.qnpn13g2[vbe] - vbcj
  let m1 = vecmax(vcej - win)
  let m2 = vecmin(vcej + win)
  let m3 = vecmax(vbcj - win)
  if m1 > vce_max
    let vce_max = m1
    set vce_max_dev = {$d}
  end
  if m2 < vce_min
    let vce_min = m2
    set vce_min_dev = {$d}
  end
  if m3 > vbc_max
    let vbc_max = m3
    set vbc_max_dev = {$d}
  end
end
* when the largest Vce happens
let vcew = @q.{$vce_max_dev}.qnpn13g2[vbe] - @q.{$vce_max_dev}.qnpn13g2[vbc]
let tvw = -1
let vwl = vce_max - 0.002
meas tran tvw when vcew=$&vwl cross=1 from=9n
let worst_vce_max_t_ns = tvw*1e9
let lpmax = 0
foreach c xcc0 xcc1 xcc2 xcc3 xcc4 xcc5 xcc6 xcc7 xccx xcck
  let m1 = vecmax(v(xdes.{$c}.lp) - win)
  let m2 = vecmax(v(xdes.{$c}.ln) - win)
  if m1 > lpmax
    let lpmax = m1
  end
  if m2 > lpmax
    let lpmax = m2
  end
end
meas tran ivcc avg i(vcc) from=19n to=28n
meas tran ivddl avg i(vddl) from=19n to=28n
let ivcc_ma = -ivcc*1e3
let ivddl_ma = -ivddl*1e3
echo "npn_count = $&ndev"
echo "worst_vce_min = $&vce_min"
echo "worst_vce_min_at: $vce_min_dev"
echo "worst_vce_max_at: $vce_max_dev"
echo "worst_vbc_max_at: $vbc_max_dev"
echo "worst_vce_max_t_ns = $&worst_vce_max_t_ns"
echo "worst_vce_max = $&vce_max"
echo "worst_vbc_max = $&vbc_max"
echo "worst_lv_gate_v = $&lpmax"
echo "ivcc_ma = $&ivcc_ma"
echo "ivddl_ma = $&ivddl_ma"
.endc
.end
