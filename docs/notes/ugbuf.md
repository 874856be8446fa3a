# ugbuf: unity-gain fT-doubler buffer

Schematic, ngspice. The buffer between ctle2 and the two half-rate DFE summers; the os_dac's
currents enter its loads, so offset is cancelled without touching the CTLE's response.

## Circuit
- Differential fT doubler: pair A (in_p against the input midpoint vmid) and pair B (vmid against
  in_n), each with Rd = 86.8 ohm in each emitter to its common node and its own npn13G2 tail (base
  on vb, RE = 120 ohm); the collectors of the in_p device and of pair B's vmid device add at out_n,
  the other two at out_p. Each pair sees half the input, so each input drives one base at half
  the signal. vmid is the midpoint of two 5 kohm rppd resistors across the input.
- Rt = 100 ohm between each pair's common node and its tail's collector: it carries the tail's DC
  current only (the tail is a current source, so the gain does not see it) and takes 0.125 V off
  the tail's Vce, which reached 1.47 V at ff_cold without it.
- The Darlington form was not used: two stacked Vbe under a level-A input leave the tail with
  less than 0.1 V of Vce at ss_cold.
- Gain: vod/vid = RL / (Rd + re'), where re' is the input device's whole emitter-side resistance
  at 0.63 mA: 1/gm (41 ohm at tt) plus the kit model's emitter resistance (28.5 ohm at Nx=1), rb/beta
  and the high-injection term, 83 ohm at tt by the bench (`ugbuf_re_over_rd` = 0.957 of Rd). With
  RL = 180 ohm: 180 / (86.8 + 83) = 1.06 (+0.5 dB); the midpoint resistors take 2.5 % of the
  input from ctle2's 125 ohm, so the bench reads +0.36 dB at tt. re' rises with temperature (1.18 Rd
  at ss_hot, 0.78 Rd at ff_cold), which is the gain's spread over the corners (-0.25 to +0.83 dB).
- os_dac figure: the os_dac of that bench run steered +-200 uA differential, which gave +-35 mV
  differential at the output at tt (+-32 mV at ff_cold with the -10 % resistor corner, +-38.6 mV at
  ss_hot). Today's os_dac steers 704 uA (+-704 uA differential at codes 0 and 127, 0.36 mA a side at
  mid code): its own bench reads +125.6 / -123.6 mV at the buffer's output at tt (docs/notes/os_dac.md);
  this bench was not rerun with it.
