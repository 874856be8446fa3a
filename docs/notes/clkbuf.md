# clkbuf

npn13G2 CML clock buffer, level A in and out, non-inverting: one differential pair (Nx=2) with its
bases straight on the level-A inputs, 300 ohm rppd loads to vcc, tail npn13G2 on vb with 160 ohm,
and a 300 ohm headroom resistor between the tail and the pair's emitters (it keeps the tail's Vce
under 1.4 V at ff_cold). 1.0 mA at tt, 0.3 V per side.

Ports: `clkbuf in_p in_n out_p out_n vb vcc vss` (out_p high while in_p > in_n).

Where it is used: rx_slice puts one on each 5 GHz clock pin (ck5i to the three slicers, ck5q to
clkgen); clkgen puts one on each divider output that drives the deserialiser (c25i, c25q, c125q).

## Figures (schematic, ngspice)

Command: `cd <project root> && taskset -c 7 signoff sim benches/blocks.toml blk_clkbuf --corner C
--out <run folder>`, one corner a run (tt, ss_hot, ss_cold, ff_cold), uncommitted tree on top of
5195792 (the block as committed; the bench with its real load). Bench benches/blocks/clkbuf.sp: xa at
5 GHz into the clock inputs of three real slicers plus 15 fF a leg (the ck5i case); xb at 1.25 GHz
into what c125q drives in deser: 22 real cml_latch clock inputs at the low-current setting (itail
0.2 mA, ifol 0.1 mA) and the CMOS clock's cml2cmos with its ten inverter inputs and 40 fF, plus
20 fF a leg; both from 25 ohm a leg, 20 ps edges; vb from the real bias block (100 uA at iref).
About 31 to 36 CPU s a corner.

| corner | delay a / b ps | swing a / b mV | rise 20-80 % a / b ps | duty a / b % | mA a / b | Vce min | Vce max | Vbc max | load latch clock split mV (Vt) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 9.0 / 25.4 | 330 / 309 | 16.4 / 43.9 | 49.9 / 50.0 | 1.02 / 1.02 | 0.457 | 1.047 | 0.376 | 298 (11.5) |
| ss_hot | 11.8 / 32.5 | 346 / 321 | 20.6 / 55.1 | 49.9 / 50.0 | 0.97 / 0.98 | 0.365 | 0.966 | 0.392 | 307 (8.9) |
| ss_cold | 10.6 / 28.8 | 374 / 352 | 18.6 / 50.6 | 49.9 / 50.0 | 1.07 / 1.07 | 0.466 | 1.027 | 0.426 | 338 (16.8) |
| ff_cold | 7.3 / 20.3 | 314 / 294 | 13.6 / 36.2 | 49.9 / 50.0 | 1.06 / 1.06 | 0.526 | 1.162 | 0.355 | 285 (14.2) |

Vce and Vbc are the model's internal junction voltages of the six buffer devices (vce = vbe - vbc),
from 2 ns on; Vbc positive is forward. The largest forward Vbc is the conducting input device's
(base at vcc, collector at vcc - 0.3 V): 0.36 to 0.43 V, not saturated (Vce at least 0.37 V).
Every Vce is under 1.4 V (1.16 V at ff_cold, the most). The split is the difference of the internal
Vbe of a load latch's clock pair at the middle of each half period (the smaller of the two): at
least 8.9 Vt (ss_hot), a current ratio over 7000:1, so the 1.25 GHz buffer switches every load
latch's clock pair fully at every corner with its real load. Its swing stays at 294 to 352 mV a
side; no change to the buffer was needed.

The earlier bench (20 latches at the full-speed setting, vb from the conventions' stand-in of an ideal
0.25 V over a diode at 100 uA) read 0.71 mA and 0.25 V a side at ss_hot: the stand-in's ideal
0.25 V does not follow the wcs rppd of the tails' emitter resistors, while the bias block's r1 is
rppd and does (its header), so with the real bias the tail holds 0.97 mA there. Its table (run on
c8d8db9):

| corner | delay a / b ps | swing a / b mV | rise 20-80 % a / b ps | duty a / b % | mA a / b | Vce min | Vce max | Vbc max |
|---|---|---|---|---|---|---|---|---|
| tt | 8.9 / 22.9 | 312 / 292 | 16.4 / 39.9 | 49.9 / 50.0 | 0.96 / 0.97 | 0.476 | 1.083 | 0.355 |
| ss_hot | 11.3 / 29.1 | 254 / 236 | 19.9 / 49.7 | 50.0 / 50.0 | 0.71 / 0.73 | 0.457 | 1.153 | 0.288 |
| ss_cold | 10.2 / 25.9 | 330 / 309 | 18.4 / 46.0 | 49.9 / 50.0 | 0.93 / 0.94 | 0.515 | 1.023 | 0.374 |
| ff_cold | 7.4 / 18.6 | 348 / 327 | 13.7 / 33.4 | 49.9 / 50.0 | 1.18 / 1.18 | 0.489 | 1.094 | 0.394 |

## While the bias starts up
The start-up bench (blk_startup at tt, the cml_latch note) read 1.62 V of Vce on the tail of clkgen's
c25q buffer at 9.0 ns after power-up, with vb still rising (0.94 V at 9.9 ns against 1.04 V settled).
A DC sweep of vb on one buffer (its input held at +0.3 V, run folder deck, signoff's header): the tail's
Vce is 1.05 V at vb = 1.04 V and passes 1.4 V below vb = 0.92 V at tt (below 0.98 V at ff_cold, where
vb settles at 1.07 V): rh's 0.3 V headroom drop shrinks with the tail current. Once vb is up the buffer
is inside its limits (the table above); during the bias block's start-up (about 10 ns) it is not.
Not changed here: a diode in rh's place would hold the drop at low current, but at ss_cold it leaves
the tail's Vbc at about 0.64 V (over its 0.62 V limit); a bias that comes up faster, or a start-up
limit for the supplies, are the other ways.
