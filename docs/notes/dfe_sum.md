# dfe_sum and the DFE loop

Half-rate DFE summer (ports `in_p in_n fb_p fb_n out_p out_n itap vb vcc vss`), one per path. A
degenerated main pair (2 x 1 mA, RL = 200 ohm, gain about 1.25) and a tap pair on the same loads,
whose tail itap is sunk by the tap_dac: h1 = I(itap) * RL, subtracted according to the other path's
last decision, which comes straight from that path's slicer (no retiming in the loop).

## What changed, and why
- **Feedback level.** The slicer's outputs are level A (vcc to vcc - 0.3 V). Driven straight onto the
  tap pair, the on device's base sat at vcc while its collector (the summer's output) went down to
  vcc - 0.65 V at full tap and full signal: at ss_hot the tap pair saturated (Vce 0.26 V, Vbc +0.61 V)
  and so did the main pair, so the header's +-0.3 V tap range could not be used. Each feedback leg
  now drives an emitter follower (qe, 0.75 mA tail with 560 ohm in the tail's collector), and the tap
  base t is taken from a divider between the follower's emitter and vcc (ru = rd = 1.2 kohm, a 40 fF
  MIM capacitor across rd passes the edge whole): t = vcc - Vbe/2 at fb high. A whole Vbe of shift
  would put the tap pair's off device above 1.4 V of Vce at ff_cold and leave the tap_dac no
  headroom at ss_cold (itap at 0.47 V); half a Vbe sits between the two limits and follows them
  with temperature. The fb swing at t is 0.15 V (DC), which steers 96 % of itap (the bench's
  h1_over_itap_rl).
- **The followers also unload the slicer's outputs**: the tap device's base (tens of fF when on) is no
  longer on the feedback net; the follower's input is a few fF.
- **Wire loads.** The dfe parent carries estimated cw_ capacitors: 18 fF a leg on de, do and dx (the
  feedback nets and the slicer outputs), 15 fF a leg on se and so (on top of the 12 fF inside
  dfe_sum). All are estimates; no layout exists.
- **tap_dac** is redesigned (its note): an lv NMOS DAC under one npn13G2 cascode, filtered, so a code
  step during data moves h1 smoothly.

## Benches
- `benches/blocks/dfe_sum.sp` (`blk_dfe_sum`): input from 150 ohm a leg, feedback from a 333 ohm
  CML source with 20 ps edges and 18 fF a leg, the real tap_dac at code 42, the real bias block, a
  real slicer and 15 fF a leg as load. Gain, bandwidth, h1, the 90 % settling after a feedback edge,
  worst Vce and Vbc of the summer's devices.