- Output common mode: vcc - (1.25 mA + 0.36 mA of os_dac) * 180 ohm = vcc - 0.29 V at tt (an estimate
  from the currents; vcc - 0.25 V with the 0.15 mA a side of the os_dac of this bench's run).
- Non-inverting; the delay is a few ps (one pole near 17 GHz).
- Sizes that follow from a formula are `.param` lines in the block, each with its formula.

## Bench (benches/blocks/ugbuf.sp)
Source: ctle2's output as 125 ohm per leg with 10 fF, common mode vcc - 0.25 V. Load: the os_dac
as 150 uA sinks with 10 fF per output (moved by +-100 uA for its range: the 200 uA os_dac's currents,
not today's 704 uA design's, whose sinks reach about 12 to 719 uA a side; the bench was not updated), two dfe_sum main-pair
inputs (npn13G2 bases, 1 mA split tails, 200 ohm degeneration) with 10 fF of wire each. Bias
block from its 100 uA reference. Device check: the buffer's six npn13G2 over a DC sweep of
+-0.4 V differential at its input (0.78 Vppd: its own 1 dB linear range, more than ctle2 gives with
0.8 Vppd at the pads, 0.52 Vppd at tt and 0.6 Vppd at ff_cold at the codes of least boost).

Schematic, ngspice, uncommitted tree on top of c8d8db9:
`taskset -c 3 signoff sim benches/blocks.toml blk_ugbuf --corner tt,ss_hot,ss_cold,ff_cold -j 1`

| figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| ugbuf_ivcc_ma | 2.515 | 2.345 | 2.631 | 2.676 |
| ugbuf_out_cm_below_vcc_mv | 253.3 | 262.2 | 286.7 | 243.2 |
| ugbuf_gain_1m_db | 0.3578 | -0.2452 | 0.8337 | 0.7507 |
| ugbuf_re_over_rd | 0.9573 | 1.175 | 0.8694 | 0.7825 |
| ugbuf_gain_5g_db | 0.2073 | -0.6066 | 0.5755 | 0.7765 |
| ugbuf_flat_dev_to_5g_db | 0.6252 | 0.5942 | 1.08 | 1.093 |
| ugbuf_bw_ghz | 16.69 | 14.13 | 15.05 | 19.58 |
| ugbuf_os_range_mv | 35.35 | 38.64 | 38.38 | 32.16 |
| ugbuf_linear_1db_vppd_mv | 815.9 | 895 | 881 | 746.9 |
| vce_sweep_vppd_mv | 780.1 | 781.4 | 781.6 | 778.1 |
| vce_min_v | 0.5003 | 0.4386 | 0.515 | 0.542 |
| vce_max_v | 1.174 | 1.117 | 1.235 | 1.26 |
| vbc_max_v | 0.3905 | 0.3862 | 0.4436 | 0.3876 |
| vce_tail_min_v | 0.9819 | 0.9203 | 0.7406 | 1.071 |
| vce_tail_max_v | 1.174 | 1.117 | 0.9324 | 1.26 |

Device check per corner (limits: Vce at most 1.4 V at ff_cold; Vbc at least 0.1 V under the
corner's saturation knee, which the bias bench prints: 0.64 / 0.51 / 0.72 / 0.72 V):

| corner | Vce max | Vce min | Vbc max (limit) | current from vcc |
|---|---|---|---|---|
| tt | 1.174 V (tail) | 0.500 V | 0.391 V (0.54 V) | 2.52 mA |
| ss_hot | 1.117 V (tail) | 0.439 V | 0.386 V (0.41 V) | 2.35 mA |
| ss_cold | 1.235 V (input pair) | 0.515 V | 0.444 V (0.62 V) | 2.63 mA |
| ff_cold | 1.260 V (tail; 1.4 V) | 0.542 V | 0.388 V (0.62 V) | 2.68 mA |

Current from vcc: 2.52 mA at tt (2.35 to 2.68 mA over the corners), plus the os_dac's current through
the loads (0.3 mA in that run; 0.73 mA with today's os_dac). The largest Vbc is an input device at the peak of the sweep (base up, its collector down);
ss_hot has the least margin, 26 mV under its limit. In the ctle bench's chain
(0.8 Vppd at the pads, the buffer sees at most 0.6 Vppd) the tails reach 1.25 V at ff_cold (1.37 V
before Rt; a copy of the chain deck outside the repository, codes 0/0, 37/37 and 63/63).

## Design failures
- First sizing, RL = 160 ohm: +-31 mV at tt, only +-28 mV at the -10 % resistor corner. Fix:
  RL = 180 ohm with the tail current lowered to 1.25 mA to keep the common mode at vcc - 0.25 V.
- Gain -2.6 dB at first: the tails ran low (the 1 kohm bias source dropped 27 mV of base
  current) and Rd was sized without the load. Fix: the real bias block, Rd re-sized by simulation.
- Rd = 86.8 ohm is the shortest rppd of w = 2 um used here (l = 0.4 um).
- The header's gain formula used re = 1/gm (42 ohm) and so gave 1.4, not the bench's 1.04: re' also
  holds the device's emitter resistance and high injection (83 ohm at tt, printed by the bench now).
- The tails reached 1.47 V of Vce at ff_cold; Rt added (see the design-failures log).
- The note said the Vce sweep was +-0.3 V differential while the deck swept +-0.6 V (1.17 Vppd, beyond
  the buffer's 0.75 to 0.9 Vppd linear range): at that sweep the input devices' Vbc reaches 0.58 V at
  ss_cold and 0.53 V at ss_hot, within 15 mV of the ss_hot knee. The device check is now +-0.4 V
  (0.78 Vppd), the buffer's linear range and 1.3 times the most the chain gives it.

Not run: mismatch, transient eye, the real os_dac (its bench is its own), extracted layout.
