# cml_latch (and its parents cml_div2, cml_demux2)

npn13G2 CML D latch: resistor loads (rppd, 651 ohm: the header and netlist agree; an op run of the
kit's rppd at w = 1 um, l = 2.26 um gives 650.7 ohm; 667 ohm was the first value) to vcc, data pair and cross-coupled hold
pair on top, clock pair (Nx=2) below, tail npn13G2 (base on vb, 470 ohm rppd to vss, 0.45 mA).
The clock pair is driven through the latch's own emitter followers (Nx=2, 9.8 kohm rppd
pull-down, about 0.15 mA each), so every port is level A.

Ports and polarity: `cml_latch d_p d_n ck_p ck_n q_p q_n vb vcc vss`. Transparent while
ck_p > ck_n (q follows d, non-inverting), holds while ck_p < ck_n. q swings from vcc to about
vcc - 0.29 V per side (0.58 Vppd); at ss_hot 0.27 V.

- `cml_div2 ck_p ck_n i_p i_n q_p q_n rst_n vb vcc vss`: two cml_latch_r; master (transparent
  while ck high) drives i, slave (transparent while ck low) drives q, q fed back crossed. i
  changes a latch delay after each rising clock edge, q a latch delay after each falling edge: q
  lags i by half a clock period (a quarter of the output period). rst_n low forces i = q = 1
  (a state of the count 11 -> 01 -> 00 -> 10), with the clock running or stopped.
- `cml_demux2 d_p d_n ck_p ck_n a_p a_n b_p b_n vb vcc vss`: a = the bit at the rising edge of
  ck (master-slave xam/xas), b = the bit at the falling edge (xbm/xbs), half a clock period
  later. Each output changes one latch delay (about 20 ps at tt) after its sampling edge and
  holds for a full clock period.

## cml_latch_r (the dividers' latch)

cml_latch plus a reset branch and its level shifter, ports `d_p d_n ck_p ck_n q_p q_n rst_n vb vcc
vss`. qr (Nx=2, emitter on the clock pair's emitters) under a cascode qrc (base on vcc, collector on
q_n) takes the tail current while its base rb is above the high clock follower output: q_n = vcc -
I*RL, q_p = vcc. rb comes from rst_n through a resistor divider of vcc (rhigh 44 k / 156 k, 0.78
vcc in reset) with an hv NMOS switch and 35 k in parallel with the lower resistor (0.40 vcc in run).
The cascode keeps qr's Vce near one Vbe (qr on q_n would see 1.7 V at ff_cold); a 300 kohm rhigh
from the cascode's emitter to vss keeps it biased (5 to 6 uA) while qr is off.

Scratch op and transient of one cml_div2 (5 GHz clock running, rst_n released at 2 ns), uncommitted
tree on top of c8d8db9, kit models at each corner (a scratch deck in the run folder, not a bench):

| corner | rb in reset V | rb in run V | i, q forced mV | qr Vce in reset V | qr Vbc in reset V | first i edge after rst_n |
|---|---|---|---|---|---|---|
| tt | 1.93 | 0.97 | 280 / 280 | 0.54 | 0.27 | 0.24 ns |
| ss_hot | 1.81 | 0.96 | 265 / 265 | 0.54 | 0.19 | 0.25 ns |
| ss_cold | 1.83 | 0.91 | 289 / 289 | 0.52 | 0.36 | 0.28 ns |
| ff_cold | 2.04 | 1.01 | 291 / 291 | 0.56 | 0.31 | 0.23 ns |

## Figures (schematic, ngspice)

Command: `taskset -c 4 signoff sim benches/blocks.toml blk_cml_latch --corner tt,ss_hot,ss_cold,ff_cold
-j 1 --out <run folder>`, uncommitted tree on top of c8d8db9 (bench benches/blocks/cml_latch.sp: 5 GHz
clock -> cml_div2 -> 2.5 GHz I/Q -> cml_div2 -> 1.25 GHz I/Q, the dividers of cml_latch_r, real
next-stage loads (cml_latch) plus 10 fF wire; rst_n low at the DC operating point, released at 1 ns).

| corner | f_a GHz | f_b GHz | quad_a ps | quad_b ps | ck to i ps | swing a/b mV | mA/latch | Vce min | tail Vce min | Vce max | Vbc max |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 2.500 | 1.250 | 1.8 | 0.7 | 21.9 | 290 / 292 | 0.779 | 0.385 | 0.580 | 1.071 | 0.359 |
| ss_hot | 2.500 | 1.250 | 2.3 | 1.1 | 29.6 | 264 / 274 | 0.672 | 0.307 | 0.674 | 0.973 | 0.329 |
| ss_cold | 2.500 | 1.250 | 2.0 | 0.5 | 23.9 | 300 / 304 | 0.685 | 0.245 | 0.305 | 1.139 | 0.641 |
| ff_cold | 2.500 | 1.250 | 1.4 | 0.6 | 16.9 | 305 / 302 | 0.902 | 0.443 | 0.564 | 1.135 | 0.377 |

