# clkbuf

npn13G2 CML clock buffer, level A in and out, non-inverting: one differential pair (Nx=2) with its
bases straight on the level-A inputs, 300 ohm rppd loads to vcc, tail npn13G2 on vb with 160 ohm,
and a 300 ohm headroom resistor between the tail and the pair's emitters (it keeps the tail's Vce
under 1.4 V at ff_cold). 1.0 mA at tt, 0.3 V per side.

Ports: `clkbuf in_p in_n out_p out_n vb vcc vss` (out_p high while in_p > in_n).

Where it is used: rx_slice puts one on each 5 GHz clock pin (ck5i to the three slicers, ck5q to
clkgen); clkgen puts one on each divider output that drives the deserialiser (c25i, c25q, c125q).

## Figures (schematic, ngspice)

Command: `cd <project root> && taskset -c 4 signoff sim benches/blocks.toml blk_clkbuf --corner
tt,ss_hot,ss_cold,ff_cold -j 1 --out <run folder>`, uncommitted tree on top of c8d8db9.
Bench benches/blocks/clkbuf.sp: xa at 5 GHz into the clock inputs of three real slicers plus 15 fF
a leg (the ck5i case); xb at 1.25 GHz into twenty real cml_latch clock inputs plus 20 fF a leg (the
c125q case); both from 25 ohm a leg, 20 ps edges.

| corner | delay a / b ps | swing a / b mV | rise 20-80 % a / b ps | duty a / b % | mA a / b | Vce min | Vce max | Vbc max |
|---|---|---|---|---|---|---|---|---|
| tt | 8.9 / 22.9 | 312 / 292 | 16.4 / 39.9 | 49.9 / 50.0 | 0.96 / 0.97 | 0.476 | 1.083 | 0.355 |
| ss_hot | 11.3 / 29.1 | 254 / 236 | 19.9 / 49.7 | 50.0 / 50.0 | 0.71 / 0.73 | 0.457 | 1.153 | 0.288 |
| ss_cold | 10.2 / 25.9 | 330 / 309 | 18.4 / 46.0 | 49.9 / 50.0 | 0.93 / 0.94 | 0.515 | 1.023 | 0.374 |
| ff_cold | 7.4 / 18.6 | 348 / 327 | 13.7 / 33.4 | 49.9 / 50.0 | 1.18 / 1.18 | 0.489 | 1.094 | 0.394 |

Vce and Vbc are the model's internal junction voltages of the six buffer devices (vce = vbe - vbc),
from 2 ns on; Vbc positive is forward. The largest forward Vbc is the conducting input device's
(base at vcc, collector at vcc - 0.3 V): 0.29 to 0.39 V, not saturated (Vce at least 0.46 V).
Every Vce is under 1.4 V at ff_cold (1.09 V).

At ss_hot the tail current falls to 0.71 mA (vb's stand-in at 125 C and the wcs resistors) and the
swing to 0.25 V per side: still a full switch of the loads' clock pairs, but under level A's
0.3 V; not changed here.
