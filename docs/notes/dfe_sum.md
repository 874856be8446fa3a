# dfe_sum and the DFE loop

Half-rate DFE summer (ports `in_p in_n fb_p fb_n out_p out_n itap vb vcc vss`), one per path. A
degenerated main pair (2 x 1 mA, RL = 200 ohm, gain about 1.25) and a tap pair on the same loads,
whose tail itap is sunk by the tap_dac: h1 = I(itap) * RL, subtracted according to the other path's
last decision, which comes straight from that path's slicer (no retiming in the loop). The feedback
reaches the tap pair through an emitter follower and a divider a side (tap base t = vcc - 0.6 Vbe at
fb high, 0.18 V of swing at t).

## Device check at the extremes (input +-0.2 V, full tap)
The summer bench (benches/blocks/dfe_sum.sp) now carries a second summer with its own tap_dac, swept at
DC over input -0.2 .. +0.2 V differential x tap code 0, 32, 63 x feedback +1 / -1, and prints the worst
internal Vce and Vbc of every npn13G2 of the summer and of the tap_dac's cascode and its diode. Run:
`taskset -c 7 signoff sim benches/blocks.toml blk_dfe_sum --corner C --out <run folder>` at the four
corners, uncommitted tree on top of 57ba750, schematic (about 4 CPU s a corner). Limits: Vce at most
1.4 V; Vbc at most the corner's knee - 0.1 V (0.54 / 0.41 / 0.62 / 0.62 V at tt / ss_hot / ss_cold /
ff_cold, docs/notes/bias.md).

| figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| tap_dac K = 12 (h1 0.31 V at code 63, tt): ext_vbc_max_v (xqm, code 63) | 0.658 | 0.606 | 0.647 | 0.713 |
| K = 12: Vbc at code 0 / 32 | 0.345 / 0.518 | 0.347 / 0.496 | 0.391 / 0.527 | 0.339 / 0.542 |
| K = 12: ext_vce_max_v (the off tap device, code 63) / ext_vce_min_v | 1.325 / 0.210 | 1.186 / 0.198 | 1.391 / 0.270 | 1.415 / 0.196 |
| K = 2 (h1 53 mV at code 63, tt): ext_vbc_max_v (xqm, code 63) | 0.399 | 0.393 | 0.434 | 0.402 |
| K = 2: Vbc at code 0 / 32 | 0.345 / 0.374 | 0.347 / 0.373 | 0.391 / 0.414 | 0.339 / 0.373 |
| K = 2: ext_vce_max_v (the off tap device) / ext_vce_min_v | 1.245 / 0.466 | 1.098 / 0.409 | 1.318 / 0.480 | 1.344 / 0.503 |
| K = 2: gain_db / bw_ghz / tap_h1_mv (code 42) / fb_settle_90_ps | 1.59 / 21.2 / 37.8 / 17.9 | 0.98 / 18.4 / 32.3 / 20.4 | 1.74 / 19.3 / 30.3 / 16.9 | 2.10 / 24.2 / 44.5 / 16.6 |
| K = 2: i_vcc_sum_ma (summer at code 42; 4.68 / 4.28 / 4.55 / 5.13 with K = 12) | 3.76 | 3.54 | 3.88 | 3.95 |

The main pair's conducting device takes its base from the input's top (vcc - 0.15 V) and its collector
from the output's bottom, vcc - RL * (1 mA + 0.74 mA + itap): with no tap its internal Vbc is already
0.34 to 0.39 V, and it rises about 1.2 V per V of h1. At ss_hot (limit 0.41 V) that leaves about 50 mV
of h1, so the repair is the tap's range, not this block: tap_dac K 12 -> 2 (LSB 25 -> 4.2 uA at tt, h1 at
code 63 0.31 V -> 53 mV; its note). With it every npn13G2 is under 1.4 V and under its Vbc limit at every
corner, the least margin 17 mV at ss_hot. Against the review's stricter 0.3 V the main pair fails
already at code 0 (0.34 to 0.39 V) at every corner; nothing in this block at these currents meets that
with a level-A input at vcc - 0.25 V: a lower input common mode (ugbuf's loads) or a level shift ahead
of the main pair would be the next change. RL is not the lever: the main pair's share of the drop,
RL * (I + dI), is about gain * linear range / 2 whatever RL and I are. The range chosen covers the
h1 the lane's training found (10 to 23 mV, codes 2 to 4 of the old LSB) with about twice that to
spare, and the loop at the old full range did not close at ss_hot (below).

## The DFE loop at tap codes 8, 32 and 63 (tap_dac K = 2)
benches/blocks/dfe_loop.sp now runs each direction at tap codes 8, 32 and 63 (six transients), the
decision amplitude a = min(10 mV, 0.8 h1), and judges the loop by the other summer's value at the other
slicer's sampling instant (other_min_mv: it must keep the held +1's sign; other_resid_mv: its distance
there from its settled value). Run: `taskset -c 7 signoff sim benches/blocks.toml blk_dfe_loop --corner C
--out <run folder>`, one corner a run, uncommitted tree on top of 0b45a2c, schematic; 225 to 464 CPU s a
corner. tt, ss_hot and ss_cold ran before the deck's retry lines were added (they print no retry_*; the
retry changes nothing in a transient that does not stop short); ff_cold with them, where both code-63
transients collapsed their time step and were rerun at 2.5 ps.

| figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| h1_mv_c8 | 9.356 | 8.962 | 7.073 | 10.38 |
| other_min_mv_c8_e2o | 7.24 | 5.493 | 5.39 | 7.833 |
| other_resid_mv_c8_e2o | 0.3082 | 2.492 | 0.9627 | 0.1486 |
| margin_a_ps_c8_e2o | 31.8 | -14.28 | 14.7 | 55.62 |
| margin_ps_c8_e2o | 31.06 | -15.72 | 12.91 | 55.63 |
| toggles_ok_c8_e2o | 1 | 1 | 1 | 1 |
| retry_c8_e2o | - | - | - | 0 |
| other_min_mv_c8_o2e | 7.223 | 5.434 | 5.351 | 7.85 |
| other_resid_mv_c8_o2e | 0.4385 | 2.59 | 1.112 | 0.1853 |
| margin_a_ps_c8_o2e | 30.56 | -15.08 | -23.67 | 56.43 |
| margin_ps_c8_o2e | 29.65 | -16.44 | -24.55 | 56.41 |
| toggles_ok_c8_o2e | 1 | 1 | 1 | 1 |
| retry_c8_o2e | - | - | - | 0 |
| h1_mv_c32 | 29.43 | 25.29 | 23.3 | 34.6 |
| other_min_mv_c32_e2o | 9.742 | 9.132 | 9.969 | 9.406 |
| other_resid_mv_c32_e2o | 0.2135 | 1.718 | 0.1319 | 0.09554 |
| margin_a_ps_c32_e2o | 47.47 | 12.28 | 36.53 | 68.75 |
| margin_ps_c32_e2o | 62.87 | 47.45 | 63.1 | 71.61 |
| toggles_ok_c32_e2o | 1 | 1 | 1 | 1 |
| retry_c32_e2o | - | - | - | 0 |
| other_min_mv_c32_o2e | 9.741 | 9.075 | 9.949 | 9.412 |
| other_resid_mv_c32_o2e | 0.2613 | 1.849 | 0.2824 | 0.1316 |
| margin_a_ps_c32_o2e | 58.82 | 11.53 | 36.13 | 68.14 |
| margin_ps_c32_o2e | 61.64 | 46.3 | 61.97 | 71.53 |
| toggles_ok_c32_o2e | 1 | 1 | 1 | 1 |
| retry_c32_o2e | - | - | - | 0 |
| h1_mv_c63 | 53.66 | 45.11 | 43.81 | 63.6 |
| other_min_mv_c63_e2o | 9.439 | 8.802 | 9.783 | 9.074 |
| other_resid_mv_c63_e2o | 0.1063 | 1.865 | 0.2343 | 0.03214 |
| margin_a_ps_c63_e2o | 56.17 | 13.68 | 41.83 | 63.07 |
| margin_ps_c63_e2o | 61.46 | 45.93 | 62.14 | 70.44 |
| toggles_ok_c63_e2o | 1 | 1 | 1 | 1 |
| retry_c63_e2o | - | - | - | 1 |
| other_min_mv_c63_o2e | 9.443 | 8.795 | 9.775 | 9.091 |
| other_resid_mv_c63_o2e | 0.1659 | 1.889 | 0.2898 | 0.07379 |
| margin_a_ps_c63_o2e | 53.15 | 16.77 | 56.17 | 59.93 |
| margin_ps_c63_o2e | 60.13 | 44.68 | 60.82 | 69.11 |
| toggles_ok_c63_o2e | 1 | 1 | 1 | 1 |
| retry_c63_o2e | - | - | - | 1 |
| other_min_mv | 7.223 | 5.434 | 5.351 | 7.833 |
| margin_a_ps | 30.56 | -15.08 | -23.67 | 55.62 |
| margin_ps | 29.65 | -16.44 | -24.55 | 55.63 |
| loop_toggles_ok | 1 | 1 | 1 | 1 |
| vce_max_v | 1.244 | 1.183 | 1.318 | 1.347 |
| vce_min_v | 0.8022 | 0.7479 | 0.6076 | 0.8319 |
| vbc_max_v | 0.09342 | 0.08249 | 0.2831 | 0.101 |