The reset operating point (the same runs, op figures): every divider output forced to +0.24 to
+0.29 V (i = q = 1) at all four corners; op Vce max 0.97 to 1.14 V; op Vce min 0.07 (tt) to 0.21 V:
data or hold devices that carry no current in reset (the reset branch has the tail), Vbc 0 to
0.29 V; op Vbc max 0.30 (ss_hot) to 0.51 V (ss_cold, the tails).

Vce and Vbc: the model's internal junction voltages (vce = vbe - vbc) of all 71 npn13G2 (the
dividers' 44 and the three load latches' 27), from 2 ns on; "tail Vce min" is the terminal
voltage et - er of the dividers' tails, as before. mA/latch is half a divider's supply current,
which now includes the reset shifters (31 uA each in run) and the cascode bias (6 uA).
quad: |I-to-Q delay - a quarter of the output period|; ck to i: clock crossing to I's crossing.
The worst Vce and Vbc at ss_cold are the tails' (every latch's qt), at the clock's crossing: the
terminal Vce 0.305 V (as before), the internal 0.245 V with the base-collector junction 0.64 V
forward at -40 C. Not met as asked ("out of saturation at ss_cold"): the tail sits at the edge;
a fix moves vb or the clock pair's level (the bias block and the latch), not made here.

Maximum toggle rate (scratch sweep of one cml_div2 with two latch loads, clock edges T/10):
divides correctly to at least 30 GHz at tt (swing 0.27 V) and 22 GHz at ss_hot (0.23 V), about
4x the 5 GHz it needs.

cml_demux2: `taskset -c 6 signoff sim <dev configuration> cml_demux2 --corner C`,
bench benches/blocks/cml_demux2.sp: 5 Gb/s PRBS7 (level A, 300 ohm legs) into xd on 2.5 GHz;
xd's a and b each into a second cml_demux2 on 1.25 GHz I and Q (2.5 Gb/s -> 2 x 1.25 Gb/s), whose
outputs drive cml_latch inputs; 10 fF wire on every net.

| corner | errors / bits (5 -> 2.5) | errors / bits (2.5 -> 1.25) | ck to a ps | ck to b ps | swing mV | mA per demux (first, two second) | Vce min | tail Vce min | Vce max |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0 / 124 | 0 / 116 | 20.5 | 20.4 | 314 | 2.92 / 5.84 | 0.360 | 0.584 | 1.116 |
| ss_cold | 0 / 124 | 0 / 116 | 22.3 | 22.2 | 329 | 2.61 / 5.21 | 0.319 | 0.319 | 1.163 |
| ss_hot | 0 / 124 | 0 / 116 | 28.4 | 28.4 | 286 | 2.46 / 4.92 | 0.267 | 0.685 | 1.028 |
| ff_cold | 0 / 124 | 0 / 116 | 15.6 | 15.6 | 324 | 3.40 / 6.80 | 0.424 | 0.569 | 1.167 |

The 0.267 V at ss_hot is a data pair while it is switched off (hold): its emitter floats up
behind the input that still moves, to the high input less a small-current Vbe (about 0.55 V at
125 C). It carries no current; a conducting device's worst there is above 0.3 V.

