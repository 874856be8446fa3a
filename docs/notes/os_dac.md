# os_dac

7-bit offset-binary current DAC (ports `d0..d6 iout_p iout_n vb vddl vcc vss`) into the unity-gain buffer's (ugbuf's) output loads. Range at the design value: I(iout_p) - I(iout_n) = (code - 64) x LSB, LSB = 6.25 uA, -400 uA at code 0 to +393.75 uA at code 127; mid code 64 gives zero differential current. Through ugbuf's 180 ohm loads that is about +-72 mV differential at the buffer's output at tt (about +-168 mV and 2.6 mV a step referred to the pads through the CTLE at code 37/37) (the bench's `os_code0_mv` / `os_codemax_mv`, and `os_v` per code); a higher code sinks more from iout_p and moves out_p - out_n negative.

## Circuit
- 128 units of 3.125 uA, each always on and steered to iout_p or iout_n, so the total (400 uA) is constant. d0..d3 are binary elements of 1, 2, 4 and 8 units; d4..d6 are thermometer-decoded into 7 identical elements of 16 units, so the major carry (63 -> 64) swaps 16 units against 15, not 64 against 63. One fixed unit on iout_n cancels the half LSB at code 64.
- An element is an lv NMOS current source (w 0.5u, l 1.5u, m = units) under an lv NMOS switch pair (w 2u) whose drains are the emitters of two npn13G2 cascodes (Nx=1); their collectors are the outputs. No MOS sees a level-A node; no HBT carries less than the 12 uA of bleed (the old LSB sinks of 1.5 uA were where the lane's time steps collapsed).
- Range (why 400 uA): the offset loop sets os at the midpoint of the even and odd slicers' codes, so os_dac cancels the CTLE's and the buffer's offset and the mean of the two summer paths'. Over signoff's 30 tt mismatch samples that target was 53.5 mV rms at the pads and 113 mV at most (sample 15; 29 samples from DC operating points at mid codes, see the failures record, attempt 2 of the offset row), where the first design (200 uA) reached +-84 mV and railed at code 0. 400 uA gives +-168 mV: 3.1 sigma of the target at tt, 2.5 sigma at ss (-19 %), with the trims' +-65 mV on top. The sizes keep the instance count, the current density of the sources (l halved) and of the switches (w doubled).
- Every element has the same switches and driver; each switch gate is the midpoint of 60 kohm from its inverter and 120 kohm to vddl (rhigh) with 15 fF of MIM: vddl/3 to vddl on a 0.65 ns edge, the pair's gates crossing near 2/3 vddl (trim_dac's notes give the steps that led here).
- A 16-unit mirror diode fed from vcc by rppd (the current tracks rppd like ugbuf's loads); vcas = 0.787 vcc from an rppd divider; 100 kohm rhigh bleeds on the emitter nodes. vb is not used.

## Bench
`benches/blocks/os_dac.sp`: vb from the real bias block; the real ugbuf as load, its inputs at vcc - 0.25 V through 125 ohm per leg, 40 fF on each output for the two summers' inputs and wire (estimate); the DAC's outputs into ugbuf's outputs through 0 V ammeters. Codes: each bit a bench source of 0 / vddl with 30 ps edges through 1 kohm (5 fF wire). DC over all 128 codes (transfer, LSB, DNL, INL, monotonicity, os_v = v(out_p) - v(out_n)), the transfer printed one row per code (`xfer code I_uA os_v_mV`) for the model's os_v; then a transient of every major carry both ways (63/64, 31/32, 15/16, 7/8, 3/4, 1/2), the LSB step 1 -> 0 and both full-scale steps (a step every 4 ns); then a power-up from 0 V. glitch = excursion of the buffer's differential output outside the band between its values before and after the step (0 for a monotonic step), in LSB of the output's DC step; glitch_i the same on the ammeters' current.

## Figures (schematic, ngspice)
Command: `signoff sim benches/blocks.toml blk_os_dac --corner C --out ...` for C = tt, ss_hot, ss_cold, ff_cold, one corner at a time on one core, uncommitted tree on top of 9bbc3dc (400 uA steered; ugbuf as it stands in that tree). The tables were copied from the runs' logs by a script outside the repository. (The figures of the 200 uA design, from the tree on top of c8d8db9, are in this file's history.)

| figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| lsb_ua | 6.345 | 5.148 | 5.126 | 7.831 |
| full_scale_ua | 805.9 | 653.8 | 651 | 994.5 |
| os_code0_mv | 72.14 | 64.57 | 63.3 | 80.71 |
| os_codemax_mv | -70.98 | -63.54 | -62.28 | -79.42 |
| dnl_max_lsb | 0.2836 | 0.2852 | 0.3291 | 0.2823 |
| inl_max_lsb | 0.22 | 0.2081 | 0.2666 | 0.2263 |
| step_min_lsb | 0.7164 | 0.7148 | 0.6709 | 0.7177 |
| monotonic | 1 | 1 | 1 | 1 |
| mid_diff_lsb | 0.1583 | 0.1591 | 0.1838 | 0.1576 |
| glitch_max_lsb | 3.098 | 3.272 | 3.448 | 3.01 |
| glitch_i_max_lsb | 3.055 | 3.232 | 3.388 | 2.967 |
| settle_max_ns | 2.145 | 1.955 | 3.22 | 1.745 |
| vce_max_v | 1.089 | 0.9735 | 1.095 | 1.179 |
| vce_min_v | 1.013 | 0.8748 | 1.031 | 1.121 |
| vbc_max_v | -0.2332 | -0.2118 | -0.1846 | -0.2579 |
| mos_vds_max_v | 0.9658 | 0.9892 | 0.9022 | 0.9556 |
| mos_vgs_max_v | 1.2 | 1.14 | 1.14 | 1.26 |
| mos_vdg_max_v | 1.26 | 1.268 | 1.087 | 1.284 |
| powerup_mos_vdg_max_v | 1.21 | 1.213 | 1.065 | 1.234 |
| iout_total_max_ua | 430.8 | 354.4 | 342.8 | 530.1 |
| ivcc_max_ua | 150.8 | 127.5 | 129.9 | 178.4 |
| ivddl_max_ua | 72.74 | 69.37 | 47.64 | 87.46 |
| vout_min_v | 2.2 | 2.077 | 2.054 | 2.323 |
| vout_max_v | 2.272 | 2.141 | 2.116 | 2.404 |
| vcas_v | 1.965 | 1.864 | 1.867 | 2.064 |
| vsum_mid_v | 1.152 | 1.141 | 0.9937 | 1.193 |
| vbn_v | 0.4779 | 0.5001 | 0.5218 | 0.4483 |
| buffer_gain | 1.087 | 1.009 | 1.145 | 1.15 |

| step | tt glitch LSB / settle ns | ss_hot glitch LSB / settle ns | ss_cold glitch LSB / settle ns | ff_cold glitch LSB / settle ns |
|---|---|---|---|---|
| 63 -> 64 | 1.84 / 1.13 | 1.92 / 1.29 | 1.86 / 1.59 | 1.86 / 0.9 |
| 64 -> 63 | 1.82 / 1.12 | 1.91 / 1.27 | 1.88 / 1.52 | 1.78 / 0.9 |
| 63 -> 31 | 0.0382 / 1.24 | 0.0482 / 1.37 | 0.0536 / 2.08 | 0.0503 / 0.99 |
| 31 -> 32 | 1.47 / 1.09 | 1.6 / 1.25 | 1.34 / 1.46 | 1.58 / 0.87 |
| 32 -> 31 | 2.75 / 1.23 | 2.91 / 1.38 | 3.01 / 1.66 | 2.68 / 1 |
| 31 -> 15 | 0.0285 / 1.17 | 0.0323 / 1.32 | 0.0325 / 1.72 | 0.0575 / 0.925 |
| 15 -> 16 | 1.21 / 1.06 | 1.39 / 1.23 | 1.56 / 1.41 | 1.31 / 0.85 |
| 16 -> 15 | 3.1 / 1.34 | 3.27 / 1.46 | 3.45 / 1.82 | 3.01 / 1.14 |
| 15 -> 7 | 0.0391 / 0.985 | 0.042 / 1.12 | 0.0095 / 1.4 | 0.0609 / 0.795 |
| 7 -> 8 | 0.439 / 0.63 | 0.426 / 0.715 | 1.39 / 1.27 | 0.353 / 0.505 |
| 8 -> 7 | 0.302 / 1.05 | 0.226 / 1.17 | 0.374 / 1.46 | 0.356 / 0.875 |
| 7 -> 3 | 0.0376 / 0.91 | 0.0464 / 1.03 | 0.00826 / 1.28 | 0.0593 / 0.73 |
| 3 -> 4 | 0.0477 / 0.705 | 0.0591 / 0.8 | 0.476 / 0.97 | 0.0828 / 0.57 |
| 4 -> 3 | 0.131 / 0.785 | 0.081 / 0.855 | 0.149 / 1.24 | 0.162 / 0.67 |
| 3 -> 1 | 0.107 / 0.855 | 0.0952 / 0.97 | 0.0646 / 1.21 | 0.132 / 0.685 |
| 1 -> 2 | 0.0443 / 0.765 | 0.0337 / 0.865 | 0.0631 / 1.06 | 0.0607 / 0.62 |
| 2 -> 1 | 0.00729 / 0.78 | 0.00526 / 0.87 | 0.00673 / 1.12 | 0.00932 / 0.63 |
| 1 -> 0 | 0.154 / 0.805 | 0.153 / 0.92 | 0.107 / 1.13 | 0.175 / 0.65 |
| 0 -> 127 | 0.0822 / 2.1 | 0.0833 / 1.86 | 0.0599 / 3.22 | 0.16 / 1.71 |
| 127 -> 0 | 0.165 / 2.15 | 0.182 / 1.96 | 0.26 / 3.17 | 0.152 / 1.75 |

Worst glitch of a one-LSB (major-carry or LSB) step: tt 3.10, ss_hot 3.27, ss_cold 3.45, ff_cold 3.01 LSB, each at the carry 16 -> 15 (the down carries are the larger: the binary elements turning on lag the thermometer element turning off by a few % of the edge); every step is monotonic within that excursion. This meets the 4 LSB asked for, with the least margin at ss_cold (the 200 uA design: 2.79 to 3.54 LSB). The full-scale steps overshoot by 0.06 to 0.26 LSB and settle within 0.5 LSB in 1.7 to 3.2 ns (ss_cold the slowest); a one-LSB step settles in 0.5 to 2.1 ns.

- Range and LSB: 5.13 uA (ss_cold) to 7.83 uA (ff_cold) a step; the offset at the buffer's output is +63.3 / -62.3 mV at ss_cold, +72.1 / -71.0 mV at tt and +80.7 / -79.4 mV at ff_cold (twice the 200 uA design's). The current follows (vcc - Vgs) / rref: -19 % at ss, +23 % at ff_cold around the design value.
- DNL at most 0.33 LSB, INL 0.27 LSB, the mid code within 0.18 LSB of zero; monotonic at every corner (the smallest step 0.67 LSB).
- Device voltages (worst over DC and transient): npn13G2 Vce 0.87 to 1.18 V (ff_cold the highest), Vbc at most -0.18 V (ss_cold: forward active); lv MOS Vds at most 0.99 V, Vgs at most vddl, drain-to-gate/bulk at most 1.28 V (under 1.32 V), 1.23 V during power-up.
- Load nodes: ugbuf's outputs at 2.05 V (ss_cold, lowest code side) to 2.40 V (ff_cold), 36 mV lower at the worst code than with 200 uA.
- Current: 400 uA at the design value (343 uA ss_cold to 530 uA ff_cold with the bleeds) from ugbuf's outputs, 128 to 178 uA from vcc (divider and reference), 48 to 87 uA from vddl (gate dividers).

