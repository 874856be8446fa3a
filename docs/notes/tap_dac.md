# tap_dac

6-bit current DAC for the DFE tap weight h1 (ports `d0..d5 itap vb vddl vcc vss`): sinks code x LSB
from the tail of a dfe_sum tap pair, 0 at code 0 to about 1.5 mA at code 63, monotonic, and moves
smoothly when the code steps while data flows (the sign-sign LMS changes the tap one LSB at a time
during data).

## Topology
- An lv NMOS binary DAC at 1/12 scale (unit 2 uA, bit k = 2^k unit sources, m = 2^k, L = 2 um, on the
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
  summer's load instead (rref and RL are both rppd), so h1 = I(itap) * RL moves with vcc only.
- Transfer: monotonic by construction (binary cells that add exactly, then two monotonic mirrors);
  the INL (up to about 3 LSB, a bow) comes from the output mirror's drain voltages (mnd's Vds is its
  Vgs, mno's is ce). The bench prints h1 per code at the summer, the table the model takes.
- Settling: the poles follow the diodes' gm, so the DAC is fast at the upper codes (0.5 ns to 0.5 LSB
  after 31 -> 32) and slow at the lowest ones (a full-scale step down to 0 takes about 9 ns); an
  LMS step every word clock (3.2 ns) is fine at the codes in use, and the lane's codes are fixed.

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
uncommitted tree on top of c8d8db9 (from the schematic). The corner's vdd and vddl are signoff's
(it sets them after the deck's last line).

| figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| lsb_ua | 24.07 | 18.92 | 17.99 | 30.98 |
| full_scale_ua | 1516 | 1192 | 1134 | 1952 |
| i_code0_ua | 0.126 | 0.3627 | 0.06763 | 0.1112 |
| monotonic | 1 | 1 | 1 | 1 |
| min_step_ua | 15.55 | 12.33 | 9.414 | 18.95 |
| dnl_max_lsb | 0.6191 | 0.8087 | 0.4768 | 0.541 |
| inl_max_lsb | 2.961 | 3.834 | 1.989 | 2.671 |
| h1_fs_mv | 289.3 | 227.8 | 242.6 | 355 |
| h1_lsb_mv | 4.591 | 3.615 | 3.85 | 5.635 |
| h1_over_itap_rl | 0.9536 | 0.9554 | 1.07 | 0.9095 |
| glitch_carry_max_lsb | 1.651 | 1.329 | 2.014 | 1.817 |
| glitch_fullscale_max_lsb | 2.319 | 2.129 | 2.414 | 2.115 |
| settle_31_32_ns | 0.305 | 0.4189 | 0.3547 | 0.2365 |
| settle_0_63_ns | 9.21 | 9.475 | 9.262 | 8.63 |
| sum_glitch_31_32_mv | 7.169 | 4.804 | 7.461 | 8.397 |
| vce_max_v | 1.207 | 1.143 | 1.195 | 1.3 |
| vce_max_device | vce_qs1 | vce_qs1 | vce_qen | vce_qs1 |
| vce_min_v | 0.6279 | 0.6107 | 0.4949 | 0.6133 |
| vbc_max_v | 0.2515 | 0.2034 | 0.439 | 0.305 |
| vbc_max_device | vbc_qm2 | vbc_qm2 | vbc_qsn | vbc_qm2 |
| vce_cascode_min_v | 0.8953 | 0.9051 | 0.7158 | 0.929 |
| vce_cascode_max_v | 0.9231 | 0.9229 | 0.7444 | 0.9595 |
| vbc_cascode_max_v | -0.06214 | -0.1584 | 0.1733 | -0.04116 |
| vce_tap_off_max_v | 1.111 | 0.9874 | 1.169 | 1.19 |
| vbc_tap_on_max_v | 0.08058 | 0.06558 | 0.02297 | 0.1129 |
| itap_node_min_v | 1.176 | 1.161 | 0.9711 | 1.234 |
| itap_node_max_v | 1.469 | 1.494 | 1.212 | 1.475 |
| ce_min_v | 0.2812 | 0.2561 | 0.2553 | 0.3055 |
| lvmos_node_max_v | 1.2 | 1.14 | 1.14 | 1.26 |
| ivcc_dac_max_ma | 0.2513 | 0.2148 | 0.2079 | 0.297 |
| ivddl_dac_max_ma | 0.7191 | 0.5816 | 0.5708 | 0.8985 |
| ivddl_dac_min_ma | 0.1446 | 0.1173 | 0.1153 | 0.18 |

h1 per code, `tap_v_cN` (differential V at the summer's output, per side of the decision), a few codes:

| code | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| 1 | 0.00776 | 0.00721 | 0.00531 | 0.00881 |
| 8 | 0.0481 | 0.0421 | 0.0358 | 0.0562 |
| 16 | 0.0886 | 0.0756 | 0.0684 | 0.105 |
| 32 | 0.163 | 0.135 | 0.130 | 0.195 |
| 63 | 0.289 | 0.228 | 0.243 | 0.355 |

Reading the table:
- Monotonic over all 64 codes at every corner; the worst glitch of a one-LSB major-carry step
  (31 <-> 32, 15 <-> 16, 7 <-> 8, 3 <-> 4, 1 <-> 2) is 1.3 to 2.0 LSB (under 4); full-scale steps
  2.1 to 2.4 LSB. At the summer the 31 -> 32 step moves the output by the figure sum_glitch_31_32_mv.
- **h1 range: +-0.29 V at tt, +-0.23 (ss_hot) to +-0.36 V (ff_cold)** at code 63: the LSB moves with
  the corner (18 to 31 uA), more than the ratiometric reference was meant to allow (vcc +-5 % and the
  Vgs of the reference diode, and the output mirror's bow, which is 2 to 3.8 LSB of INL). The LMS finds
  the code; the model takes the table per corner. The old HBT DAC's LSB held within 0.5 %.
- Settling: 0.24 to 0.42 ns to 0.5 LSB after 31 -> 32; about 9 ns after 63 -> 0 (the mirrors' gm is
  small at the lowest codes).
- Device voltages (summer 1 and DAC 1, every code at DC): every npn13G2 at or under 1.30 V Vce at
  ff_cold; the cascode sees 0.72 to 0.96 V. Worst Vbc: 0.44 V at ss_cold on the summer's follower tail
  (qse, `vbc_qsn`): its 560 ohm collector resistor drops too much there with fb low; 400 ohm would
  keep it near 0.29 V and its Vce at ff_cold near 1.23 V (not run). Every lv MOS node stays at or under
  vddl (1.26 V at ff_cold).
- Currents: vcc 0.21 to 0.30 mA (reference and vcas), vddl 0.12 to 0.18 mA at code 0 up to 0.58 to
  0.90 mA at code 63 (the filter mirror at 4 x I_dac), besides the tap current itself.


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

## Not run
- No mismatch samples; no noise run.
- Start-up is not measured in this bench. The loop bench (supplies ramped from 0) reads h1 at code 8
  15 ns after power-up 5 to 19 % above this bench's DC table (53 / 50 / 40 / 59 mV against
  48 / 42 / 36 / 56 mV at tt / ss_hot / ss_cold / ff_cold): the output is still coming down from its
  power-up overshoot at that low code. A lane that starts comparing bits earlier than some 20 ns sees
  a larger h1 at first.
- The LSB's spread over the corners (18 to 31 uA) is larger than the old HBT DAC's; a reference that
  tracks the bias block's vb would narrow it (not tried).