Supply: 0.74 mA per latch at tt (0.66 at ss_cold, 0.63 at ss_hot, about 0.85 at ff_cold: the
followers' resistor pull-downs follow vcc).

## Design failures
- Tail Vce 0.27 V at ss_cold at the clock's crossing (Nx=1 followers and clock pair): the
  crossing sits 0.15 V below the high level. Fix: Nx=2 followers and clock pair (0.315 V).
- Data/hold pair Vce 0.298 V at ss_hot (Vbe 0.7 V minus 0.3 V swing): loads 667 -> 650 ohm.
- A follower pull-down as an npn13G2 source would see 1.5 V Vce at ff_cold: kit resistor used.
- The op point at t = 0 (clock stopped) leaves an off hold pair at 0.26 V Vce (its emitter
  floats up); the benches read Vce from 2 ns on.

- The demux's off data pair reaches 0.267 V Vce at ss_hot (see above): not fixed, it conducts
  nothing.

Not run: mismatch samples, layout, the real bias block (not present in the tree when tested).

## Low-current setting (the 1:2 tree's second stage)

cml_latch takes three instance parameters, `itail` (tail current), `ifol` (each clock follower's
current) and `vsw` (swing per side); its resistors follow from them by the formulas in its header
(rl = vsw/itail, re = (0.212 V + Vt ln(0.45 mA/itail))/itail, rf = 1.4683 V/ifol). The defaults
(0.45 mA, 0.15 mA, 0.293 V) give the values above to a tenth of an ohm, so every bench that does not
set them sees the same latch. cml_demux2 passes the same three parameters to its five latches. deser
sets its second stage (xs2ea, xs2eb, xs2oa, xs2ob: 2.5 Gb/s data on the 1.25 GHz c125q) and the error
path's second flip-flop (xxx3, xxx4: the same rate and clock) to itail 0.2 mA, ifol 0.1 mA, vsw
0.28 V: rl 1400 ohm, re 1165 ohm, rf 14.7 kohm. The first stage (5 Gb/s on 2.5 GHz) and the error
path's first flip-flop keep the defaults.

An op of one latch at tt (scratch deck, kit models, uncommitted tree on top of 015dded): 0.745 mA at
the defaults, 0.411 mA at the low-current setting; one cml_demux2 3.73 / 2.05 mA.

Block benches after the change (uncommitted tree on top of 015dded, schematic):
- `taskset -c 6 signoff sim benches/blocks.toml blk_cml_latch --corner ss_cold --out <run folder>`:
  the figures of the table above at ss_cold unchanged (f 2.500 / 1.250 GHz, quad 2.0 / 0.5 ps, ck to
  i 23.9 ps, swing 300 / 304 mV, 0.685 mA a latch, Vce min 0.245, tail Vce min 0.305, Vce max 1.139,
  Vbc max 0.641).
- `taskset -c 6 signoff sim benches/blocks.toml blk_cml_demux2 --corner ss_hot --out <run folder>`
  (defaults): 0 / 124 and 0 / 116 errors, ck to a 28.5 ps, swing 280 mV, 3.04 mA for the first
  cml_demux2 and 6.07 mA for the two second ones, Vce min 0.278, tail Vce min 0.691, Vce max 1.026.
  (The mA column of the cml_demux2 table above predates the Nx=2 followers: 3.04 mA is 0.61 mA a
  latch at ss_hot.)
- The cml_demux2 bench with its second stage (x2a, x2b) at the low-current setting: a copy of
  benches/blocks/cml_demux2.sp in the run folder with the three parameters on x2a and x2b, run by
  `taskset -c 6 ngspice -b` with signoff's header of the corner and netlist (schematic, not a
  committed bench):

| corner | errors / bits (5 -> 2.5) | errors / bits (2.5 -> 1.25) | ck to a ps | swing mV | mA two second-stage demux | Vce min | tail Vce min | Vce max |
|---|---|---|---|---|---|---|---|---|
| tt | 0 / 124 | 0 / 116 | 20.3 | 311 | 4.06 | 0.346 | 0.583 | 1.097 |
| ss_hot | 0 / 124 | 0 / 116 | 28.0 | 286 | 3.50 (6.07 at the defaults) | 0.236 | 0.680 | 1.004 |
| ss_cold | 0 / 124 | 0 / 116 | 22.1 | 325 | 3.53 | 0.318 | 0.318 | 1.149 |
| ff_cold | 0 / 124 | 0 / 116 | 15.5 | 321 | 4.68 | 0.425 | 0.569 | 1.149 |

  Not shown: which device gives the 0.236 V at ss_hot. The bench's minimum is taken over every data
  and hold device including the off ones (an off pair's emitter floats up behind its input, the
  0.267 V entry above); whether a conducting device of the low-current latch goes under 0.3 V was
  not separated. Not run: mismatch.
- In the lane (`benches/lane.py --fixed-codes`, two segments of 390 bits, signoff's header and netlist,
  uncommitted tree on top of 015dded, schematic): tt 0 errors in 576 bits, eyes 80.09 / 75.76 mV,
  64.97 mA from vcc (71.93 before), 16.61 pJ/bit; ss_hot 0 errors in 576 bits, eyes 61.64 / 57.73 mV,
  60.29 mA (66.85 before) (Design failures, "The lane's energy and cost: attempt 1 after the repairs").

## Clocked tail with the clocks static (ss_cold)
An op run of single cml_latch copies, data held at +-0.3 V, clock held high (transparent) and low (hold),
vb from the real bias block (100 uA at iref) and, beside it, from the benches' stand-in; the kit
models' internal junctions (run folder decks with signoff's header of each corner, uncommitted tree on
top of 0b45a2c, schematic):

| corner | qt Vbc full speed / low current | clock pair's on device Vbc | data on device Vbc | hold on device Vbc | tail drop on re, real bias / stand-in (full speed) |
|---|---|---|---|---|---|
| tt | 0.184 / 0.125 | 0.075 to 0.188 | 0.321 | 0.277 | 0.201 / 0.201 V |
| ss_hot | 0.077 / 0.004 | 0.099 | 0.346 | 0.297 to 0.345 | 0.216 / 0.191 V |
| ss_cold | **0.540 / 0.483** | 0.077 to 0.209 | 0.361 | 0.312 | 0.226 / 0.207 V |
| ff_cold | 0.200 / 0.151 | 0.057 | 0.294 | 0.255 to 0.294 | 0.186 / 0.209 V |