The loop keeps the right sign at every code, corner and direction: other_min_mv at least +5.35 mV
(code 8, ss_cold, a = 5.7 mV), +8.8 mV at code 63 (a = 10 mV) at ss_hot. The same deck at ss_hot and
code 63 with the earlier range (tap_dac K = 12 and its Nx=4 cascode in a copy of the netlist, run
folder, ngspice with signoff's header, 97 CPU s): h1 250.6 mV, other_min_mv -7.19 (e2o) and -6.14 mV
(o2e), other_resid_mv 18.1 / 17.2 mV, margin_a_ps -42.2 ps, while margin_ps read +32.1 ps: the wrong
sign at the other slicer's instant, which the 10 %-of-the-step figure did not show. The residual at the
sampling instant is at most 2.6 mV (code 8, ss_hot: 35 % of a 7.2 mV decision; 1.9 mV at codes 32 and
63 there); at the other corners at most 1.1 mV. margin_a_ps / margin_ps are below zero at code 8 at
ss_hot and ss_cold: the tap pair switches more slowly at 34 uA (code 8 of the 4.2 uA LSB) than the old
code 8's 200 uA, and both windows run on to 145 ps, past the other slicer's own sampling at 100 ps.
The device voltages of both summers and tap DACs stay inside their limits (Vce 0.61 to 1.35 V, Vbc at
most 0.28 V). No change to parents/dfe.sp or the slicer was needed for this range; the slicer's
output dip (30 to 45 mV as its slave closes) still reaches the tap pair in proportion to h1, and a range
beyond about 0.1 V would need it flattened or a limiting follower between slicer and tap pair.

## This revision: the loop closes at every corner in both directions
- **Why the odd slicer -> even summer loop "did not close" at ss_hot.** It was not the even summer's
  settling, nor the error slicer's load on se. The waveforms of the loop bench's deck at ss_hot
  (signoff's deck for the single-run blk_dfe_loop, uncommitted tree on top of 5d3ea48, run by ngspice
  with a `write` of the slicer, summer and feedback nodes added; read from the waveforms) show the first
  wrong decision of that phase to be the odd slicer's own, at its first 10 mV toggle: its summer's output
  was -11.2 mV and settled at the sampling instant, and it resolved +1. That slicer had held +1 for 16 ns
  through the first phase; the npn13G2's self-heating (Nx=1: rth 11.3 kK/W, cth 0.43 pF, about 5 ns)
  leaves a slicer that held one bit for many time constants with an offset toward it (the slicer's; its
  bench does not measure it). The loop bench now runs one transient a direction, the toggling slicer
  toggling on +-50 mV from 1 ns on in each (the odd one by swapping the clock's legs in the second run).
- **Why the even -> odd loop read 70 ps at ss_hot.** The odd summer was within 10 % of its step 47 ps
  after the clock edge; then, at the next clock edge, the even slicer's slave closed and its output dipped
  by 30 to 45 mV. cff passes that dip to t, whose swing was 0.15 V (k = 0.5): the tap pair's steering moved
  by 4 % at 125 C and the summer's output by 4 to 5 mV just as the odd slicer resolved its own 10 mV
  decision, and the bench's final-value window (125 to 145 ps) fell in the dip.
  Fix: divider k = ru / (ru + rd) = 0.6 (rd 0.96 kohm, ru 1.44 kohm, the same 2.4 kohm in all): 0.18 V at
  t, the tap pair deeper in its limiting range (tanh(V(t) / 2 Vt): 98.9 % steered at 125 C instead of 97.5 %). cff stays
  40 fF, which with rd = ru / 1.5 now about compensates the divider (rd cff = ru C(t)); 25 fF at k = 0.5
  only slowed the loop (the same deck with its transient cut at 16.6 ns, read from the waveforms: the
  odd summer within 10 % 51 ps after the edge instead of 47 ps, and the same 4 mV after 100 ps).
  The tap pair's off device and the tap_dac's headroom, the two limits on the level of t, are in the
  tap_dac note's table (vce_tap_off_max_v at most 1.28 V, itap_node_min_v at least 0.88 V, ce_min_v at
  least 0.25 V).
- **The error slicer on se** costs 0.1 to 1.2 ps (o2e against e2o at tt, ss_hot and ff_cold; at
  ss_cold o2e is the faster one): its input is a degenerated pair. No change to the dfe parent was
  needed.
- **Follower tail out of saturation at ss_cold:** rcs 560 -> 330 ohm (0.25 V at 0.75 mA). 400 ohm still
  left Vbc 0.31 V at ss_cold; with 330 ohm Vbc is 0.25 V there and the tail's Vce 1.33 V at ff_cold.
- **tap_dac: h1 at code 63 at least 0.23 V at every corner.** With the old reference h1 at code 63 was
  0.228 V at ss_hot; rref 13.8 -> 13.1 kohm (LSB 24 -> 25 uA at tt) gives 0.25 V there (the tap_dac note).
- Not changed, and why: RL (200 ohm) and the main pair's current. With the dip out of the way the
  summer's own settling is not what limits the loop (the feedback step is within 10 % some 53 ps after
  the clock edge at ss_hot, of which the slicer's output takes about 35 ps to cross zero, read from the
  waveforms above); a lower RL with more current would cost 0.7 mA a summer and a new tap_dac scale
  for a few ps.

