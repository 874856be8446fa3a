# tap_dac

6-bit current DAC for the DFE tap weight h1 (ports `d0..d5 itap vb vddl vcc vss`, unchanged): sinks
code x LSB from the tail of a dfe_sum tap pair, 0 at code 0 to 0.75 to 0.95 mA at code 63 (0.87 mA at
tt), monotonic, and moves smoothly when the code steps while data flows (the sign-sign LMS changes the
tap one LSB at a time during data). The sections after the first are earlier revisions.

## This revision: K = 7 and a reference from vb (commits 97a4af0, 29cdda7)
- **Range.** The DFE needs about three times the old range (the lane's training chose code 55 of 63 at
  ff_cold): the output mirror mno is 7 units instead of 2 (K = 7), the cascode xqc Nx=4 again (0.9 mA at
  code 63, the same ln term in ce as at 100 uA). vddl's current does not grow with K (mpo's 4 I_dac feeds
  mnd; only mno is larger).
- **Reference from vb.** The old reference, (vcc - Vgs(mr)) / rref with rref rppd like the summer's RL,
  moved h1 at code 63 by a factor of 1.45 over the corners (43 to 63 mV at K = 2; with K = 7 and rref
  14 kohm 177.9 mV at tt and 148.5 mV at ss_hot in this block bench, and 137 to 140 mV at ss_hot on the
  dfe parent, uncommitted trees on top of 776a86c), while the summer's main pair's Vbc limit, set by the
  corner with the largest h1 (ff_cold), left no room to raise it. Now an npn13G2 (qref, Nx=2, base on vb, rer
  1.80 kohm rppd to vss, rcr 1.2 kohm in its collector) sinks Iref = (vb - Vbe) / rer = 145 uA at tt from
  a 1:1 hv pmos mirror on vcc (mpd2, mpo2, 80 um / 1 um each, lvl_dac's current density) whose output
  feeds mr. vb - Vbe(100 uA) is 100 uA x 2.5 kohm rppd in the bias block, so h1 = I(itap) x RL is a ratio
  of rppd resistors times the reference current: 164 to 177 mV at code 63 at the four corners (+-4 %).
  vb was an unused port; it is used now (the port list is unchanged; every deck already connects it to
  the bias block's vb: parents/dfe.sp, the block benches, benches/charac.py's DAC decks).
- **Start-up.** The reference waits for vb, and the filter (cpf / gm(mpd)) settles a large step with
  about 2 ns: from power-up at code 63 the output was at 89 % of its value 9 ns and within 1 % some 14 ns
  after the supplies (a deck of this block, rer 1.76 kohm, and the bias block with the loop bench's
  faster reference start, tt, run folder, uncommitted tree on top of 776a86c). The lane's and the loop bench's windows start later.
- **Current:** from vcc 0.37 to 0.40 mA (Iref twice and vcas; 0.21 to 0.31 mA before); from vddl
  0.14 mA at code 0 to 0.64 to 0.74 mA at code 63.

Run: `taskset -c 1,2 signoff sim benches/blocks.toml blk_tap_dac --corner tt,ss_hot,ss_cold,ff_cold -j 2
--out <run folder>`, uncommitted tree on top of 97a4af0 whose block files are, but for comments, those of
29cdda7 (the summer at k = 0.5); schematic; 20 to 27 CPU s a corner.

| figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| lsb_ua | 13.83 | 12.68 | 11.95 | 15.15 |
| full_scale_ua | 871.1 | 798.6 | 753.1 | 954.6 |
| i_code0_ua | 0.07755 | 0.2186 | 0.04247 | 0.06861 |
| monotonic | 1 | 1 | 1 | 1 |
| min_step_ua | 8.883 | 8.31 | 6.415 | 8.986 |
| dnl_max_lsb | 0.6252 | 0.8188 | 0.4634 | 0.548 |
| inl_max_lsb | 2.907 | 3.977 | 2.06 | 2.588 |
| h1_fs_mv | 173.5 | 164.8 | 164.5 | 177.3 |
| h1_lsb_mv | 2.753 | 2.615 | 2.61 | 2.814 |
| h1_over_itap_rl | 0.9956 | 1.032 | 1.092 | 0.9288 |
| glitch_carry_max_lsb | 2.163 | 1.777 | 2.515 | 2.75 |
| glitch_fullscale_max_lsb | 3.028 | 2.359 | 2.688 | 3.073 |
| settle_31_32_ns | 0.2809 | 0.3764 | 0.3198 | 0.2206 |
| settle_0_63_ns | 9.233 | 9.421 | 9.157 | 8.916 |
| sum_glitch_31_32_mv | 5.564 | 4.495 | 6.396 | 5.577 |
| ivcc_dac_max_ma | 0.3895 | 0.3792 | 0.3681 | 0.404 |
| ivddl_dac_max_ma | 0.6959 | 0.657 | 0.6418 | 0.7398 |
| ivddl_dac_min_ma | 0.1398 | 0.1328 | 0.1299 | 0.1478 |
| vce_max_v | 1.243 | 1.178 | 1.229 | 1.355 |
| vce_min_v | 0.7857 | 0.6947 | 0.7121 | 0.8395 |
| vbc_max_v | 0.03627 | 0.03602 | 0.1943 | 0.03343 |
| vce_cascode_max_v | 0.9375 | 0.9426 | 0.7548 | 0.971 |
| vce_cascode_min_v | 0.934 | 0.9398 | 0.7505 | 0.967 |
| vce_tap_off_max_v | 1.15 | 1.031 | 1.229 | 1.226 |
| itap_node_min_v | 1.237 | 1.222 | 1.019 | 1.293 |
| ce_min_v | 0.3032 | 0.2794 | 0.269 | 0.3263 |
| lvmos_node_max_v | 1.2 | 1.14 | 1.14 | 1.26 |
| tap_v_c8 | 0.02794 | 0.0287 | 0.0241 | 0.0278 |
| tap_v_c32 | 0.09527 | 0.09409 | 0.08779 | 0.09614 |
| tap_v_c63 | 0.1735 | 0.1648 | 0.1645 | 0.1773 |

Monotonic at every corner; DNL at most 0.82 LSB; h1 at code 63 164 to 177 mV (h1_fs_mv), 2.6 to 2.8 mV a
code. On the dfe parent (the loop bench, the dfe_sum note) h1 at code 63 is 156 to 176 mV.


## Earlier revision: topology (reference from vcc, K = 12)
- An lv NMOS binary DAC at 1/12 scale (unit 2.1 uA, bit k = 2^k unit sources, m = 2^k, L = 1 um, on the
  gate vbn of a reference diode fed from vcc by an rppd resistor). Each bit's current is **steered**
  by two equal switches (W = 4 um for every bit, so every bit's gate load and switching instant are
  the same) either into the diode-connected lv pmos `mpd` (node pf) or into its replica `mpz` (the
  dump), so no cell's drain node collapses when it is off and no charge is dumped into pf when it
  turns on.
- The sum in pf is low-pass filtered (0.5 pF MIM on pf, and the gate of the output device) and
  mirrored: `mpo` copies it into the NMOS diode `mnd`, whose gate drives the output `mno` (12 units
  of `mnd`). A major-carry step, whose cells switch within a few ps of each other, is spread by the
  two poles to less than one LSB at the output.
- One npn13G2 cascode (Nx=4) carries the whole output current from itap to mno's drain (ce, about
  0.3 V); its base vcas = Vbe + Ir * rb from vcc through rr into a diode-connected npn13G2, so
  ce holds its headroom as Vbe moves with temperature. Every lv MOS sits between vss and vddl.
