# dfe_sum and the DFE loop

Half-rate DFE summer (ports `in_p in_n fb_p fb_n out_p out_n itap vb vcc vss`), one per path. A
degenerated main pair (Nx=2, 2 x 0.5 mA, RL = 200 ohm, gain about 1) and a tap pair (Nx=2) on the same
loads, whose tail itap is sunk by the tap_dac: h1 = I(itap) * RL, subtracted according to the other
path's last decision, which comes straight from that path's slicer (no retiming in the loop). The
feedback reaches the tap pair through an emitter follower and a divider a side (tap base t =
vcc - 0.55 Vbe at fb high, 0.165 V of swing at t). The sections after the first are earlier revisions
(main pair Nx=1 at 2 x 1 mA, k = 0.6, tap_dac K = 2 or 12), kept for the record.

## This revision: h1 of 150 mV or more at code 63 (commits 97a4af0, 29cdda7)

### What changed and why
The tap at code 63 reached only 41 to 59 mV on the parent (tap_dac K = 2), and the lane's training at
ff_cold already chose code 55. Three times that range had two limits: the main pair's internal Vbc at
the input's extremes (already 0.34 to 0.39 V at code 0 against the 0.3 V of the conventions, and rising
1:1 with h1), and the loop's settling with three times the tap step.

- **Where the main pair's Vbc goes** (the block bench's DC check, input +-0.2 V x code 0/32/63 x
  feedback +-1, read from the kit model's internal junctions): its conducting device has its base at
  the input's top (vcc - 0.15 V with the bench's vcc - 0.25 V common mode) and its collector at the
  output's bottom, vcc - RL (I + dI) - h1, plus (rcx + rci) (I + dI), 103 ohm at Nx=1 (0.15 to 0.18 V
  at 1.74 mA). A sweep of the summer's sizes (scratch decks of the block bench in the run folder, K = 7
  on the old reference) gave at code 63: Nx=2 alone 0.45 to 0.49 V; Nx=2 with the gain down to about
  -2 dB 0.32 to 0.34 V; Nx=3 0.30 to 0.32 V; with the tap's h1 spread over the corners (1.2 to 1.45)
  ss_cold or ff_cold set the limit. The design: main pair Nx=2 (half the collector resistance), tails
  2 x 0.51 mA (RE 350 ohm) and rdeg 280 ohm (gain about 1: the share RL (I + dI) is at least
  0.2 V x gain), and a tap_dac whose h1 does not follow the corner (its reference from vb, the tap_dac
  note): h1 at code 63 164 to 177 mV in the tap_dac bench, 156 to 176 mV on the parent.
- **The tap pair's off device** (Vce = out_top - (t_high - Vbe(tap))) reached 1.39 to 1.40 V at ss_cold
  and ff_cold in the block bench with 0.9 mA of tap at k = 0.6; k = 0.55 left 1.375 V there but 1.408 V
  at ss_cold in the loop bench's transient (final_loop run of 97a4af0); k = 0.5 (rd = ru = 1.2 kohm)
  raises t by 0.1 Vbe against 0.6, and the tap pair at Nx=2 has less Vbe and emitter resistance at
  0.9 mA: 1.33 V or less in the block bench (table). The swing at t is 0.15 V (0.18 V before): h1 at
  code 63 about 2 % lower at 125 C (the tap_dac bench, 167.9 -> 164.8 mV), and the held slicer's dip
  reaches the tap pair a little more (the dip figures below).