## Earlier changes (kept for the record)
- **Feedback level.** The slicer's outputs are level A (vcc to vcc - 0.3 V). Driven straight onto the
  tap pair, the on device's base sat at vcc while its collector (the summer's output) went down to
  vcc - 0.65 V at full tap and full signal: at ss_hot the tap pair saturated (Vce 0.26 V, Vbc +0.61 V)
  and so did the main pair. Each feedback leg drives an emitter follower (qe, 0.75 mA tail), and the tap
  base t is taken from a divider between the follower's emitter and vcc with a 40 fF MIM capacitor across
  rd. A whole Vbe of shift would put the tap pair's off device above 1.4 V of Vce at ff_cold and leave the
  tap_dac no headroom at ss_cold; k = 0.5 to 0.6 of a Vbe sits between the two limits and follows them
  with temperature.
- **The followers also unload the slicer's outputs**: the tap device's base (tens of fF when on) is no
  longer on the feedback net; the follower's input is a few fF.
- **Wire loads.** The dfe parent carries estimated cw_ capacitors: 18 fF a leg on de, do and dx (the
  feedback nets and the slicer outputs), 15 fF a leg on se and so (on top of the 12 fF inside
  dfe_sum). All are estimates; no layout exists.
- **tap_dac** is an lv NMOS DAC under one npn13G2 cascode, filtered, so a code step during data moves h1
  smoothly (its note).

## Benches
- `benches/blocks/dfe_sum.sp` (`blk_dfe_sum`): input from 150 ohm a leg, feedback from a 333 ohm
  CML source with 20 ps edges and 18 fF a leg, the real tap_dac at code 42, the real bias block, the
  slicer's input pair and 15 fF a leg as load. Gain, bandwidth, h1, the 90 % settling after a feedback
  edge, worst Vce and Vbc of the summer's devices.