## Offset over mismatch (the offset bench, with trim_dac's range)
Command: `signoff sim signoff/ilinkctlerx.toml offset --corner tt --samples 30 -j 2` (cores 2 and 3, 31 min wall), schematic, uncommitted tree on top of 9bbc3dc, with this DAC at 400 uA and trim_dac at 90 uA. mV at the pads, |threshold| of each slicer at mid codes (pretrim) and at the codes the loop found (trimmed, DC). dac_rails was 0 and no pass was rerun in every sample. The table was copied from the run's logs by a script outside the repository.

| sample | pretrim even / odd / err | os | trim e / o / x | trimmed even / odd / err | trimmed (worst) |
|---|---|---|---|---|---|
| 1 | 106.4 / 101.2 / 108.6 | 26 | 31 / 33 / 30 | 0.77 / 0.74 / 1.22 | 1.22 |
| 2 | 0.4 / 0.0 / 22.3 | 65 | 31 / 31 / 41 | 0.68 / 0.65 / 1.19 | 1.19 |
| 3 | 13.6 / 19.4 / 8.5 | 71 | 29 / 32 / 19 | 0.02 / 0.07 / 1.85 | 1.85 |
| 4 | 27.1 / 29.4 / 25.0 | 53 | 32 / 32 / 33 | 1.56 / 0.75 / 1.60 | 1.60 |
| 5 | 82.4 / 61.5 / 65.7 | 36 | 27 / 37 / 35 | 0.72 / 0.08 / 0.13 | 0.72 |
| 6 | 34.0 / 21.7 / 13.4 | 66 | 44 / 20 / 24 | 1.64 / 0.85 / 1.38 | 1.64 |
| 7 | 76.8 / 47.2 / 81.4 | 89 | 38 / 24 / 41 | 1.35 / 0.49 / 0.39 | 1.35 |
| 8 | 17.1 / 22.6 / 45.7 | 72 | 30 / 32 / 43 | 0.42 / 1.32 / 1.81 | 1.81 |
| 9 | 0.6 / 4.8 / 17.7 | 66 | 30 / 32 / 22 | 1.21 / 0.81 / 1.80 | 1.80 |
| 10 | 63.3 / 55.9 / 26.1 | 86 | 33 / 30 / 16 | 0.49 / 0.48 / 0.83 | 0.83 |
| 11 | 50.9 / 19.6 / 5.9 | 70 | 49 / 15 / 28 | 0.08 / 1.93 / 1.91 | 1.93 |
| 12 | 127.2 / 84.9 / 139.4 | 101 | 40 / 23 / 45 | 1.63 / 0.97 / 2.26 | 2.26 |
| 13 | 35.5 / 79.5 / 45.2 | 86 | 20 / 41 / 25 | 0.35 / 0.58 / 0.44 | 0.58 |
| 14 | 56.0 / 55.5 / 25.3 | 44 | 32 / 32 / 45 | 1.20 / 0.59 / 1.62 | 1.62 |
| 15 | 86.5 / 139.8 / 84.9 | 21 | 45 / 21 / 47 | 1.76 / 1.43 / 0.08 | 1.76 |
| 16 | 32.7 / 28.8 / 29.2 | 52 | 32 / 33 / 33 | 1.30 / 0.59 / 0.17 | 1.30 |
| 17 | 48.9 / 18.6 / 55.0 | 58 | 15 / 48 / 13 | 0.07 / 1.81 / 0.78 | 1.81 |
| 18 | 27.9 / 10.3 / 23.3 | 71 | 36 / 28 / 33 | 0.46 / 0.85 / 1.94 | 1.94 |
| 19 | 87.4 / 72.4 / 115.1 | 34 | 29 / 35 / 14 | 1.98 / 0.72 / 0.33 | 1.98 |
| 20 | 69.2 / 55.5 / 77.2 | 88 | 34 / 28 / 38 | 0.72 / 1.03 / 0.40 | 1.03 |
| 21 | 107.6 / 64.1 / 87.9 | 97 | 42 / 22 / 32 | 0.37 / 1.72 / 1.54 | 1.72 |
| 22 | 31.7 / 27.0 / 25.5 | 53 | 31 / 32 / 33 | 1.27 / 1.77 / 1.15 | 1.77 |
| 23 | 23.3 / 31.2 / 12.5 | 75 | 29 / 32 / 24 | 0.11 / 1.28 / 0.98 | 1.28 |
| 24 | 29.5 / 25.6 / 2.8 | 63 | 18 / 45 / 32 | 0.78 / 0.42 / 1.81 | 1.81 |
| 25 | 0.4 / 15.5 / 20.6 | 60 | 36 / 30 / 46 | 0.55 / 1.43 / 0.38 | 1.43 |
| 26 | 49.4 / 47.3 / 53.2 | 82 | 32 / 32 / 34 | 0.81 / 1.29 / 0.46 | 1.29 |
| 27 | 1.9 / 24.7 / 30.2 | 59 | 37 / 27 / 25 | 1.40 / 1.11 / 2.07 | 2.07 |
| 28 | 34.0 / 32.2 / 30.2 | 64 | 48 / 17 / 46 | 1.77 / 0.23 / 1.26 | 1.77 |
| 29 | 62.2 / 56.0 / 37.0 | 87 | 32 / 30 / 20 | 0.74 / 1.47 / 0.52 | 1.47 |
| 30 | 46.1 / 26.6 / 43.5 | 50 | 27 / 36 / 29 | 0.56 / 1.01 / 1.93 | 1.93 |

