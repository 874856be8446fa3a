# cmos_demux4

1:4 demultiplexer: d (1.25 Gb/s from cml2cmos) into four 312.5 Mb/s outputs q0..q3, q0 the
EARLIEST of four consecutive bits. Kit standard cells only: sg13g2_buf_1 on ck and on ck4 (the
only loads on those nets), a four-stage shift register of sg13g2_dfrbpq_1 on ck, four
sg13g2_dfrbpq_1 on ck4 (q0 <- s3 oldest ... q3 <- s0 newest). ck2 is a port only and loads
nothing. 264 MOS in all (8 x 32 + 2 x 4).

## Port behaviour
- d is sampled on the RISING edge of ck. With cml2cmos converting both clock and data, launch
  the CML data so that its bit centre is at the rising edge of the CML clock (data changing at
  the CML clock's falling edge). The data converter is 20..60 ps faster than the clock converter
  (lighter load, see cml2cmos), which moves the d edges that much earlier relative to ck.
- Required stable window of d around the rising ck edge (both at the pins, vddl/2), tt:
  from 21 ps AFTER the edge to 93 ps after it must d be stable (setup_ps = -21, hold_ps = 93,
  a 71 ps window centred about 57 ps after the pin edge: the sampling clock passes a buffer and
  the flop's clock inverters). Other corners: see below.
- q0..q3 change together 0.31 ns (tt) after the rising edge of ck4 at the ck4 pin and hold for
  the whole ck4 period; sample them with the next rising edge of ck4.
- The word load: cmos_div4's ck4 reaches the load flops about 0.54 ns after the rising ck edge
  (tt), 0.29 ns after the shift register's update and 0.51 ns before the next one.

## Bench
`benches/blocks/cmos_demux4.sp`: the slice's chain: CML clock and CML PRBS7 data sources (375 ohm,
20 ps edges) through two cml2cmos, the clock into cmos_div4 and the block; the clock net also
carries eight other demultiplexers' inputs and 40 fF; ck4 carries eight other demultiplexers'
ck4 inputs, the logic input and 40 fF; q0..q3 drive 10 fF each; rst_n from a 50 ohm PWL through
two inverters. Part 1 checks every q bit of every word after reset against the PRBS7 sent
(the expected bit is found from the measured rising ck edge before each ck4 edge). Part 2 moves
the data phase by bisection (5 runs for each side) and classifies every d edge at the pin.

Run: schematic, ngspice, `taskset -c 3 signoff sim <dev configuration> cmos_demux4 --corner C`.

| figure | tt |
|---|---|
| errors / bits (31 words) | 0 / 124 |
| tq_min_ps / tq_max_ps (ck4 rise to q at vddl/2) | 307 / 316 |
| tck4_ps (rising ck to rising ck4 at the pins) | 480 |
| setup_ps / hold_ps / window_ps | -21 / 93 / 71 |
| ivddl_ma (block alone) | 0.235 |

The tt figures come from a run in which one clock-to-Q measure of the sweep failed (an edge at
which s0 had already taken the new bit); signoff voided that run. The guard was added to the
deck afterwards; the ss_cold, ss_hot and ff_cold runs and a clean tt rerun were not finished
when this note was written.

## Design failures
- First version sampled on the falling edge of ck (through an inverter): ck4 from cmos_div4 lags
  the rising ck edge by about 0.48 ns, so the word load came only 0.14 ns after the shift
  register's update, a race at slow corners. Now sampling is on rising ck.
- The part-1 check indexed past the end of the PRBS7 vector for the last word (the source holds
  its last bit); the expected vector was padded.
- The window sweep's "old bit kept" test looked from the edge itself and so counted the previous
  bit's regular change as a glitch (hold came out at 266 ps); it now looks from 110 % of the
  nominal clock-to-Q.
- A clock-to-Q measure that found no crossing failed the run; it is now taken only when s0 held
  the old bit before the edge.

## Not run
Mismatch; corners other than tt (queued, unfinished); 9 instances together.

## Redesign: C2MOS flip-flops (after integration)
The standard-cell form (eight sg13g2_dfrbpq_1, 264 transistors) made the nine instances the larger part
of the lane's simulation time (a 6 ns window of the lane: 115 s without the CMOS deserialiser, over
270 s with it, tt, one thread). The block now uses eight C2MOS master-slave flip-flops of sg13_lv devices
and inverter clock and output buffers: 88 transistors. Same ports, same behaviour (d sampled at the rising
edge of ck, q0..q3 loaded together at the rising edge of ck4, q0 the earliest).
Bench at tt after the change (schematic, ngspice, `signoff sim <development configuration> cmos_demux4
--corner tt`): errors 0 of 124 bits, ck4 to q 226 to 269 ps, the data window around the sampling edge of ck
from 201 ps before to 92 ps after it (293 ps wide; the standard-cell form needed 71 ps), vddl current
0.089 mA (was 0.235 mA). The window is the price: it fits the 800 ps bit, and the lane samples 400 ps away
from the streams' transitions. The other corners of the new form are run by the sign-off run, not here.
The figures above this section are those of the standard-cell form.

## Reset (rst_n) and the .param sizes
The block now has a rst_n port (`cmos_demux4 d ck ck2 ck4 rst_n q0 q1 q2 q3 vddl vss`): one
inverter makes rst, which gates eight minimum NMOS that pull the slave nodes s0..s3 and o0..o3 to 0
while rst_n is low. During the reset the CML dividers stand still with c125q high, so ck (c125q
inverted) is 0 and cmos_div4 holds ck4 at 0: the masters are enabled and driven, the slaves are the
nodes that nothing drives; cleared, every node has one DC solution. 98 transistors. Sizes are
`.param` lines (lm 0.13 um, wn 0.42 um, wp = 2 wn, junctions w * 0.34 um). The deserialiser passes
its rst_n.

Bench after the change (benches/blocks/cmos_demux4.sp, rst_n also on the block's new pin):
`taskset -c 4 signoff sim benches/blocks.toml blk_cmos_demux4 --corner tt,ss_hot,ss_cold,ff_cold -j 1`,
uncommitted tree on top of c8d8db9:

| corner | errors / bits | ck to ck4 ps | q after ck4 ps (min / max) | s0 clock-to-q ps | vddl mA | setup / hold ps (window_valid) |
|---|---|---|---|---|---|---|
| tt | 0 / 124 | 482 | 231 / 274 | 175 | 0.090 | 265 / 75 (0) |
| ss_hot | 0 / 124 | 665 | 327 / 388 | 246 | 0.084 | 260 / 81 (0) |
| ss_cold | 0 / 124 | 664 | 324 / 377 | 243 | 0.083 | not finished |
| ff_cold | 0 / 124 | 347 | 165 / 198 | 127 | 0.097 | not finished |

Part 1 (every q bit of every word after the reset against the PRBS7) passes where it ran. Part 2's
setup search is not valid after the change (window_valid = 0: the earliest edge of the sweep already
counts as a failure, so setup_ps is the sweep's end, not a measurement); before the change it gave
-21 / 93 ps at tt. Not investigated in this landing; the setup and hold figures stand unmeasured.
Part 2 at ss_cold and ff_cold had not finished when these notes were written.