- `benches/blocks/tap_dac.sp` (`blk_tap_dac`): h1 per code at the summer (`tap_v_c0` to
  `tap_v_c63`, differential volts, the model's table) and the device voltages over every code,
  full tap included.
- `benches/blocks/dfe_loop.sp` (`blk_dfe_loop`): the loop of the dfe parent (both summers, both tap
  DACs, the even, odd and error slicers, the parent's wire estimates; trim and level DACs left out),
  cml_latch loads on de, do and dx, the real bias block, 5 GHz clock from 25 ohm a leg with 20 ps
  edges, supplies ramped from 0 (uic: the whole DFE has no DC operating point ngspice finds). The
  input is held in 200 ps windows so that the sampling slicer decides on +-10 mV and toggles each
  edge, while the other slicer decides +1 on about +10 mV 100 ps later (other_min_mv: its summer's
  output at that instant). Two transients: e2o (the even slicer toggles; loop even slicer -> odd
  summer) and o2e (the clock's legs swapped, the odd slicer toggles; loop odd slicer -> even summer,
  which also drives the error slicer). The loop is the time from the clock's crossing to the other
  summer's output staying within 10 % of its step; margin = 100 ps - loop, the worst of eight edges a
  direction; margin_ps is the worse direction. Tap codes 8, 32 and 63 (six transients), the decision
  amplitude a = min(10 mV, 0.8 h1), and the loop judged by the other summer's residual at the other
  slicer's sampling instant (other_min_mv, other_resid_mv) and by loop_a_ps (within a/4 of settled);
  see the section on the loop at 8, 32 and 63 below. The summer bench also carries the device check
  at the extremes (above).

## Figures (schematic, ngspice, uncommitted tree on top of 6b1c21f)

The loop runs started after ab65f88 was committed; every file they simulate other than dfe_sum and
tap_dac was the same on disk under both commits, and the block files' later edits were comments only.

`taskset -c 1 signoff sim benches/blocks.toml blk_dfe_loop --corner tt,ss_hot,ss_cold,ff_cold -j 1`
(tap code 8, +-10 mV decisions, wire loads in, one transient a direction; h1_mv and gain from the
calibration copies at 14 to 15 ns after power-up, run 1; the corner's own supplies, which signoff sets
after the deck's last line):

| figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| h1_mv | 55.43 | 52.65 | 42.02 | 61.76 |
| gain | 1.244 | 1.145 | 1.253 | 1.334 |
| loop_ps_e2o | 37.35 | 53.13 | 57.35 | 28.44 |
| margin_ps_e2o | 62.65 | 46.87 | 42.65 | 71.56 |
| toggles_ok_e2o | 1 | 1 | 1 | 1 |
| sample_min_mv_e2o | 9.203 | 8.728 | 9.018 | 9.085 |
| sample_max_mv_e2o | 10.1 | 10.65 | 10.27 | 10.29 |
| other_min_mv_e2o | 9.646 | 8.091 | 9.963 | 9.099 |
| step_mv_e2o | 107.3 | 98.51 | 80.33 | 121.9 |
| loop_ps_o2e | 38.49 | 54.29 | 53.86 | 28.58 |
| margin_ps_o2e | 61.51 | 45.71 | 46.14 | 71.42 |
| toggles_ok_o2e | 1 | 1 | 1 | 1 |
| sample_min_mv_o2e | 9.241 | 8.853 | 9.068 | 9.081 |
| sample_max_mv_o2e | 10.17 | 10.72 | 10.36 | 10.34 |
| other_min_mv_o2e | 9.639 | 8.014 | 9.917 | 9.134 |
| step_mv_o2e | 107.1 | 98.1 | 80.19 | 121.8 |
| margin_ps | 61.51 | 45.71 | 42.65 | 71.42 |
| loop_toggles_ok | 1 | 1 | 1 | 1 |
| vce_max_v | 1.243 | 1.183 | 1.31 | 1.346 |
| vce_max_device | vce_e_qse_p_e2o | vce_e_qse_p_e2o | vce_e_qt1_o2e | vce_e_qse_p_o2e |
| vce_min_v | 0.7794 | 0.7355 | 0.5842 | 0.8106 |
| vbc_max_v | 0.09637 | 0.09588 | 0.2829 | 0.09758 |
| vbc_max_device | vbc_o_qm1_e2o | vbc_o_qm1_e2o | vbc_o_qse_n_o2e | vbc_o_qm1_e2o |

`taskset -c 1 signoff sim benches/blocks.toml blk_dfe_sum --corner tt,ss_hot,ss_cold,ff_cold -j 1`
(summer with the real tap_dac at code 42):

| figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| i_vcc_sum_ma | 4.678 | 4.28 | 4.555 | 5.128 |
| cm_out_v | 2.294 | 2.16 | 2.142 | 2.428 |
| gain_db | 1.621 | 1.008 | 1.763 | 2.149 |
| bw_ghz | 20.8 | 17.88 | 19.03 | 23.75 |
| tap_h1_mv | 220.7 | 183.5 | 178.9 | 263.8 |
| fb_settle_90_ps | 23.35 | 25.19 | 23.1 | 21.86 |
| vce_max_v | 1.229 | 1.153 | 1.292 | 1.334 |
| vce_max_device | vce_qsp | vce_qsp | vce_qt2 | vce_qsp |
| vce_min_v | 0.7011 | 0.6637 | 0.684 | 0.705 |
| vbc_max_v | 0.1766 | 0.1492 | 0.2471 | 0.2108 |
| vbc_max_device | vbc_qm2 | vbc_qm2 | vbc_qsn | vbc_qm2 |

Reading the tables:
- **Loop margin (100 ps - clock edge to the other summer within 10 %), tap 8, wire loads in, 10 mV
  decisions on both paths:** even slicer -> odd summer 62.7 ps (tt), 46.9 ps (ss_hot), 42.7 ps
  (ss_cold), 71.6 ps (ff_cold); odd slicer -> even summer 61.5 / 45.7 / 46.1 / 71.4 ps. Every toggle as
  the pattern asks (toggles_ok = 1), the sampling slicer at 8.7 to 10.7 mV, the other slicer's input
  8.0 to 10.0 mV at its own sampling instant 100 ps later, every one resolved +1. Before this revision:
  64.5 / 29.8 / 42.9 / 73.6 ps and 59.5 / not closed / 42.4 / 70.1 ps (the previous revision of this
  note, uncommitted tree on top of c8d8db9).
- The two directions differ by 0.1 to 1.2 ps at tt, ss_hot and ff_cold (o2e slower: the error
  slicer's input on se); at ss_cold o2e is 3.5 ps faster than e2o (not looked into).
- Summer (code 42): gain, bandwidth and output common mode as before (the main pair is unchanged: gain
  1.01 to 2.15 dB, 17.9 to 23.7 GHz; linear range +-0.2 V at the input as before); h1 at code 42 up by
  4 to 9 % (k = 0.6 steers more of itap, and the tap_dac's LSB is 5 % larger). fb_settle_90_ps, the
  90 % settling after an ideal 20 ps feedback edge, is 22 to 25 ps (21 to 22 ps with k = 0.5): the
  larger swing at t costs 1 to 3 ps there, and wins the dip back in the loop.
- h1 range (the tap_dac bench, code 63): +-0.31 V (tt), +-0.25 V (ss_hot), +-0.26 V (ss_cold),
  +-0.37 V (ff_cold): at least +-0.23 V at every corner.
- Device voltages: every npn13G2 of the summers and tap DACs at or under 1.35 V Vce (ff_cold, the
  follower tail qse; 1.33 V in the summer bench); at ss_cold the worst Vbc is 0.28 V (loop bench,
  follower tail) and 0.27 V (tap_dac bench, the cascode at code 63): every npn13G2 out of saturation
  at ss_cold. Worst Vbc anywhere 0.32 V at ff_cold (main pair qm2 at full tap and full input, the
  tap_dac bench).
- Current: a summer with its followers draws 4.3 to 5.1 mA from vcc at tap 42 (2 mA main pair, 1.5 mA
  of followers and dividers, itap); unchanged but for itap.

## Open items
- The slicer's offset after a long run of one bit at ss_hot (above): the loop bench works around it
  with one transient a direction; the slicer's own bench does not measure it.
- The slicer's output dip when its slave closes (30 to 45 mV at ss_hot) still reaches the other
  summer, now attenuated by the tap pair's limiting; the slicer is where it would be removed.
- The LSB's spread over the corners (the tap_dac note).

## Not run, and limits
- The loop bench leaves out the trim and level DACs (a common-mode trim current of tens of uA at
  mid-code on the masters' loads) to keep the run short; the lane has them.
- The slicer's own timing (clock-to-q) is its block's; the margin printed is 100 ps minus the loop
  (clock edge to the other summer settled within 10 %); the other slicer's master then needs its
  own setup time out of what is left.
- The loop bench runs at tap code 8 only; at higher codes the feedback step is larger in proportion
  and the slicer's output dip is attenuated the same way (not run in the loop bench).
- No mismatch samples; no noise run; no layout, so every wire load is an estimate.