- **The follower tails** (qse) had 0.33 V of internal Vbc at ss_cold with fb low (block bench, Nx=1,
  rcs 330 ohm; 0.38 V in the loop bench's transient): qse Nx=2 (half its collector resistance) and rcs
  230 ohm (270 ohm with Nx=2 still gave 0.33 V in the loop bench's transient at ss_cold, 97a4af0); its
  Vce at ff_cold is 1.36 V (the block bench's transient, vce_qsp).
- **Gain and the level DAC at ff_cold:** the summer's gain falls from +1.6 / +2.1 dB (tt / ff_cold) to
  -0.4 / +0.14 dB (the block bench's gain_db): the main cursor at the error slicer falls by the same
  factor, 0.79 at ff_cold (10^((0.14 - 2.10)/20)). The level trained to its end code 63 at ff_cold
  (+0.227 V at the error slicer, ami/ilinkctlerx_ff_cold.params lvl_v) with the old gain, so the old
  cursor was at least 0.227 V there; scaled, at least 0.179 V, which the old lvl_v table reaches between
  codes 56 and 57 (0.175 / 0.182 V), 6 codes and 0.045 V under its end. Measured: the model bench at
  four corners on 51c5b7f (`taskset -c 0-3 signoff sim signoff/ilinkctlerx.toml model --corner
  tt,ss_hot,ss_cold,ff_cold -j 1`, the model, characterised from the schematic at each corner) trained
  the level to code 55 of 63 at ff_cold, 0.169 V against 0.228 V at code 63 of its own lvl_v (8 codes
  and 0.059 V of room), 50 / 47 / 53 at tt / ss_hot / ss_cold (57 / 50 / 59 before). The tap trained to
  5 / 3 / 0 / 10 (tt / ss_hot / ss_cold / ff_cold; h1 18 mV at tt and 34 mV at ff_cold from the model's
  tap_v, whose code 63 reads 172 / 174 mV there); training 8.5 / 6.6 / 7.0 / 7.7 us, margin_1e12 0.508 /
  0.516 / 0.625 / 0.453 UI (0.492 / 0.602 / 0.602 / 0.375 in the README's run before), every row met.
  The characterisation's level thresholds now run at level codes 12, 32, 52 (benches/charac.py's
  LVL_CODES; 8, 32, 56 before): at ss_hot code 56's threshold lay beyond the lower-gain summer's swing
  and no pad level crossed it (the model bench failed there, run folder, on 29cdda7).
- **Current:** the main pair 2 x 0.51 mA instead of 2 x 1.0 mA, the follower tails about 0.08 mA
  more a side (Nx=2 at the same RE), the tap_dac's reference 0.13 mA more from vcc; at the trained tap
  (about 23 mV at tt with the lower gain) the tap current itself is a little smaller. Estimate at tt
  from the block benches (non-tap current of the summer at code 42 in its bench, 3.58 -> 2.91 mA; the
  tap_dac's vcc current 0.26 -> 0.39 mA; the tap_dac's vddl current at the trained code, mpo's 4 I_dac,
  about 0.27 -> 0.07 mA): about -1.1 mA from vcc and -0.4 mA from vddl for the lane's two summers and
  two DACs, some -0.3 pJ/bit. The loop bench's idd_dfe figures are the whole parent's.
- **The held slicer's dip** was not reduced. Delaying the master's clock against the slave's
  (300 ohm and 1 kohm in series with the hold and dump pair's bases, a copy of the slicer in the run
  folder, an earlier version of the loop bench at tt with K = 7 on the old reference, uncommitted tree on
  top of 776a86c) made it larger: the slave then opens onto a master that is still
  tracking (its +-31 mV), and its output dipped by 80 / 121 mV peak-to-peak against 54 mV, the summers'
  ripple 12 / 25 mV against 5 mV at code 63. What the loop sees is measured instead (dipsamp_mv_c63:
  the sampled summer's largest excursion in the 40 ps after its slicer's instant, while the other
  slicer's slave closes): see the table.

### The loop bench on the parent: benches/dfe_loop.sp
Run: `taskset -c 0-3 signoff sim signoff/ilinkctlerx.toml dfe_loop --corner tt,ss_hot,ss_cold,ff_cold -j 4
--out <run folder>` on commit 29cdda7, schematic (ctle1's layout does not enter this deck), one ngspice run
a corner: 539 / 547 / 603 / 621 CPU s (tt / ss_hot / ss_cold / ff_cold; wall the same, four at once on
four cores of this machine). The rows dfe_h1_range (h1_mv_c63 >= 150 mV), dfe_loop_residual_c8/c32/c63
(other_min_mv_cN >= 1 mV) and dfe_loop_decisions (wrong_decisions <= 0) in signoff/ilinkctlerx.toml are the
project's own; signoff printed every one met at every corner.

| figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| h1_mv_c63 | 169.2 | 156.2 | 160 | 175.9 |
| h1_even_mv_c63 | 169.2 | 156.2 | 160 | 175.9 |
| h1_odd_mv_c63 | 169.4 | 156.3 | 160.2 | 176 |
| other_min_mv_c8_e2o | 8.235 | 5.176 | 7.753 | 8.469 |
| other_min_mv_c8_o2e | 8.408 | 5.17 | 7.726 | 8.955 |
| other_min_mv_c8 | 8.235 | 5.17 | 7.726 | 8.469 |
| other_min_mv_c32_e2o | 6.665 | 3.758 | 6.229 | 7.008 |
| other_min_mv_c32_o2e | 6.716 | 3.771 | 6.46 | 7.36 |
| other_min_mv_c32 | 6.665 | 3.758 | 6.229 | 7.008 |
| other_min_mv_c63_e2o | 5.013 | 1.721 | 3.914 | 6.295 |
| other_min_mv_c63_o2e | 4.998 | 1.674 | 4.353 | 6.177 |
| other_min_mv_c63 | 4.998 | 1.674 | 3.914 | 6.177 |
| other_min_mv | 4.998 | 1.674 | 3.914 | 6.177 |
| resid_max_mv_c8 | 1.765 | 4.83 | 2.274 | 1.531 |
| resid_max_mv_c32 | 3.335 | 6.242 | 3.771 | 2.992 |
| resid_max_mv_c63 | 5.002 | 8.326 | 6.086 | 3.823 |
| margin_ps_c8 | 25.96 | 24.24 | 22.83 | 31.02 |
| margin_ps_c32 | 16.62 | 10.3 | 14.83 | 20.32 |
| margin_ps_c63_e2o | 9.71 | -8.44 | 5.98 | 15.91 |
| margin_ps_c63_o2e | 9.65 | -8.51 | 7.11 | 16.46 |
| margin_ps_c63 | 9.65 | -8.51 | 5.98 | 15.91 |
| margin_ps | 9.65 | -8.51 | 5.98 | 15.91 |
| wrong_c8 | 0 | 0 | 0 | 0 |
| wrong_c32 | 0 | 0 | 0 | 0 |
| wrong_c63 | 0 | 0 | 0 | 0 |
| wrong_decisions | 0 | 0 | 0 | 0 |
| dipq_mv_c63 | 58.2 | 70.2 | 55.74 | 48.97 |
| dipsum_mv_c63 | 7.38 | 15.64 | 3.931 | 3.5 |
| dipsamp_mv_c63 | 4.489 | 8.145 | 2.392 | 2.212 |
| idd_dfe_vcc_ma_c8 | 24.92 | 23.8 | 25.23 | 25.91 |
| idd_dfe_vcc_ma_c63 | 26.27 | 24.96 | 26.38 | 27.44 |
| idd_dfe_vddl_ma_c8 | 0.7208 | 0.6952 | 0.5794 | 0.796 |
| idd_dfe_vddl_ma_c63 | 1.591 | 1.466 | 1.352 | 1.763 |
| input_outer_mv_c63 | 197.6 | 198.1 | 163.5 | 196.4 |
| input_inner_mv_c63 | 175.4 | 174.2 | 143.7 | 175.2 |
| vce_max_v | 1.256 | 1.164 | 1.352 | 1.344 |
| vce_max_device | xsume.xqt1_c63 | xsume.xqs1_c63 | xsume.xqt1_c63 | xsume.xqt1_c63 |
| vce_min_v | 0.5763 | 0.5069 | 0.5965 | 0.625 |
| vbc_max_v | 0.2556 | 0.2476 | 0.2914 | 0.2561 |
| vbc_max_device | xsume.xqm1_c63 | xsume.xqm1_c63 | xsume.xqse_p_c63 | xsume.xqm1_c63 |
| measurement_failures | 0 | 0 | 0 | 0 |

other_min_mv is 10 mV (the decision a) when the loop and the input path have settled; resid_max = 10 mV
less it. vce/vbc are the kit model's internal junctions of every npn13G2 of both summers and both tap
DACs over the loop windows and code 63's static holds; the device and the code where the worst sits.
idd_dfe is the whole dfe parent (two summers, three slicers, the dummy, five DACs) over the loop window.

### The block bench: benches/blocks/dfe_sum.sp
Run: `taskset -c 0 signoff sim benches/blocks.toml blk_dfe_sum --corner tt,ss_hot,ss_cold,ff_cold -j 1
--out <run folder>`, uncommitted tree on top of 97a4af0 whose two block files are, but for comments, those
of 29cdda7; schematic; about 4 CPU s a corner. ext_* are the DC check at the extremes (internal junctions,
limits 1.4 V and 0.3 V); vce_max_v / vbc_max_v the transient's (node voltages, the first summer at code 42).

| figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| i_vcc_sum_ma | 3.489 | 3.366 | 3.509 | 3.601 |
| cm_out_v | 2.388 | 2.255 | 2.249 | 2.519 |
| gain_db | -0.3989 | -1.106 | 0.1388 | 0.1389 |
| bw_ghz | 17.82 | 15.28 | 16.1 | 20.46 |
| tap_h1_mv | 121.8 | 118.7 | 113.8 | 123.6 |
| fb_settle_90_ps | 22.4 | 25.1 | 22.59 | 20.18 |
| ext_vbc_max_v | 0.2782 | 0.2738 | 0.2964 | 0.2764 |
| ext_vbc_max_at | xsx.xqm1 c63_fb-1 | xsx.xqm1 c63_fb-1 | xsx.xqm2 c63_fb1 | xsx.xqm2 c63_fb1 |
| ext_vce_max_v | 1.24 | 1.17 | 1.329 | 1.338 |
| ext_vce_max_at | xsx.xqt2 c63_fb1 | xsx.xqs1 c0_fb1 | xsx.xqt2 c63_fb1 | xsx.xqs1 c0_fb1 |
| ext_vce_min_v | 0.553 | 0.4806 | 0.5937 | 0.6038 |
| vce_max_v | 1.245 | 1.18 | 1.269 | 1.358 |
| vce_max_device | vce_qsp | vce_qs2 | vce_qt1 | vce_qsp |
| vbc_max_v | -0.0002213 | -0.0007899 | 0.196 | -4.829e-05 |
| vbc_max_device | vbc_qep | vbc_qep | vbc_qsn | vbc_qep |

Before this revision (the same bench, K = 2): gain_db 1.59 / 0.98 / 1.74 / 2.10, bw_ghz 21.2 / 18.4 /
19.3 / 24.2, ext_vbc_max_v 0.399 / 0.393 / 0.434 / 0.402 (the earlier revision's table below). The lower
bandwidth (17.8 against 21.2 GHz at tt, from 150 ohm a leg) is the main pair's Nx=2 input capacitance.

### Reading the loop bench
- The loop closes at every code and corner: the sampled summer keeps the sign of its bit at its
  slicer's instant (other_min_mv, the least over 20 decisions, 10 of each slicer, both tap-step cases),
  every decision is right (wrong_decisions 0), and h1 at code 63 on the parent is 150 mV or more.
  The shortfall against the 10 mV decision (resid_max_mv) grows with h1 and is largest at ss_hot at
  code 63: that is the case where the bit equals the previous one, so the input's own step (0.35 V of
  ISI here) and the tap's step cancel, and what is left is the difference of their settling through
  the summer's output pole; it is about 2 % of the step 2 h1.
- The bench's ISI term switches 30 ps after the previous instant (its header); with it half-way (t_n -
  50 ps) the summer's own settling of that 0.35 V step left more than the decision at the instant and
  the slicers locked into error propagation (a first version of the bench, run folder, uncommitted tree
  on top of 776a86c): a channel's post-cursor is smooth about the instant, which the bench's sharp
  step is not.
- dipsamp_mv_c63 is what the held slicer's dip does to the other path while it regenerates; at ss_hot
  it is a sizeable part of the 10 mV decision (the table), and no decision went wrong; the slicer
  itself is unchanged (the dip's cause and the attempt above).
- Cost: 539 to 621 CPU s a corner (above), three transients from power-up of 13.3, 13.3 and 14.8 ns at a 2 ps step limit; most of it is the start-up (the tap DAC within 1 % some 13 ns after the supplies).

### Not run, and open
- The lane (its eyes, energy and PRBS rows), the offset bench, mismatch; the AMI parameter files
  (ami/*.params, whose tap_v and lvl_v tables are the old revision's).
- The slicer's dip is not reduced (above); a slave whose transparent window is shorter than the
  master's hold (both edges at once), or a limiting stage between the slicer and the tap pair, are
  the next things to try.
- The summer's main pair sits 3 mV under its Vbc limit at ss_cold in the block bench's extremes
  (input +-0.2 V with full tap on the same side); the real buffer's common mode there is 37 mV lower
  than the bench's vcc - 0.25 V (ugbuf's note), which that check does not take.
- The tap DAC's start-up now waits for vb (14 ns to 1 % at tt from power-up in a deck of its own): a
  lane that starts comparing bits earlier sees a smaller h1 at first.


## Earlier revision: device check at the extremes (input +-0.2 V, full tap)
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

## Earlier revision: the DFE loop at tap codes 8, 32 and 63 (tap_dac K = 2)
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

## Earlier revision: the loop closes at every corner in both directions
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

## Benches (earlier revisions; the loop bench is now benches/dfe_loop.sp, above)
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
