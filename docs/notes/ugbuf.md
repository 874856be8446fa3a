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
  and the high-injection term, 83 ohm at tt by the bench (`ugbuf_re_over_rd` = 0.953 of Rd, the run at
  d45b83a). With RL = 180 ohm: 180 / (86.8 + 83) = 1.06 (+0.5 dB); the midpoint resistors take 2.5 % of
  the input from ctle2's 125 ohm, so the bench reads +0.38 dB at tt. re' rises with temperature (1.17 Rd
  at ss_hot, 0.78 Rd at ff_cold), which is the gain's spread over the corners (-0.23 to +0.85 dB).
- os_dac figure: with the os_dac's design currents at its end codes (-704 uA differential at code 0,
  +693 uA at code 127; the bench's stand-in, below) the output moves +124.5 / -122.5 mV at tt (the run
  at d45b83a, below). The os_dac's own bench, with the real DAC, reads +125.6 / -123.6 mV at tt (the
  os_dac note, Figures). At the other corners the stand-in keeps the design currents while the real
  DAC's current follows its rppd reference, so this bench overstates the range at ss_hot (+136.0 /
  -133.9 mV here, +112.1 / -110.3 mV in the os_dac bench) and understates it at ff_cold (+113.2 /
  -111.4 mV here, +141.0 / -138.7 mV there). An older run of this bench, with a +-200 uA stand-in,
  gave +-35 mV at tt.
- Output common mode: vcc - (1.25 mA + 0.364 mA of os_dac) * 180 ohm = vcc - 0.29 V at tt; the bench
  reads vcc - 0.292 V at tt, 0.305 V at ss_hot, 0.329 V at ss_cold, 0.278 V at ff_cold (the run at
  d45b83a; vcc - 0.25 V at tt in the older run with 0.15 mA a side).
- Non-inverting; the delay is a few ps (one pole near 17 GHz).
- Sizes that follow from a formula are `.param` lines in the block, each with its formula.

## Bench (benches/blocks/ugbuf.sp)
Source: ctle2's output as 125 ohm per leg with 10 fF, common mode vcc - 0.25 V. Load: the os_dac
as two sinks with 10 fF per output at blocks/os_dac.sp's design currents: 364 uA a side at mid code
(704 uA steered plus about 12 uA of bleed a side), moved by -352 / +346.5 uA a side for codes 0 and
127 (`ugbuf_os_code0_mv`, `ugbuf_os_code127_mv`; `ugbuf_os_range_mv` is half their difference), the
same at every corner; `ugbuf_ivcc_ma` takes the sinks' 728 uA out. Two dfe_sum main-pair
inputs (npn13G2 bases, 1 mA split tails, 200 ohm degeneration) with 10 fF of wire each. Bias
block from its 100 uA reference. Device check: the buffer's six npn13G2 over a DC sweep of
+-0.4 V differential at its input (0.78 Vppd: its own 1 dB linear range, more than ctle2 gives with
0.8 Vppd at the pads, 0.52 Vppd at tt and 0.6 Vppd at ff_cold at the codes of least boost).

Schematic, ngspice: `signoff sim benches/blocks.toml blk_ugbuf --corner tt,ss_hot,ss_cold,ff_cold -j 4 --out <run folder>`
at commit d45b83a (the stand-in above), the four corners side by side, 1.6 s of wall for all four;
every run exited clean. The table was copied from the command's printout.

| figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| ugbuf_ivcc_ma | 2.515 | 2.345 | 2.631 | 2.676 |
| ugbuf_out_cm_below_vcc_mv | 291.8 | 304.7 | 328.6 | 278.2 |
| ugbuf_gain_1m_db | 0.3779 | -0.2256 | 0.8537 | 0.7715 |
| ugbuf_re_over_rd | 0.9529 | 1.170 | 0.8651 | 0.7783 |
| ugbuf_gain_5g_db | 0.2098 | -0.6035 | 0.5774 | 0.7788 |
| ugbuf_flat_dev_to_5g_db | 0.6273 | 0.5911 | 1.082 | 1.095 |
| ugbuf_bw_ghz | 16.63 | 14.09 | 14.99 | 19.51 |
| ugbuf_os_code0_mv | 124.45 | 136.03 | 135.12 | 113.20 |
| ugbuf_os_code127_mv | -122.51 | -133.90 | -133.00 | -111.44 |
| ugbuf_os_range_mv | 123.48 | 134.96 | 134.06 | 112.32 |
| ugbuf_linear_1db_vppd_mv (see below) | 770.3 | 800.9 | 889.1 | 729.5 |
| vce_sweep_vppd_mv | 780.1 | 781.4 | 781.6 | 778.1 |
| vce_min_v | 0.4624 | 0.3968 | 0.4739 | 0.5076 |
| vce_max_v | 1.173 | 1.117 | 1.193 | 1.260 |
| vbc_max_v | 0.4288 | 0.4284 | 0.4852 | 0.4223 |
| vce_tail_min_v | 0.9816 | 0.9201 | 0.7404 | 1.071 |
| vce_tail_max_v | 1.173 | 1.117 | 0.9321 | 1.260 |

