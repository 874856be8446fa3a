# cmos_div4

Divides the 1.25 GHz CMOS clock from cml2cmos by 2 (ck2, 625 MHz) and by 4 (ck4, 312.5 MHz, the
word clock ckw). Kit standard cells only: 2 x sg13g2_dfrbpq_1 (reset synchroniser),
2 x sg13g2_dfrbp_1 and one sg13g2_xor2_1 (two-bit synchronous counter), two sg13g2_inv_1 at the
clock input, sg13g2_buf_2 (ck2) and sg13g2_buf_4 (ck4) at the outputs.

## Port behaviour
- Everything acts on the RISING edge of ck. ck2 and ck4 change a few hundred ps after the same
  rising ck edge (figures below); the count runs (ck2, ck4) = 00, 10, 01, 11, so ck4 rises with a
  falling edge of ck2, at every fourth rising ck edge.
- rst_n low: ck2 and ck4 go low without waiting for ck (asynchronous assertion), 0.64 ns after
  rst_n falls at tt (two flops' reset-to-Q in series plus the output buffer).
- rst_n release is SYNCHRONOUS: two flops on ck carry it, the counter leaves reset a clock-to-Q
  after the second rising ck edge that follows rst_n's rise, and ck2 first rises at the THIRD
  rising ck edge after rst_n rises (rst_n must rise about 0.1 ns before an edge for that edge to
  count, otherwise everything moves one edge later). Which of the four ck phases ck4 takes is
  therefore set by the release; the logic's word alignment absorbs it.
- Loads: the ck pin is one sg13g2_inv_1; ck4 is buffered for nine demultiplexer ck4 inputs (each
  the first of cmos_demux4's two hand-drawn lv inverters on ck4, nmos 0.84/0.13 um and pmos
  1.68/0.13 um), the logic's word-clock input and about 40 fF of wire. The bench below stands in a
  sg13g2_buf_1 for each of the nine demultiplexer inputs.

## Bench
`benches/blocks/cmos_div4.sp`: ck from a real cml2cmos driven by a CML clock source (375 ohm,
20 ps edges), that converter also loaded by nine sg13g2_inv_1 and 40 fF; ck4 loaded by nine
sg13g2_buf_1, one sg13g2_inv_1 and 40 fF; ck2 by 20 fF. rst_n from a 50 ohm PWL (50 ps edges)
through two sg13g2_inv_1: released, asserted again while ck2 and ck4 are both high, released
again. At every rising ck edge both outputs are checked against the expected count (errors,
bits); delays from the rising ck edge at the pin (vddl/2) to each output edge; duty; the time
from rst_n falling to both outputs low (t_rst_ps); the block's vddl current (8..24 ns).

Run: schematic, ngspice, `taskset -c 3 signoff sim <dev configuration> cmos_div4 --corner C`.

| figure | tt | ss_cold |
|---|---|---|
| errors / bits (ck2 and ck4 at each rising ck edge) | 0 / 84 (*) | 0 / 86 |
| tck2_r_ps / tck2_f_ps (rising ck to ck2) | 439 / 408 | 612 / 567 |
| tck4_r_ps / tck4_f_ps (rising ck to ck4) | 479 / 430 | 662 / 594 |
| duty2_pct / duty4_pct | 48.2 / 48.5 | 47.3 / 47.9 |
| t_rst_ps (rst_n falling to both outputs low) | 640 | 932 |
| ivddl_ma | 0.242 | 0.223 |

(*) tt figures from the previous deck, which sampled 0.55 ns after each edge; it reported
47 errors at ss_cold because ck2 comes 0.61 ns after ck there. The deck now samples at the
measured mean delay + 0.4 ns (ss_cold above is from that deck). ss_hot, ff_cold and a tt rerun were queued and had not finished when this note was written.

## Design failures
- Bench: a fixed sampling instant (0.55 ns after the edge) read ck2 before it settled at ss_cold
  (0.61 ns delay); the check now samples at the measured delay + 0.4 ns.
- With the counter on ck rising and an early demultiplexer clocked on ck falling, ck4's lag
  (about 0.48 ns at tt) put the word load only 0.14 ns after the shift register's update edge,
  which would race at the slow corner; the demultiplexer now samples on rising ck, so the load
  falls inside its stable interval (see cmos_demux4).
- The first reset-assertion check fell while both outputs were already low, so it measured
  nothing; the assertion was moved to a cycle in which ck2 and ck4 are high.

## Not run
Mismatch; a release of rst_n inside the synchroniser's setup window (metastability); power-up
without rst_n.

## Start phase from the start-up bench
blk_startup at tt (the cml_latch note, "Start-up bench", same run): ckw's rising edge against the ck5q
crossings, modulo 3.2 ns, 678.6 ps after the first release and 1278.3 ps after the second (99 clock
periods later): cmos_div4 took another of its four ck phases, as its header says a release may; the
bit order and E were the same from both starts, and ckw's period 3.2000 ns.