- `benches/blocks/tap_dac.sp` (`blk_tap_dac`): h1 per code at the summer (`tap_v_c0` to
  `tap_v_c63`, differential volts, the model's table) and the device voltages over every code,
  full tap included.
- `benches/blocks/dfe_loop.sp` (`blk_dfe_loop`): the loop of the dfe parent (both summers, both tap
  DACs, the even, odd and error slicers, the parent's wire estimates; trim and level DACs left out),
  cml_latch loads on de, do and dx, the real bias block, 5 GHz clock from 25 ohm a leg with 20 ps
  edges, supplies ramped from 0 (uic: the whole DFE has no DC operating point ngspice finds). The
  input is held in 200 ps windows so that the sampling slicer decides on +-10 mV and toggles each
  edge; the loop is the time from the clock's crossing to the other summer's output staying within
  10 % of its step; margin = 100 ps - loop, worst of eight edges in each direction (e2o: even slicer
  -> odd summer; o2e: odd slicer -> even summer, which also drives the error slicer). Tap code 8.

## Figures (schematic, ngspice, uncommitted tree on top of c8d8db9)

`taskset -c 1 signoff sim benches/blocks.toml blk_dfe_sum --corner tt,ss_hot,ss_cold,ff_cold -j 1`
(summer with the real tap_dac at code 42; the corner's own supplies, which signoff sets after the
deck's last line):

| figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| i_vcc_sum_ma | 4.624 | 4.238 | 4.51 | 5.06 |
| cm_out_v | 2.292 | 2.156 | 2.142 | 2.427 |
| gain_db | 1.623 | 1.01 | 1.763 | 2.149 |
| bw_ghz | 20.62 | 17.66 | 18.98 | 23.67 |
| tap_h1_mv | 206.2 | 167.2 | 169.6 | 250.1 |
| fb_settle_90_ps | 20.99 | 22.21 | 21.12 | 20 |
| vce_max_v | 1.209 | 1.144 | 1.196 | 1.303 |
| vce_max_device | vce_qs2 | vce_qs2 | vce_qen | vce_qs2 |
| vce_min_v | 0.7117 | 0.6714 | 0.4888 | 0.7176 |
| vbc_max_v | 0.1659 | 0.1414 | 0.4435 | 0.1982 |
| vbc_max_device | vbc_qm2 | vbc_qm2 | vbc_qsn | vbc_qm2 |

`taskset -c 1 signoff sim benches/blocks.toml blk_dfe_loop --corner tt,ss_hot,ss_cold,ff_cold -j 1`
(tap code 8, +-10 mV decisions, wire loads in; h1_mv and gain from the calibration copies at 14 to
15 ns after power-up):

| figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| h1_mv | 53.17 | 49.87 | 40.49 | 59.38 |
| gain | 1.244 | 1.145 | 1.253 | 1.334 |
| loop_ps_e2o | 35.46 | 70.25 | 57.1 | 26.42 |
| margin_ps_e2o | 64.54 | 29.75 | 42.9 | 73.58 |
| toggles_ok_e2o | 1 | 1 | 1 | 1 |
| sample_min_mv_e2o | 9.302 | 8.589 | 9.023 | 9.213 |
| sample_max_mv_e2o | 9.998 | 10.79 | 10.23 | 10.15 |
| step_mv_e2o | 102.1 | 92.92 | 76.7 | 116.6 |
| loop_ps_o2e | 40.53 | 138.6 | 57.58 | 29.9 |
| margin_ps_o2e | 59.47 | -38.59 | 42.42 | 70.1 |
| toggles_ok_o2e | 1 | 0 | 1 | 1 |
| sample_min_mv_o2e | 9.155 | 11.15 | 8.94 | 8.937 |
| sample_max_mv_o2e | 10.19 | 104.3 | 10.39 | 10.4 |
| step_mv_o2e | 100.1 | 4.416 | 74.8 | 115.3 |
| margin_ps | 59.47 | -38.59 | 42.42 | 70.1 |
| loop_toggles_ok | 1 | 0 | 1 | 1 |
| vce_max_v | 1.237 | 1.179 | 1.24 | 1.331 |
| vce_max_device | vce_e_qs1 | vce_e_qs1 | vce_o_qe_n | vce_e_qs1 |
| vce_min_v | 0.7724 | 0.6817 | 0.4526 | 0.8396 |
| vbc_max_v | 0.09409 | 0.1166 | 0.4823 | 0.0931 |
| vbc_max_device | vbc_o_qse_n | vbc_e_qse_n | vbc_o_qse_n | vbc_o_qm1 |

Reading the tables:
- **Loop margin (100 ps - clock edge to the other summer within 10 %), tap 8, wire loads in:** even
  slicer -> odd summer 64.5 ps (tt), 29.8 ps (ss_hot), 42.9 ps (ss_cold), 73.6 ps (ff_cold); odd
  slicer -> even summer 59.5 ps (tt), 42.4 ps (ss_cold), 70.1 ps (ff_cold), and **at ss_hot not
  measured: the loop did not toggle as the pattern asks** (toggles_ok_o2e = 0). In that phase the even
  slicer makes 10 mV decisions of its own 100 ps after each odd decision, on the even summer's output
  while it is still settling from the odd slicer's feedback step (about 93 mV; the e2o loop at ss_hot
  is 70 ps, so 100 ps after the edge some mV of the step are still left), and it resolved one of them
  wrongly; from then on the pattern no longer holds. At ss_hot the loop with the wire loads in is
  therefore not shown to close with 10 mV decisions on both paths; this is an open item (below).
- The review's ss_hot budget was 39 ps clock-to-q + 31 ps summer settling (about 70 ps before the
  other master's 25 ps), without wire loads; the e2o figure, 70 ps with 18 fF on each feedback leg and
  15 fF on each summer output, is about the same: the followers (which take the tap devices' bases off
  the slicer's output) pay for the wire loads, they do not win time back at ss_hot.
- Device voltages: every npn13G2 of the summers and tap DACs at or under 1.33 V Vce at ff_cold
  (the main pair's tail, vce_e_qs1). Out of saturation everywhere except **the follower tails (qse) at
  ss_cold, Vbc 0.44 to 0.48 V** with fb low: their 560 ohm collector resistor is too large at ss_cold;
  400 ohm (0.3 V) would keep Vbc near 0.3 V and their Vce near 1.23 V at ff_cold (not run).
- h1 at tap 8: 53 mV (tt), 50 (ss_hot), 40 (ss_cold), 59 (ff_cold) in the loop bench at 15 ns, against
  48 / 42 / 36 / 56 mV in the tap_dac bench's DC table: the tap_dac is still settling down from its
  power-up overshoot at 15 ns at the low codes (its mirrors' gm is small there).
- Current: a summer with its followers draws 4.2 to 5.1 mA from vcc at tap 42 (3.5 mA + 1.5 mA of
  followers + itap); the followers add 1.5 mA a summer (3 mA for both, about 0.75 pJ/bit at tt).

## Open items
- ss_hot, odd slicer -> even summer: the loop bench's pattern breaks (above). Options not run: a lower
  follower swing or smaller summer loads to settle faster, or moving the error slicer off the even
  summer's output node.
- The follower tails' collector resistor (560 -> 400 ohm) for Vbc at ss_cold.
- A slicer resolved a 9 mV decision as the previous bit after 15 to 18 ns of that bit (the design-failures log);
  the loop bench's start windows alternate to stay clear of it.


## Not run, and limits
- The loop bench leaves out the trim and level DACs (a common-mode trim current of tens of uA at
  mid-code on the masters' loads) to keep the run short; the lane has them.
- The slicer's own timing (clock-to-q) is its block's; the margin printed is 100 ps minus the loop
  (clock edge to the other summer settled within 10 %); the other slicer's master then needs its
  own setup time out of what is left.
- No mismatch samples; no noise run; no layout, so every wire load is an estimate.
