# cml_latch (and its parents cml_div2, cml_demux2)

npn13G2 CML D latch: resistor loads (rppd, 650 ohm) to vcc, data pair and cross-coupled hold
pair on top, clock pair (Nx=2) below, tail npn13G2 (base on vb, 470 ohm rppd to vss, 0.45 mA).
The clock pair is driven through the latch's own emitter followers (Nx=2, 9.8 kohm rppd
pull-down, about 0.15 mA each), so every port is level A.

Ports and polarity: `cml_latch d_p d_n ck_p ck_n q_p q_n vb vcc vss`. Transparent while
ck_p > ck_n (q follows d, non-inverting), holds while ck_p < ck_n. q swings from vcc to about
vcc - 0.29 V per side (0.58 Vppd); at ss_hot 0.27 V.

- `cml_div2 ck_p ck_n i_p i_n q_p q_n vb vcc vss`: master (transparent while ck high) drives i,
  slave (transparent while ck low) drives q, q fed back crossed. i changes a latch delay after
  each rising clock edge, q a latch delay after each falling edge: q lags i by half a clock
  period (a quarter of the output period). No reset; it starts in either state.
- `cml_demux2 d_p d_n ck_p ck_n a_p a_n b_p b_n vb vcc vss`: a = the bit at the rising edge of
  ck (master-slave xam/xas), b = the bit at the falling edge (xbm/xbs), half a clock period
  later. Each output changes one latch delay (about 20 ps at tt) after its sampling edge and
  holds for a full clock period.

## Figures (schematic, ngspice)

Command: `taskset -c 6 signoff sim <dev configuration> cml_latch --corner C`
(bench benches/blocks/cml_latch.sp: 5 GHz clock -> cml_div2 -> 2.5 GHz I/Q -> cml_div2 -> 1.25 GHz
I/Q, real next-stage loads plus 10 fF wire).

| corner | f_a GHz | f_b GHz | quad_a ps | quad_b ps | ck to i ps | swing a/b mV | mA/latch | Vce min | tail Vce min | Vce max |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 2.500 | 1.250 | 1.9 | 0.0 | 21.2 | 291 / 294 | 0.739 | 0.386 | 0.581 | 1.080 |
| ss_cold | 2.500 | 1.250 | 2.2 | 0.0 | 23.0 | 301 / 306 | 0.658 | 0.315 | 0.315 | 1.147 |
| ss_hot | 2.500 | 1.250 | 2.5 | 0.0 | 28.7 | 266 / 276 | 0.634 | 0.307 | 0.674 | 0.982 |
| ff_cold | 2.500 | 1.250 | 1.5 | 0.0 | 16.4 | 304 / 304 | 0.853 | 0.445 | 0.569 | 1.144 |

quad: |I-to-Q delay - a quarter of the output period|; ck to i: clock crossing to I's crossing.
The worst Vce at ss_cold is the tail's, at the clock's crossing.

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