- vb is not used (the port stays for the blocks table): the reference is ratiometric to the
  summer's load instead (rref and RL are both rppd), so h1 = I(itap) * RL does not follow the sheet
  resistance; it still follows vcc - Vgs of the reference diode and the output mirror's bow (below).
- rref = 13.1 kohm (was 13.8): at 13.8 kohm h1 at code 63 was 0.228 V at ss_hot, under the 0.23 V
  the DFE needs at every corner; 0.95 times the resistor gives 0.25 V there (LSB 25 uA at tt).
- Transfer: monotonic by construction (binary cells that add exactly, then two monotonic mirrors);
  the INL (up to about 3 LSB, a bow) comes from the output mirror's drain voltages (mnd's Vds is its
  Vgs, mno's is ce). The bench prints h1 per code at the summer, the table the model takes.
- Settling: the poles follow the diodes' gm, so the DAC is fast at the upper codes (0.5 ns to 0.5 LSB
  after 31 -> 32) and slow at the lowest ones (a full-scale step down to 0 takes about 9 ns); an
  LMS step every word clock (3.2 ns) is fine at the codes in use, and the lane's codes are fixed.

## Earlier revision: the range 0.3 V -> about 50 mV (K = 12 -> 2)
The output mirror mno is 2 units instead of 12 (K = 2: LSB 4.2 uA at tt, 0.26 mA at code 63, h1 53 mV)
and the cascode xqc Nx=1 instead of 4 (0.26 mA at full code). Why: the summer's device check at the
extremes (input +-0.2 V with a full tap, the dfe_sum note) put its main pair 0.2 V beyond the Vbc
limit at ss_hot with h1 = 0.25 V; with no tap the main pair already uses all but about 60 mV of that
limit, and about 50 mV of h1 fits. The DFE loop bench at ss_hot did not close at code 63 of the old
range either (the other summer's residual of the wrong sign, the dfe_sum note). The lane's training
chose h1 of 10 to 23 mV (codes 2 to 4 of the old LSB), which the new range covers at codes of about
12 to 28, with a finer step (0.7 to 1.0 mV). rref, the cells and mpo are unchanged (mpo's 4 I_dac from
vddl now feeds a mirror of 1/2: 0.6 to 0.9 mA from vddl at code 63, 0.13 mA at code 15).

Run: `taskset -c 7 signoff sim benches/blocks.toml blk_tap_dac --corner C --out <run folder>`, one corner
a run, uncommitted tree on top of 57ba750, schematic (19 to 27 CPU s a corner):

| figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| lsb_ua | 4.24 | 3.365 | 3.174 | 5.429 |
| full_scale_ua | 267.1 | 212 | 200 | 342 |
| i_code0_ua | 0.02684 | 0.06715 | 0.01594 | 0.02423 |
| monotonic | 1 | 1 | 1 | 1 |
| min_step_ua | 2.748 | 2.197 | 1.677 | 3.337 |
| dnl_max_lsb | 0.6206 | 0.7974 | 0.4716 | 0.546 |
| inl_max_lsb | 2.936 | 3.686 | 1.98 | 2.683 |
| h1_fs_mv | 53.28 | 45.01 | 43.42 | 63.05 |
| h1_lsb_mv | 0.8456 | 0.7142 | 0.6891 | 1.001 |
| h1_over_itap_rl | 0.9972 | 1.061 | 1.085 | 0.9218 |
| glitch_carry_max_lsb | 2.897 | 2.514 | 3.267 | 3.172 |
| glitch_fullscale_max_lsb | 3.862 | 3.186 | 3.906 | 4.224 |
| settle_31_32_ns | 0.2428 | 0.3335 | 0.2906 | 0.1898 |
| settle_0_63_ns | 9.162 | 9.457 | 9.217 | 8.527 |
| sum_glitch_31_32_mv | 2.42 | 1.717 | 2.252 | 2.868 |
| ivcc_dac_max_ma | 0.2586 | 0.2203 | 0.2142 | 0.3061 |
| ivddl_dac_max_ma | 0.751 | 0.6063 | 0.597 | 0.9386 |
| vce_max_v | 1.225 | 1.149 | 1.196 | 1.329 |
| vce_min_v | 0.7901 | 0.6915 | 0.6712 | 0.8513 |
| vbc_max_v | 0.006951 | 0.004581 | 0.2441 | 0.008566 |
| vce_cascode_max_v | 0.8776 | 0.897 | 0.6836 | 0.9019 |
| vce_cascode_min_v | 0.8661 | 0.8889 | 0.6712 | 0.8921 |
| vce_tap_off_max_v | 1.12 | 0.9841 | 1.191 | 1.211 |
| itap_node_min_v | 1.176 | 1.181 | 0.9526 | 1.219 |
| ce_min_v | 0.298 | 0.2837 | 0.2689 | 0.3168 |
| lvmos_node_max_v | 1.2 | 1.14 | 1.14 | 1.26 |
| tap_v_c8 | 0.008537 | 0.007653 | 0.006335 | 0.009873 |
| tap_v_c32 | 0.02923 | 0.02526 | 0.0231 | 0.0343 |
| tap_v_c63 | 0.05328 | 0.04501 | 0.04342 | 0.06305 |

Monotonic at every corner; DNL at most 0.8 LSB; the major-carry glitch is 2.5 to 3.3 LSB of the smaller
LSB (14 uA at most, against 50 uA before), 1.7 to 2.9 mV at the summer (5.4 to 8.9 mV before). The
cascode's ce stays at 0.27 V or more. The tables below are the K = 12 revision's.

## Bench
`benches/blocks/tap_dac.sp` (entry `blk_tap_dac`): two tap_dac copies on one code bus (as in the DFE
parent), each sinking the tail of a real dfe_sum loaded by a real slicer; summer 1 has its feedback
at +1, summer 2 at -1, so h1 = (vod2 - vod1)/2. vb from the real bias block. Codes: each bit a bench
source of 0 / vddl through 1 kohm; DC sweep of all 64 codes; then a transient of 30 ps straight-line
edges through the same 1 kohm: 31 32 31 15 16 15 7 8 7 3 4 3 1 2 1 0 63 0, 10 ns a step (every major
carry up and down, both full-scale steps). Glitch: the largest excursion of I(itap) outside the range
[before, after] within the step, in LSB. Device voltages: every npn13G2 of summer 1 and DAC 1 over all
codes at DC; lv MOS: the highest node voltage in the DAC.

Schematic, ngspice, through signoff with the project's block-bench configuration:
`taskset -c 1 signoff sim benches/blocks.toml blk_tap_dac --corner tt,ss_hot,ss_cold,ff_cold -j 1`,
uncommitted tree on top of 6b1c21f (from the schematic; the summer with k = 0.6 and rcs = 330 ohm, see
the dfe_sum note). The corner's vdd and vddl are signoff's (it sets them after the deck's last line).

| figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| lsb_ua | 25.08 | 19.64 | 18.81 | 32.29 |
| full_scale_ua | 1580 | 1237 | 1185 | 2034 |
| i_code0_ua | 0.1256 | 0.3624 | 0.06726 | 0.1109 |
| monotonic | 1 | 1 | 1 | 1 |
| min_step_ua | 16.27 | 12.84 | 9.945 | 19.86 |
| dnl_max_lsb | 0.62 | 0.8133 | 0.4712 | 0.5418 |
| inl_max_lsb | 3.003 | 3.93 | 2.032 | 2.704 |
| h1_fs_mv | 310.7 | 251.9 | 256.3 | 373.9 |
| h1_lsb_mv | 4.931 | 3.997 | 4.068 | 5.935 |
| h1_over_itap_rl | 0.9832 | 1.017 | 1.081 | 0.919 |
| glitch_carry_max_lsb | 1.62 | 1.329 | 2.018 | 1.736 |
| glitch_fullscale_max_lsb | 2.256 | 2.058 | 2.315 | 2.078 |
| settle_31_32_ns | 0.3018 | 0.4168 | 0.3518 | 0.2352 |
| settle_0_63_ns | 9.17 | 9.458 | 9.226 | 8.551 |
| sum_glitch_31_32_mv | 7.766 | 5.37 | 7.924 | 8.892 |
| vce_max_v | 1.225 | 1.149 | 1.264 | 1.329 |
| vce_max_device | vce_qsp | vce_qsp | vce_qt2 | vce_qsp |
| vce_min_v | 0.6109 | 0.5938 | 0.6243 | 0.5962 |
| vbc_max_v | 0.2687 | 0.2205 | 0.2665 | 0.3221 |
| vbc_max_device | vbc_qm2 | vbc_qm2 | vbc_qc | vbc_qm2 |
| vce_cascode_min_v | 0.8102 | 0.8249 | 0.6243 | 0.8416 |
| vce_cascode_max_v | 0.839 | 0.8445 | 0.6534 | 0.872 |
| vbc_cascode_max_v | 0.02482 | -0.07618 | 0.2665 | 0.04794 |
| vce_tap_off_max_v | 1.203 | 1.077 | 1.264 | 1.281 |
| vbc_tap_on_max_v | 0.01345 | 0.004247 | -0.05565 | 0.04258 |
| itap_node_min_v | 1.089 | 1.078 | 0.8777 | 1.145 |
| itap_node_max_v | 1.385 | 1.416 | 1.122 | 1.388 |
| ce_min_v | 0.279 | 0.2535 | 0.2534 | 0.3037 |
| lvmos_node_max_v | 1.2 | 1.14 | 1.14 | 1.26 |
| ivcc_dac_max_ma | 0.259 | 0.2212 | 0.2144 | 0.3063 |
| ivddl_dac_max_ma | 0.751 | 0.6063 | 0.597 | 0.9386 |
| ivddl_dac_min_ma | 0.1511 | 0.1224 | 0.1207 | 0.1881 |

h1 per code, `tap_v_cN` (differential V at the summer's output, per side of the decision), a few codes:

| code | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| 1 | 0.008135 | 0.007665 | 0.005553 | 0.009201 |
| 8 | 0.0505 | 0.04489 | 0.03754 | 0.05868 |
| 16 | 0.09334 | 0.08114 | 0.07177 | 0.1094 |
| 32 | 0.1724 | 0.146 | 0.1369 | 0.204 |
| 63 | 0.3107 | 0.2519 | 0.2563 | 0.3739 |

Reading the table:
- Monotonic over all 64 codes at every corner; the worst glitch of a one-LSB major-carry step
  (31 <-> 32, 15 <-> 16, 7 <-> 8, 3 <-> 4, 1 <-> 2) is 1.3 to 2.0 LSB (under 4); full-scale steps
  2.1 to 2.3 LSB. At the summer the 31 -> 32 step moves the output by sum_glitch_31_32_mv (5.4 to 8.9 mV).
- **h1 range: +-0.31 V at tt, +-0.25 (ss_hot) to +-0.37 V (ff_cold)** at code 63, at least +-0.23 V at
  every corner.
- **LSB spread, not narrowed in this revision:** 18.8 to 32.3 uA over the corners (h1 per LSB 4.0 to
  5.9 mV). The reference is ratiometric to RL, so the spread in uA includes the sheet resistance on
  purpose; what reaches h1 is vcc (+-5 %), the reference diode's Vgs (the reference is (vcc - Vgs) /
  rref) and the output mirror's bow (2 to 3.9 LSB of INL). A reference from vb, (vb - Vbe) / R as the
  tails are biased, would take vcc out of it, but needs a second mirror (an npn13G2 sink on vb into an
  lv pmos diode on vddl) ahead of mr, and a new start-up check: not cheap enough for this revision. The
  LMS finds the code; the model takes the table per corner.
- Settling: 0.24 to 0.42 ns to 0.5 LSB after 31 -> 32; about 9 ns after 63 -> 0 (the mirrors' gm is
  small at the lowest codes).
- Device voltages (summer 1 and DAC 1, every code at DC, full tap included): every npn13G2 at or under
  1.33 V Vce (ff_cold, the summer's follower tail qse). Worst Vbc 0.32 V at ff_cold on the summer's
  main pair (qm2) at full tap and full input, 0.27 V at ss_cold (the cascode, at code 63, with the tap
  node at 0.88 V: k = 0.6 puts the tap node about 0.09 V lower than k = 0.5 did, which is the tap_dac's
  headroom; the cascode keeps 0.62 V of Vce and ce 0.25 V there). The follower tail's 0.44 V at ss_cold
  is gone (0.25 V, rcs 330 ohm). Every lv MOS node stays at or under vddl (1.26 V at ff_cold).
- Currents: vcc 0.21 to 0.31 mA (reference and vcas), vddl 0.12 to 0.19 mA at code 0 up to 0.60 to
  0.94 mA at code 63 (the filter mirror at 4 x I_dac), besides the tap current itself (up to 2.0 mA
  at ff_cold).


## Design failures
- The first version of this redesign sized the binary cells by width (1 um to 32 um at L = 2 um):
  narrow-width effects made the LSB 42 uA instead of 24 and the DNL 9 LSB. Unit devices with m = 2^k
  fixed it (DNL 0.5).
- Switching the cells on and off (no dump) let each off cell's drain fall to 0 V; turning it on drew
  that charge from pf: 5.2 to 5.8 LSB of glitch at 31 <-> 32 with 0.3 pF on pf. Steering into a
  replica diode and 0.5 pF: 0.3 to 0.9 LSB.
- Scaling the switches with the bit (one 0.5 um unit per two cells) and their inverters with them
  gave bit 5 a slower gate; switches of one size (first 1 um: bit 5 lost 3 %, a DNL of -1 and a
  non-monotonic step; then 4 um) made every bit switch at the same instant.

## The start: from power-up and from code 0 (the start bench)
benches/blocks/tap_dac_start.sp: four copies on the real bias block from power-up as the lane starts (supplies and
reference ramped over 1 ns, uic), three at codes 4, 14 and 30 from t = 0, one at code 0 until 60 ns and 14 from
there (the step the sequencer makes when the offset phase, which forces the tap to zero, ends); each output into
1.3 V. Command: `signoff sim benches/blocks.toml blk_tap_dac_start --corner tt,ss_hot,ss_cold,ff_cold -j 4`, the
deck of 0f9b196 on the blocks of ae53eae (the same since), schematic. The current's deficit against its value at
120 ns, in %, the mean over the ns before each time:

| corner | code 4 at 20 / 25 / 30 / 40 ns | code 14 | code 30 | 0 -> 14 at 5 / 10 / 15 / 20 ns after the step |
|---|---|---|---|---|
| tt | -8.9 / -4.9 / -2.7 / -0.8 | -24.9 / -8.3 / -2.6 / -0.2 | -17.8 / -3.4 / -0.6 / 0.0 | -72.2 / -30.9 / -10.7 / -3.4 |
| ss_hot | -2.9 / -1.8 / -1.1 / -0.4 | -30.1 / -12.8 / -5.1 / -0.8 | -26.0 / -7.1 / -1.8 / -0.1 | -76.9 / -40.8 / -18.2 / -7.5 |
| ss_cold | -25.2 / -14.1 / -7.7 / -2.2 | -42.5 / -14.5 / -4.3 / -0.3 | -34.5 / -6.5 / -1.0 / 0.0 | -72.5 / -29.5 / -9.5 / -2.8 |
| ff_cold | -10.0 / -4.9 / -2.3 / -0.5 | -16.7 / -4.3 / -1.0 / 0.0 | -9.4 / -1.2 / -0.1 / 0.0 | -65.8 / -21.9 / -5.8 / -1.5 |

From code 0 the filter's mirrors (pf and gno) start with no current and charge from the code's own: a step from 0 to
14 is within 10 % only after 10 to 15 ns (3 to 5 word clocks), and from power-up (the reference waits for vb, about
10 ns) within a few % after 30 ns. The lane's eye window opens at 30 ns for that (benches/lane.py, T_OPEN). Not
repaired: the LMS after the offset phase starts on a tap current still rising for its first few words (the model's
tap acts at once); a standing current in the filter, taken off at the output, would shorten it (not tried).

## Not run
- No mismatch samples; no noise run.
- Start-up from power-up in this bench (the DC table and the code steps): the start bench above. The loop bench
  (supplies ramped from 0) reads h1 at code 8 15 ns after power-up above this bench's DC table (the dfe_sum note's
  loop table against tap_v_c8 here).
- The LSB's spread over the corners (18.8 to 32.3 uA) is larger than the old HBT DAC's; a reference
  that tracks the bias block's vb would narrow h1's part of it (not tried, above).
