# os_dac

7-bit offset-binary current DAC (ports `d0..d6 iout_p iout_n vb vddl vcc vss`) into the unity-gain buffer's (ugbuf's) output loads. Range at the design value: I(iout_p) - I(iout_n) = (code - 64) x LSB, LSB = 3.125 uA, -200 uA at code 0 to +196.9 uA at code 127; mid code 64 gives zero differential current. Through ugbuf's 180 ohm loads that is about +-36 mV differential at the buffer's output at tt (the bench's `os_code0_mv` / `os_codemax_mv`, and `os_v` per code); a higher code sinks more from iout_p and moves out_p - out_n negative.

## Circuit
- 128 units of 1.5625 uA, each always on and steered to iout_p or iout_n, so the total (200 uA) is constant. d0..d3 are binary elements of 1, 2, 4 and 8 units; d4..d6 are thermometer-decoded into 7 identical elements of 16 units, so the major carry (63 -> 64) swaps 16 units against 15, not 64 against 63. One fixed unit on iout_n cancels the half LSB at code 64.
- An element is an lv NMOS current source (w 0.5u, l 3u, m = units) under an lv NMOS switch pair (w 1u) whose drains are the emitters of two npn13G2 cascodes (Nx=1); their collectors are the outputs. No MOS sees a level-A node; no HBT carries less than the 12 uA of bleed (the old LSB sinks of 1.5 uA were where the lane's time steps collapsed).
- Every element has the same switches and driver; each switch gate is the midpoint of 60 kohm from its inverter and 120 kohm to vddl (rhigh) with 15 fF of MIM: vddl/3 to vddl on a 0.65 ns edge, the pair's gates crossing near 2/3 vddl (trim_dac's notes give the steps that led here).
- A 16-unit mirror diode fed from vcc by rppd (the current tracks rppd like ugbuf's loads); vcas = 0.787 vcc from an rppd divider; 100 kohm rhigh bleeds on the emitter nodes. vb is not used.

## Bench
`benches/blocks/os_dac.sp`: vb from the real bias block; the real ugbuf as load, its inputs at vcc - 0.25 V through 125 ohm per leg, 40 fF on each output for the two summers' inputs and wire (estimate); the DAC's outputs into ugbuf's outputs through 0 V ammeters. Codes: each bit a bench source of 0 / vddl with 30 ps edges through 1 kohm (5 fF wire). DC over all 128 codes (transfer, LSB, DNL, INL, monotonicity, os_v = v(out_p) - v(out_n)), the transfer printed one row per code (`xfer code I_uA os_v_mV`) for the model's os_v; then a transient of every major carry both ways (63/64, 31/32, 15/16, 7/8, 3/4, 1/2), the LSB step 1 -> 0 and both full-scale steps (a step every 4 ns); then a power-up from 0 V. glitch = excursion of the buffer's differential output outside the band between its values before and after the step (0 for a monotonic step), in LSB of the output's DC step; glitch_i the same on the ammeters' current.

## Figures (schematic, ngspice)
Command: `signoff sim benches/blocks.toml blk_os_dac --corner tt,ss_hot,ss_cold,ff_cold -j 1`, uncommitted tree on top of c8d8db9 (ugbuf as it stood in that tree at the run). The table was copied from the run's logs by a script outside the repository.

| figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| lsb_ua | 3.193 | 2.6 | 2.61 | 3.924 |
| full_scale_ua | 405.5 | 330.2 | 331.4 | 498.3 |
| os_code0_mv | 36.3 | 32.61 | 32.22 | 40.44 |
| os_codemax_mv | -35.72 | -32.09 | -31.7 | -39.79 |
| dnl_max_lsb | 0.2357 | 0.2356 | 0.2794 | 0.236 |
| inl_max_lsb | 0.1696 | 0.1553 | 0.2147 | 0.1793 |
| step_min_lsb | 0.7643 | 0.7644 | 0.7206 | 0.764 |
| monotonic | 1 | 1 | 1 | 1 |
| mid_diff_lsb | 0.1314 | 0.1312 | 0.156 | 0.1317 |
| glitch_max_lsb | 2.912 | 5.008 | 3.544 | 2.792 |
| glitch_i_max_lsb | 2.873 | 4.884 | 3.485 | 2.752 |
| settle_max_ns | 2.1 | 2.7 | 2.355 | 1.655 |
| vce_max_v | 1.086 | 0.9681 | 1.093 | 1.178 |
| vce_min_v | 1.025 | 0.8847 | 1.042 | 1.135 |
| vbc_max_v | -0.268 | -0.2381 | -0.2146 | -0.2984 |
| mos_vds_max_v | 0.975 | 0.9936 | 0.9091 | 0.9687 |
| mos_vgs_max_v | 1.2 | 1.14 | 1.14 | 1.26 |
| mos_vdg_max_v | 1.247 | 1.258 | 1.075 | 1.27 |
| powerup_mos_vdg_max_v | 1.237 | 1.244 | 1.066 | 1.259 |
| iout_total_max_ua | 229 | 191.4 | 181.7 | 279.9 |
| ivcc_max_ua | 125.6 | 106.4 | 108.8 | 148.2 |
| ivddl_max_ua | 72.74 | 69.37 | 47.64 | 87.46 |
| vout_min_v | 2.236 | 2.109 | 2.085 | 2.364 |
| vout_max_v | 2.272 | 2.142 | 2.117 | 2.404 |
| vcas_v | 1.966 | 1.867 | 1.868 | 2.064 |
| vsum_mid_v | 1.173 | 1.168 | 1.01 | 1.209 |
| vbn_v | 0.4594 | 0.4793 | 0.4988 | 0.4317 |
| buffer_gain | 1.088 | 1.009 | 1.146 | 1.152 |

| step | tt glitch LSB / settle ns | ss_hot glitch LSB / settle ns | ss_cold glitch LSB / settle ns | ff_cold glitch LSB / settle ns |
|---|---|---|---|---|
| 63 -> 64 | 1.851 / 1.075 | 2.187 / 1.215 | 2.103 / 1.685 | 1.849 / 0.865 |
| 64 -> 63 | 1.81 / 1.06 | 2.176 / 1.475 | 2.121 / 1.7 | 1.74 / 0.86 |
| 63 -> 31 | 0.5488 / 1.38 | 2.156 / 1.945 | 1.29 / 1.87 | 0.5165 / 1.075 |
| 31 -> 32 | 1.704 / 1.045 | 2.111 / 1.52 | 1.198 / 1.755 | 1.79 / 0.84 |
| 32 -> 31 | 2.633 / 1.145 | 3.004 / 1.245 | 3.158 / 1.5 | 2.526 / 0.95 |
| 31 -> 15 | 0.2371 / 1.05 | 0.973 / 1.635 | 0.534 / 1.745 | 0.2208 / 0.835 |
| 15 -> 16 | 1.537 / 1.025 | 2.043 / 1.575 | 1.176 / 1.81 | 1.595 / 0.82 |
| 16 -> 15 | 2.912 / 1.25 | 3.253 / 1.28 | 3.544 / 1.54 | 2.792 / 1.08 |
| 15 -> 7 | 0.1571 / 0.925 | 0.3041 / 1.045 | 0.04369 / 1.31 | 0.1591 / 0.735 |
| 7 -> 8 | 0.1525 / 0.635 | 0.1881 / 0.725 | 0.9541 / 1.19 | 0.1684 / 0.51 |
| 8 -> 7 | 0.06706 / 0.995 | 0.01591 / 1.07 | 0.2264 / 1.355 | 0.08613 / 0.815 |
| 7 -> 3 | 0.116 / 0.86 | 0.1581 / 0.98 | 0.04139 / 1.225 | 0.1177 / 0.685 |
| 3 -> 4 | 0.06863 / 0.695 | 0.0711 / 0.79 | 0.2913 / 0.96 | 0.1016 / 0.56 |
| 4 -> 3 | 0.006254 / 0.705 | 0.008096 / 0.785 | 0.04602 / 1.035 | 0.004415 / 0.565 |
| 3 -> 1 | 0.09397 / 0.81 | 0.1149 / 0.925 | 0.04821 / 1.15 | 0.1215 / 0.645 |
| 1 -> 2 | 0.0725 / 0.735 | 0.07217 / 0.835 | 0.05658 / 1.03 | 0.09012 / 0.59 |
| 2 -> 1 | 0.003434 / 0.73 | 0.0367 / 0.82 | 0.004504 / 1.06 | 0.004652 / 0.585 |
| 1 -> 0 | 0.1557 / 0.775 | 0.1518 / 0.895 | 0.1035 / 1.085 | 0.1809 / 0.62 |
| 0 -> 127 | 1.067 / 2.1 | 4.415 / 2.7 | 0.728 / 2.18 | 0.8241 / 1.655 |
| 127 -> 0 | 0.8817 / 1.845 | 5.008 / 2.61 | 1.086 / 2.355 | 0.5741 / 1.235 |

Worst glitch of a one-LSB (major-carry or LSB) step: tt 2.91, ss_hot 3.25, ss_cold 3.54, ff_cold 2.79 LSB, each at the carry 16 -> 15 (the down carries are the larger: the binary elements turning on lag the thermometer element turning off by a few % of the edge); every step is monotonic within that excursion. This meets the 4 LSB asked for with little margin at ss_cold. The full-scale steps overshoot by 0.6 to 1.1 LSB at tt, ss_cold and ff_cold and by 4.4 / 5.0 LSB at ss_hot (of a 127-LSB step), and settle within 0.5 LSB in 1.2 to 2.7 ns; a one-LSB step settles in 0.5 to 1.9 ns.

- Range and LSB: 2.60 uA (ss_hot, ss_cold) to 3.92 uA (ff_cold) a step; the offset at the buffer's output is +32.2 / -31.7 mV at ss_cold, +36.3 / -35.7 mV at tt and +40.4 / -39.8 mV at ff_cold. The current follows (vcc - Vgs) / rref: -19 % at ss, +23 % at ff_cold around the design value (the old HBT design moved +-4 %).
- DNL at most 0.28 LSB, INL 0.21 LSB, the mid code within 0.16 LSB of zero; monotonic at every corner (the smallest step 0.72 LSB).
- Device voltages (worst over DC and transient): npn13G2 Vce 0.88 to 1.18 V (ff_cold the highest), Vbc at most -0.21 V (ss_cold: forward active); lv MOS Vds at most 0.99 V, Vgs at most vddl, drain-to-gate/bulk at most 1.27 V (under 1.32 V), 1.26 V during power-up.
- Current: 200 uA at the design value (182 uA ss_cold to 280 uA ff_cold, with the 24 uA of bleeds) from ugbuf's outputs, 106 to 148 uA from vcc (divider and reference), 48 to 87 uA from vddl (gate dividers).

## Design failures
- The HBT-sink DAC (every bit switching a sink's base from vb) glitched 56 to 130 LSB at the major carry, and its 1.5 uA LSB sinks were where ngspice's time steps collapsed in the lane; its cascodes reached 1.50 V of Vce at ff_cold. Replaced by the steered lv NMOS design; trim_dac's notes give the intermediate failures (decoder skew, the source node collapsing at the crossing, a low rail that left the drivers' NMOS off).

## Not run
- No mismatch samples; no noise run; the summers on ugbuf's outputs are a capacitance, not the real dfe_sum pair.