At ss_cold the tail's collector sits two Vbe (the clock follower's and the clock pair's, about 0.93 V
each) under the clock's top (vcc = 2.375 V), 0.59 V, while its base is vb = 1.13 V: Vbc 0.54 V. That
is under the limit these notes use (knee - 0.1 V = 0.62 V at ss_cold, docs/notes/bias.md) and over the
conventions' 0.3 V. Three HBT levels below a level-A input cannot all keep 0.3 V there: the data
pair's emitters sit at about vcc - 0.15 - 0.95 = 1.28 V, so a clock pair within 0.3 V has its base at
most 1.58 V and its emitters at 0.63 V, and an npn13G2 tail needs its base a Vbe plus the emitter
resistor's drop above ground (about 1.0 V or more at -40 C): 0.37 V at the least. A lower vb for these
stacks cannot be lower than that, so it does not reach 0.3 V either; what would: a tail that needs no
Vbe (an lv NMOS source, whose gate bias the latch's ports do not carry today), or one level fewer (the
clock steering the tail currents). Not changed in this revision.
The "25 % droop at ss_hot" is mostly the benches' vb stand-in: with the real bias block the full-speed
tail's drop on re is 0.216 V at ss_hot against 0.201 V at tt (it rises with the wcs rppd as the bias
block's r1 does), while the stand-in's ideal 0.25 V gives 0.191 V.

## Start-up bench: bit order, the error bit's place and the dividers' start phases (cml_latch_r)
benches/blocks/startup.sp (`blk_startup`, clkgen + deser with ck5q's clkbuf, the real bias block;
supplies ramped from 0 V, uic; the odd stream inverted so that every bit of a word is told apart;
two releases of rst_n 99 clock periods apart). Run: `taskset -c 7 signoff sim benches/blocks.toml
blk_startup --corner tt --out <run folder>`, uncommitted tree on top of 5c6d94f, schematic, 746 CPU s
(1300 s wall beside other runs on the same core); tt only (the other corners not run: about 12 CPU
minutes each).

| figure | start 1 (release at 10.0 ns) | start 2 (release at 29.8 ns) |
|---|---|---|
| bit_order_err / bit_order (96 bits of three words against q0 earliest, consecutive) | 0 / 1 | 0 / 1 |
| e_pos (e_k = q[8k + e_pos], the only j of 0..7 that fits all twelve e bits) / matches | 6 / 1 | 6 / 1 |
| prbs_err / pair_err / e_err | 0 / 0 / 0 | 0 / 0 / 0 |
| offset (PRBS7 index of q0 of the first word) | 78 | 50 |
| c25i_phase_ps (first divider, modulo 400 ps) | 47.3 | 247.3 |
| c125q_phase_ps (second divider, modulo 800 ps) | 284.9 | 84.9 |
| ckw_phase_ps (cmos_div4, modulo 3.2 ns) | 678.6 | 1278.3 |
| ckw_per_ns | 3.2000 | 3.2000 |

ss_hot, the same deck (`--corner ss_hot`, 755 CPU s): bit_order 1 and e_pos 6 (one match) from both
starts, prbs / pair / e errors 0; offsets 66 and 34; c25i_phase_ps 61.1 / 261.1, c125q_phase_ps 311.2 /
111.1, ckw_phase_ps 1745.8 / 1547.0, ckw_per_ns 3.2005 / 3.2000; vcc 26.7 mA, vddl 2.05 mA; from 9 ns on
Vce 0.19 to 1.58 V (the 1.58 V again a clock buffer's tail at 9.0 ns, xb125q; the 0.19 V a hold device
of a second-stage latch, xs2ob.xbr.xqh_p, not separated into on or off), Vbc at most 0.38 V (limit 0.41 V).

So the first divider took the other 5 GHz edge at the second start (c25i 200 ps later modulo 400 ps),
the second divider and cmos_div4 followed, and the bit order (q0 earliest, consecutive serial bits) and
E = 6 are the same from both starts: shown by simulation at tt and ss_hot (ss_cold and ff_cold not
run). Reset held (9.9 ns): both dividers at
i = q = 1 (+0.16 V differential; vb was still 0.94 V of its 1.04 V), ck1 0.79 V, ckw 0. vcc 28.9 mA and
vddl 2.36 mA (19 to 28 ns). Every npn13G2 from 9 ns on: Vce 0.30 to 1.62 V, Vbc at most 0.37 V; the
1.62 V is the tail of clkgen's c25q clock buffer at 9.0 ns, while vb is still rising (the clkbuf note).