Worst trimmed 2.26 mV (sample 12, error slicer) against the 6 mV asked for; pretrim 17.7 to 139.8 mV (sample 15, odd). os codes 21 to 101 of 0 to 127, trim codes 13 to 49 of 0 to 63. With the first ranges (200 uA, 60 uA) the same draws left sample 15 at 7.27 mV (os at code 0) and sample 17's error slicer needed 90 % of its trim range (the failures record, offset over mismatch, attempts 1 and 2).

## Design failures
- The HBT-sink DAC (every bit switching a sink's base from vb) glitched 56 to 130 LSB at the major carry, and its 1.5 uA LSB sinks were where ngspice's time steps collapsed in the lane; its cascodes reached 1.50 V of Vce at ff_cold. Replaced by the steered lv NMOS design; trim_dac's notes give the intermediate failures (decoder skew, the source node collapsing at the crossing, a low rail that left the drivers' NMOS off).

## Not run
- No noise run; the summers on ugbuf's outputs are a capacitance, not the real dfe_sum pair (the offset bench, above, has the real ones).
- ugbuf's own bench stands the DAC in as two sinks of 150 uA at mid code moved by +-100 uA (its notes): with 400 uA the real DAC sinks 212 uA a side at mid code and +-200 uA about it, so that bench's stand-in is now below the real load (ugbuf's owner to update; not run here). ugbuf's devices' Vbc with the DAC at an end code and the full input swing was not rerun.
- The model's parameter file takes os_v per code from the characterisation: it must be characterised again with this range.
