# os_dac

7-bit offset-binary current DAC (ports `d0..d6 iout_p iout_n vb vddl vcc vss`) into the unity-gain buffer's (ugbuf's) output loads. Range at the design value: I(iout_p) - I(iout_n) = (code - 64) x LSB, LSB = 2 Iu = 11.0 uA, -704 uA at code 0 to +693 uA at code 127; mid code 64 gives zero differential current. Through ugbuf's 180 ohm loads that is +125.6 / -123.6 mV differential at the buffer's output at tt (the bench's `os_code0_mv` / `os_codemax_mv`, and `os_v` per code; the table below), about +-290 mV and 4.6 mV a step referred to the pads through the CTLE at code 37/37 (the DC gain of about 0.43 from the pads to the buffer's output that the block's header gives, an estimate); a higher code sinks more from iout_p and moves out_p - out_n negative.

## Circuit
- 128 units of Iu = 5.5 uA, each always on and steered to iout_p or iout_n, so the total (704 uA) is constant. d0..d3 are binary elements of 1, 2, 4 and 8 units; d4..d6 are thermometer-decoded into 7 identical elements of 16 units, so the major carry (63 -> 64) swaps 16 units against 15, not 64 against 63. One fixed unit on iout_n cancels the half LSB at code 64.
- An element is an lv NMOS current source (w 0.5u, l 0.85u, m = units: lvl_dac's current density) under an lv NMOS switch pair (w 3.52u: 88 uA, the 16-unit element, at 25 uA a um) whose drains are the emitters of two npn13G2 cascodes (Nx=1); their collectors are the outputs. No MOS sees a level-A node; no HBT carries less than the 12 uA of bleed.
- Range (why 704 uA, the block's header): the offset loop's first phase moves os on the even slicer's decisions alone (the midpoint with the odd slicer's code comes after it), so the range must hold the even path's whole offset: the CTLE's, the buffer's, the even summer's and the even slicer's. Over signoff's 30 ss_hot mismatch samples in the offset bench at 023bd89 (schematic, CTLE 36/36) the even slicer's pretrim offset was 83.5 mV sigma at the pads and 219 mV at most (sample 11, beyond the +-192 mV that iu = 4.0 uA reached there: its even phase railed both ways); at tt, in the clean-clone run at 13f942a, 66 mV rms and 172 mV at most (sample 11). iu = 5.5 uA reaches about +-264 mV at the pads at ss_hot (the range at the buffer's output below, +112.1 / -110.3 mV there, through the chain's gain: an estimate, the offset bench was not rerun), 3.2 sigma of that spread, with the trims' range on top.
- Every element has the same switches and driver; each switch gate is the midpoint of 60 kohm from its inverter and 120 kohm to vddl (rhigh) with 15 fF of MIM: vddl/3 to vddl on a 0.65 ns edge, the pair's gates crossing near 2/3 vddl (trim_dac's notes give the steps that led here).
- A 16-unit mirror diode fed from vcc by rppd (rref 22.8 kohm; the current tracks rppd like ugbuf's loads); vcas = 0.787 vcc from an rppd divider; 100 kohm rhigh bleeds on the emitter nodes. vb is not used.

## Bench
`benches/blocks/os_dac.sp`: vb from the real bias block; the real ugbuf as load, its inputs at vcc - 0.25 V through 125 ohm per leg, 40 fF on each output for the two summers' inputs and wire (estimate); the DAC's outputs into ugbuf's outputs through 0 V ammeters. Codes: each bit a bench source of 0 / vddl with 30 ps edges through 1 kohm (5 fF wire). DC over all 128 codes (transfer, LSB, DNL, INL, monotonicity, os_v = v(out_p) - v(out_n)), the transfer printed one row per code (`xfer code I_uA os_v_mV`) for the model's os_v; then a transient of every major carry both ways (63/64, 31/32, 15/16, 7/8, 3/4, 1/2), the LSB step 1 -> 0 and both full-scale steps (a step every 4 ns); then a power-up from 0 V. glitch = excursion of the buffer's differential output outside the band between its values before and after the step (0 for a monotonic step), in LSB of the output's DC step; glitch_i the same on the ammeters' current.

## Figures (schematic, ngspice)
Command: `taskset -c 5 signoff sim benches/blocks.toml blk_os_dac --corner C -j 1 --out <run folder>` for C = tt, ss_hot, ss_cold, ff_cold, one corner at a time on one core, the blocks of e5fda5b with the block bench as committed with this note (704 uA steered; ugbuf as it stands in that tree), schematic (48, 113, 57 and 60 s of wall, CPU within 2 % of it; every run exited clean). The tables were copied from the runs' logs by a script outside the repository.

| figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| buffer_gain | 1.085 | 1.007 | 1.144 | 1.148 |
| lsb_ua | 11.05 | 8.934 | 8.822 | 13.68 |
| lsb_load_mv | -1.962 | -1.751 | -1.702 | -2.202 |
| full_scale_ua | 1403 | 1135 | 1120 | 1737 |
| i_code0_ua | -707.2 | -571.9 | -564.8 | -875.6 |
| i_codemax_ua | 695.8 | 562.7 | 555.6 | 861.5 |
| os_code0_mv | 125.6 | 112.1 | 109 | 141 |
| os_codemax_mv | -123.6 | -110.3 | -107.2 | -138.7 |
| dnl_max_lsb | 0.3296 | 0.3365 | 0.3734 | 0.3241 |
| inl_max_lsb | 0.2683 | 0.2635 | 0.3121 | 0.269 |
| step_min_lsb | 0.6704 | 0.6635 | 0.6266 | 0.6759 |
| monotonic | 1 | 1 | 1 | 1 |
| mid_diff_lsb | 0.184 | 0.1878 | 0.2086 | 0.181 |
| glitch_max_lsb | 3.116 | 3.221 | 3.381 | 3.045 |
| glitch_i_max_lsb | 3.069 | 3.178 | 3.318 | 2.998 |
| settle_max_ns | 2.39 | 2.58 | 3.36 | 1.815 |
| vce_max_v | 1.091 | 0.9799 | 1.097 | 1.181 |
| vce_min_v | 0.9942 | 0.8626 | 1.012 | 1.097 |
| vbc_max_v | -0.1804 | -0.1686 | -0.1396 | -0.1965 |
| mos_vds_max_v | 0.973 | 0.987 | 0.914 | 0.9699 |
| mos_vgs_max_v | 1.2 | 1.14 | 1.14 | 1.26 |
| mos_vdg_max_v | 1.279 | 1.28 | 1.105 | 1.308 |
| powerup_mos_vdg_max_v | 1.156 | 1.149 | 1.02 | 1.196 |
| iout_total_max_ua | 731.8 | 596.7 | 579.4 | 904.4 |
| iout_total_min_ua | 731.4 | 596.3 | 579.2 | 904.1 |
| ivcc_max_ua | 188.4 | 159.2 | 161.3 | 223.6 |
| ivddl_max_ua | 72.74 | 69.37 | 47.64 | 87.46 |
| vout_min_v | 2.147 | 2.03 | 2.008 | 2.263 |
| vout_max_v | 2.271 | 2.141 | 2.116 | 2.403 |
| vcas_v | 1.963 | 1.86 | 1.866 | 2.063 |
| vsum_mid_v | 1.132 | 1.113 | 0.9772 | 1.178 |
| vbn_v | 0.4999 | 0.523 | 0.5481 | 0.47 |

| step | tt glitch LSB / settle ns | ss_hot glitch LSB / settle ns | ss_cold glitch LSB / settle ns | ff_cold glitch LSB / settle ns |
|---|---|---|---|---|
| 63 -> 64 | 1.81 / 1.21 | 1.84 / 1.4 | 1.82 / 1.72 | 1.84 / 0.97 |
| 64 -> 63 | 1.8 / 1.2 | 1.85 / 1.38 | 1.85 / 1.63 | 1.78 / 0.97 |
| 63 -> 31 | 0.0259 / 1.58 | 0.0323 / 1.68 | 0.0346 / 2.48 | 0.0508 / 1.29 |
| 31 -> 32 | 1.23 / 1.16 | 1.32 / 1.33 | 2.01 / 1.5 | 1.41 / 0.935 |
| 32 -> 31 | 2.74 / 1.3 | 2.84 / 1.49 | 2.96 / 1.77 | 2.69 / 1.06 |
| 31 -> 15 | 0.0239 / 1.32 | 0.0247 / 1.49 | 0.0255 / 1.99 | 0.0602 / 1.06 |
| 15 -> 16 | 0.951 / 1.12 | 1.08 / 1.3 | 2.3 / 1.31 | 1.12 / 0.915 |
| 16 -> 15 | 3.12 / 1.4 | 3.22 / 1.57 | 3.38 / 1.89 | 3.04 / 1.14 |
| 15 -> 7 | 0.0308 / 1.07 | 0.0205 / 1.21 | 0.012 / 1.5 | 0.0565 / 0.875 |
| 7 -> 8 | 0.653 / 0.845 | 0.64 / 0.97 | 1.77 / 1.4 | 0.518 / 0.65 |
| 8 -> 7 | 0.384 / 1.12 | 0.32 / 1.25 | 0.468 / 1.54 | 0.452 / 0.93 |
| 7 -> 3 | 0.0529 / 0.98 | 0.0333 / 1.11 | 0.0142 / 1.36 | 0.0697 / 0.8 |
| 3 -> 4 | 0.0758 / 0.735 | 0.105 / 0.825 | 0.674 / 1.31 | 0.0604 / 0.6 |
| 4 -> 3 | 0.18 / 0.915 | 0.139 / 0.945 | 0.184 / 1.33 | 0.217 / 0.775 |
| 3 -> 1 | 0.108 / 0.92 | 0.1 / 1.03 | 0.0699 / 1.27 | 0.128 / 0.745 |
| 1 -> 2 | 0.0279 / 0.81 | 0.0184 / 0.91 | 0.101 / 1.1 | 0.0384 / 0.665 |
| 2 -> 1 | 0.0295 / 0.845 | 0.0306 / 0.935 | 0.0272 / 1.2 | 0.0266 / 0.69 |
| 1 -> 0 | 0.144 / 0.86 | 0.146 / 0.97 | 0.103 / 1.2 | 0.161 / 0.7 |
| 0 -> 127 | 0.0369 / 2.39 | 0.000302 / 2.58 | 0.000932 / 3.36 | 0.339 / 1.8 |
| 127 -> 0 | 0.138 / 2.37 | 0.179 / 2.57 | 0.257 / 3.27 | 0.313 / 1.81 |

Worst glitch of a one-LSB (major-carry or LSB) step: tt 3.12, ss_hot 3.22, ss_cold 3.38, ff_cold 3.04 LSB, each at the carry 16 -> 15 (the down carries are the larger: the binary elements turning on lag the thermometer element turning off by a few % of the edge); every step is monotonic within that excursion. This meets the 4 LSB asked for, with the least margin at ss_cold. The full-scale steps overshoot by at most 0.34 LSB and settle within 0.5 LSB in 1.8 to 3.4 ns (ss_cold the slowest); a one-LSB step settles in 0.6 to 1.9 ns.

- Range and LSB: 8.82 uA (ss_cold) to 13.7 uA (ff_cold) a step; the offset at the buffer's output is +109.0 / -107.2 mV at ss_cold, +112.1 / -110.3 mV at ss_hot, +125.6 / -123.6 mV at tt and +141.0 / -138.7 mV at ff_cold. The current follows (vcc - Vgs) / rref: -20 % at ss, +24 % at ff_cold around the design value.
- DNL at most 0.37 LSB, INL 0.31 LSB, the mid code within 0.21 LSB of zero (ss_cold the largest of each); monotonic at every corner (the smallest step 0.63 LSB).
- Device voltages (worst over DC and transient): npn13G2 Vce 0.86 to 1.18 V (ff_cold the highest), Vbc at most -0.14 V (ss_cold: forward active); lv MOS Vds at most 0.99 V, Vgs at most vddl, drain-to-gate/bulk at most 1.308 V (ff_cold; under 1.32 V by 12 mV), 1.20 V during power-up.
- Load nodes: ugbuf's outputs at 2.01 V (ss_cold, lowest code side) to 2.40 V (ff_cold).
- Current: 704 uA at the design value (579 uA ss_cold to 904 uA ff_cold with the bleeds) from ugbuf's outputs, 159 to 224 uA from vcc (divider and reference), 48 to 87 uA from vddl (gate dividers).

## Offset over mismatch (the offset bench, with trim_dac's range)
The offset bench (benches/offset.sp) judges each slicer at the threshold of its real decision, the pad input at which its master latch's nodes cross while the master tracks, and the offset loop decides on the same masters' states; os_dac takes the CTLE's, the buffer's and the mean of the summer paths' offsets, the trims the rest (trim_dac's notes). Its figures with this range and the 7-bit trims are not in this file: the offset bench was not rerun with them (Not run). The ss_hot spread above, from the run at 023bd89 with iu = 4.0 uA and the 6-bit trims, is what the range was set for.

## Design failures
- The HBT-sink DAC (every bit switching a sink's base from vb) glitched 56 to 130 LSB at the major carry, and its 1.5 uA LSB sinks were where ngspice's time steps collapsed in the lane; its cascodes reached 1.50 V of Vce at ff_cold. Replaced by the steered lv NMOS design; trim_dac's notes give the intermediate failures (decoder skew, the source node collapsing at the crossing, a low rail that left the drivers' NMOS off).

## Not run
- No noise run; the summers on ugbuf's outputs are a capacitance, not the real dfe_sum pair (the offset bench has the real ones).
- ugbuf's own bench stands the DAC in as two sinks of 150 uA at mid code moved by +-100 uA (benches/blocks/ugbuf.sp): the real DAC sinks about 366 uA a side at mid code at tt and from 12 to 719 uA a side at its end codes (the table: `iout_total_*`, `i_code*`), so that bench's stand-in is below the real load; it was not changed or rerun here. ugbuf's devices' Vbc with the DAC at an end code and the full input swing was not rerun.
- The offset bench with this range and the 7-bit trims: not rerun; the ranges at the pads above are estimates.
- The model's parameter file takes os_v per code from the characterisation: it must be characterised again with this range.