Device check per corner, os_dac at mid code (limits: Vce at most 1.4 V at ff_cold; Vbc at least 0.1 V
under the corner's saturation knee, which the bias bench prints: 0.64 / 0.51 / 0.72 / 0.72 V, the bias
note, Bench, `npn_knee_vbc_v`):

| corner | Vce max | Vce min | Vbc max (limit) | current from vcc |
|---|---|---|---|---|
| tt | 1.173 V (tail) | 0.462 V | 0.429 V (0.54 V) | 2.51 mA |
| ss_hot | 1.117 V (tail) | 0.397 V | 0.428 V (0.41 V): not met | 2.35 mA |
| ss_cold | 1.193 V (input pair) | 0.474 V | 0.485 V (0.62 V) | 2.63 mA |
| ff_cold | 1.260 V (tail; 1.4 V) | 0.508 V | 0.422 V (0.62 V) | 2.68 mA |

Not met: at ss_hot the largest Vbc (an input device at the peak of the sweep, base up, its collector
down) is 0.428 V, 16 mV over its limit (0.412 V: the knee 0.512 V less 0.1 V). The os_dac's 364 uA a
side lowers the outputs by about 38 mV more than the older run's 150 uA (Vbc 0.386 V at ss_hot there,
26 mV under the limit). The block's header still gives that older run's device voltages (Vbc at least
0.13 V under the knee, Vce from 0.44 V); this is the run with the present os_dac's currents. The design
was not changed here.

Current from vcc: 2.51 mA at tt (2.35 to 2.68 mA over the corners), plus the os_dac's current through
the loads (the stand-in's 0.728 mA; the real DAC's 0.58 to 0.90 mA over the corners, the os_dac note).
In the ctle bench's chain (0.8 Vppd at the pads, the buffer sees at most 0.6 Vppd) the tails reached
1.25 V at ff_cold (1.37 V before Rt; a copy of the chain deck outside the repository, codes 0/0, 37/37
and 63/63; an older run, with the older os_dac).

`ugbuf_linear_1db_vppd_mv`: in the run above the deck's line read `let inlin = rr > 0.891`, which ngspice takes as
`let inlin = rr` with its output redirected to a file named 0.891 (`>` in a command is redirection), so the printed
figure was not the 1 dB point (816.7 / 893.5 / 882.0 / 747.7 mVppd). The line now reads `gt`; the row above is the
same command's rerun at 12e3580 (the deck with that fix, the same blocks): 770 / 801 / 889 / 729 mVppd. The older run's figure had the same fault. The ctle bench's chain figure (benches/ctle.sp) had the
same line, fixed with it.

Older run (history): `taskset -c 3 signoff sim benches/blocks.toml blk_ugbuf --corner tt,ss_hot,ss_cold,ff_cold -j 1`,
uncommitted tree on top of c8d8db9, schematic, with the older stand-in (150 uA a side, moved by +-100 uA):
the same gain, bandwidth and tail figures within 0.03 dB / 0.1 GHz / 1 mV; output common mode 253 mV below vcc
at tt; os range +-35.4 mV at tt (+-38.6 ss_hot, +-38.4 ss_cold, +-32.2 ff_cold); Vbc at most 0.391 / 0.386 /
0.444 / 0.388 V; Vce min 0.500 / 0.439 / 0.515 / 0.542 V.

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

Not run: mismatch, transient eye, the real os_dac (its bench is its own; here two sinks at its design
currents), the device check with the os_dac at an end code (one output's sink at 716 uA, about 63 mV
lower than at mid code: an estimate from the currents), extracted layout.
