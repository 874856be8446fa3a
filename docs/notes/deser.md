# clkgen and deser (parents)

## clkgen
`clkgen ck_p ck_n c25i_p c25i_n c25q_p c25q_n c125i_p c125i_n c125q_p c125q_n rst_n vb vcc vss`.
ck (5 GHz, from rx_slice's ck5q clock buffer) -> xdiv1 (cml_div2 of cml_latch_r) -> d25i/d25q ->
xdiv2 (clocked by the raw d25i) -> c125i/d125q. clkbufs on d25i, d25q and d125q give c25i, c25q and
c125q; c125i leaves unbuffered (nothing in the slice loads it but its wire). rst_n low holds both
dividers at i = q = 1, so every clock stands still with its _p side high.

## deser
`deser de_p de_n do_p do_n dx_p dx_n c25i.. c125q_n q0..q31 e0..e3 ckw rst_n vb vcc vddl vss` (ports
unchanged; c125i is kept and loads nothing).
- 1:2 tree as before (stage 1: even on c25i, odd on c25q; stage 2: the four streams on c125q); the
  eight 1.25 Gb/s streams, earliest first ebb, obb, eab, oab, eba, oba, eaa, oaa, feed cml2cmos and
  cmos_demux4 s = 0..7, whose q0..q3 are q[s], q[s+8], q[s+16], q[s+24]: q0 is the earliest bit.
- Error path: dx -> xxx1/xxx2 (flip-flop on the rising edge of c25i, as the even stage-1 a output)
  -> xxx3/xxx4 (flip-flop on the rising edge of c125q, as xs2ea's a output) -> cml2cmos -> cmos_demux4
  -> e0..e3. e changes with the eight data streams and holds 800 ps (the single latch xlx held e
  400 ps away from them). **e_k is the error slicer's decision at the even instant of bit 8k+6 of the
  word: E = 6** (the decision that stream eaa carries to q[8k+6]). The contract's e_pos is 6.
- rst_n goes to cmos_div4 and the nine cmos_demux4 (their slave nodes cleared while it is low).
- Current: the 20 latches of stage 2 and the error path's xxx3/xxx4 (2.5 Gb/s on c125q) run at
  cml_latch's low-current setting (itail 0.2 mA, ifol 0.1 mA, vsw 0.28 V: 0.41 mA a latch at tt
  against 0.745 mA), stage 1 and xxx1/xxx2 at the defaults; the cml_latch notes give the figures.
- Estimated wire loads: 10 fF a leg on the stage-1 outputs and on the stage-2 and error outputs, 5 fF
  a leg on the error path's local nets, 15 fF on s0..s7 and sx, 40 fF on ck1 and ckw, 20 fF on ck2.

## Word alignment from any start
Each divider starts from 11 at the first clock edge after its reset releases, so c25i's phase
against the data is one of two (which 5 GHz edge comes first), and cmos_div4's ck4 one of four
against ck1. Every output of the tree and of the CMOS is ordered by its own sampling edge, so a
different start only moves the word boundary by whole bits (two bits for the first divider, four
for the second, eight for cmos_div4); the bit order in q (consecutive serial bits, q0 earliest)
and E are the same from every start, and the logic's gearbox finds the boundary.

## The DC operating point and the lane deck
At the reset operating point the clocks stand still (c25i, c25q, c125q with their _p side high).
The latches that then hold are bistable: in each cml_demux2 xam and xbs (nets am, bs), in the
error path xxx1 and xxx3 (nets x1, x3). The start-up bench gives them these lines (the lane deck
needs the same under `xdut.xdes.`):

    .nodeset v(xdes.xs1e.am_p)={vdd} v(xdes.xs1e.am_n)={vdd-0.29} v(xdes.xs1e.bs_p)={vdd} v(xdes.xs1e.bs_n)={vdd-0.29}
    (the same for xs1o, xs2ea, xs2eb, xs2oa, xs2ob)
    .nodeset v(xdes.x1_p)={vdd} v(xdes.x1_n)={vdd-0.29} v(xdes.x3_p)={vdd} v(xdes.x3_n)={vdd-0.29}

The slicers' latches (the dfe's) also hold while ck5i stands still and need theirs.

Not met: ngspice did not find the operating point of clkgen with the whole deser (docs/failures.md,
the entry on the lane's DC operating point): clkgen alone, clkgen with the CML tree and error path,
and with the ten cml2cmos converge; with cmos_div4 or the cmos_demux4 added, gmin and source stepping
fail. The .nodeset lines had no visible effect on one cml_demux2's operating point in a scratch run
(it found the balanced solution of its holding latches either way), so they are a hint, not a proof.

## Start-up bench
benches/blocks/startup.sp (`blk_startup`): ck5q's clkbuf, clkgen, deser, rx_slice's wire loads;
PRBS7 sources for de, do (100 ps later) and dx (= de); rst_n released at 1.0 ns, asserted again at
19.5 ns and released at 20.8 ns (99 clock periods after the first: the first divider starts on the
other 5 GHz edge). It prints for each start the PRBS7-recurrence errors of the even bits, the
odd-equals-even errors, e_k against q[8k+6], the PRBS7 index of q0, q's toggles, the phases of c25i
and c125q after the release, ckw's period, and the worst Vce / Vbc of its 382 npn13G2.

Status: the bench as committed tries the operating point first and meets the open problem above
(no operating point of the whole clkgen + deser), so it has no figures yet at any corner. A scratch
copy with the supplies, the clocks and the data ramped from 0 V (every source at 0 at t = 0, so the
operating point is trivial) was stopped unfinished at tt after about 20 CPU minutes (the time box);
it gave no figures, and the bit order, E = 6 and the two start phases stand unshown by simulation.
