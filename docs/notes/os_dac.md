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
What is measured (the offset bench's header): each slicer's threshold is that of its real decision, the pad input at which its master latch's nodes cross while the master tracks (the even and error slicers with ck_p held low, the odd slicer with ck_p held high, each clock level an operating point from its own settling pass), found by secant steps of DC operating points; the offset loop decides on the same masters' states, each slicer with its clock at its tracking level. Until this change the bench decided on the slicers' preamplifier outputs (the trim nodes), which leaves out the masters' input pairs and loads (the failures record, offset over mismatch, attempt 2, and the entry after it); the columns "at the preamplifier" are the same operating points read there (linear from +-2 mV at the pads), for comparison.
Command: `signoff sim signoff/ilinkctlerx.toml offset --corner tt --samples 30 -j 2` (cores 2 and 3), schematic, uncommitted tree on top of 9bbc3dc, with this DAC at 400 uA and trim_dac at 90 uA. 15 of the 30 samples had given figures when this table was written (samples 1,2,3,4,5,6,7,9,10,11,12,13,15,16,18); the rest of that run was still going and is not in this file. mV at the pads; pretrim at mid codes, trimmed at the codes the loop found (DC). The table was copied from the run's logs by a script outside the repository.

| sample | pretrim at the master even / odd / err | pretrim at the preamplifier even / odd / err | os | trim e / o / x | trimmed even / odd / err | the preamplifier's at those codes even / odd / err | trimmed (worst) | retries |
|---|---|---|---|---|---|---|---|---|
| 1 | 99.7 / 128.9 / 115.8 | 106.4 / 101.2 / 108.6 | 21 | 40 / 27 / 32 | 1.50 / 1.78 / 1.43 | 4.9 / 26.3 / 9.0 | 1.78 (odd) | 0 |
| 2 | 20.7 / 23.8 / 28.3 | 0.4 / 0.0 / 22.3 | 64 | 22 / 43 / 45 | 0.98 / 0.58 / 1.53 | 20.2 / 23.2 / 4.5 | 1.53 (err) | 1 |
| 3 | 21.7 / 18.0 / 14.0 | 13.6 / 19.5 / 8.5 | 65 | 41 / 22 / 37 | 0.40 / 1.00 / 0.88 | 7.7 / 36.4 / 21.6 | 1.00 (odd) | 1 |
| 4 | 4.7 / 44.8 / 38.9 | 27.1 / 29.4 / 25.0 | 54 | 42 / 23 / 26 | 0.66 / 0.60 / 0.37 | 21.7 / 14.8 / 13.5 | 0.66 (even) | 0 |
| 5 | 74.2 / 67.6 / 59.6 | 82.4 / 61.5 / 65.7 | 36 | 31 / 33 / 38 | 0.37 / 1.99 / 0.36 | 8.4 / 8.2 / 5.7 | 1.99 (odd) | 0 |
| 6 | 35.0 / 26.4 / 18.2 | 34.0 / 21.7 / 13.4 | 65 | 46 / 19 / 23 | 1.35 / 0.37 / 1.40 | 0.3 / 4.3 / 3.3 | 1.40 (err) | 0 |
| 7 | 98.5 / 30.1 / 95.9 | 76.8 / 47.2 / 81.4 | 90 | 49 / 14 / 48 | 0.15 / 0.59 / 0.51 | 22.2 / 16.5 / 15.4 | 0.59 (odd) | 0 |
| 8 | no figure: the loop pass failed twice (time step), exit 1 |
| 9 | 7.0 / 23.0 / 22.5 | 0.6 / 4.8 / 17.7 | 70 | 28 / 34 / 14 | 1.88 / 1.46 / 0.78 | 8.3 / 16.7 / 4.0 | 1.88 (even) | 0 |
| 10 | 65.8 / 60.4 / 39.1 | 63.3 / 55.9 / 26.1 | 88 | 32 / 30 / 19 | 0.37 / 1.51 / 0.21 | 3.0 / 6.2 / 12.8 | 1.51 (odd) | 0 |
| 11 | 29.4 / 4.0 / 1.5 | 50.9 / 19.6 / 5.9 | 69 | 40 / 24 / 25 | 0.27 / 1.53 / 0.42 | 21.2 / 17.1 / 6.9 | 1.53 (odd) | 0 |
| 12 | 118.0 / 99.3 / 116.9 | 127.2 / 84.9 / 139.4 | 103 | 34 / 27 / 34 | 2.03 / 1.22 / 0.98 | 10.4 / 16.1 / 22.6 | 2.03 (even) | 0 |
| 13 | 13.2 / 118.4 / 35.8 | 35.5 / 79.5 / 45.2 | 90 | 4 / 54 / 15 | 1.31 / 1.34 / 0.05 | 20.9 / 37.9 / 9.4 | 1.34 (odd) | 1 |
| 14 | no figure: the loop pass failed twice (time step), exit 1 |
| 15 | 81.3 / 117.2 / 77.1 | 86.5 / 139.8 / 84.9 | 26 | 41 / 25 / 44 | 1.29 / 1.57 / 0.14 | 3.8 / 23.7 / 7.7 | 1.57 (odd) | 0 |
| 16 | 43.2 / 30.7 / 44.0 | 32.7 / 28.8 / 29.2 | 50 | 29 / 34 / 29 | 0.76 / 1.92 / 1.70 | 9.8 / 3.8 / 13.2 | 1.92 (odd) | 0 |
| 17 | no figure: the loop pass failed twice (time step), exit 1 |
| 18 | 30.5 / 2.7 / 12.9 | 27.9 / 10.3 / 23.3 | 69 | 40 / 25 / 32 | 0.70 / 1.95 / 0.67 | 1.9 / 11.1 / 9.7 | 1.95 (odd) | 0 |
| 19 | no figure: not ended when the table was written |
| 20 | no figure: not ended when the table was written |

Over these samples: worst trimmed 2.03 mV (sample 12) against the 6 mV asked for; pretrim at the masters 21.7 to 128.9 mV; os codes 21 to 103 of 0 to 127, trim codes 4 to 54 of 0 to 63, dac_rails 0 in all. Samples 8, 14 and 17 gave no figure: their loop pass lost its time step at lvl_dac's reference HBT after a change of clock level and lost it again on the retry (the bench exited 1, as it must; sample 17 ran through by hand, below, on the sparse solver with the 100 ps step, before KLU was made the first solver). Loop passes rerun (retries 1: the time step collapsed at lvl_dac's reference HBT just after a change of clock level, then the pass ran through with the 20 ps step and the sparse solver; the failures record): samples 2,3,13.
The three worst samples of the preamplifier-based run, by hand (`bash benches/offset.sh` from the project root on signoff's tt sample headers and the same run's netlist, cores 2 and 3; sample 15's loop and trimmed passes run by hand with the same decks), at the masters: sample 15 pretrim 81.3 / 117.2 / 77.1 mV (even / odd / err), os 26, trims 41 / 25 / 44, trimmed 1.29 / 1.57 / 0.14 mV; sample 17 pretrim 16.0 / 29.7 / 46.4 mV, os 67, trims 20 / 42 / 5, trimmed 1.15 / 0.92 / 0.36 mV; sample 12 pretrim 118.0 / 99.3 / 116.9 mV, os 103, trims 34 / 27 / 34, trimmed 2.03 / 1.22 / 0.98 mV. Sample 17's error trim sits at code 5 and sample 13's even trim at code 4 (27 and 28 of the 32 codes below mid, about 55 mV at the pads), sample 13's odd trim at 54: with the masters' offsets in, the trims' +-65 mV is nearly used up in the worst draws; no trim railed.
With the preamplifier's decision (the same 30 draws, the run of attempt 2) the figures were: trimmed 0.58 to 2.26 mV, pretrim 17.7 to 139.8 mV, os codes 21 to 101, trim codes 13 to 49.

## Design failures
- The HBT-sink DAC (every bit switching a sink's base from vb) glitched 56 to 130 LSB at the major carry, and its 1.5 uA LSB sinks were where ngspice's time steps collapsed in the lane; its cascodes reached 1.50 V of Vce at ff_cold. Replaced by the steered lv NMOS design; trim_dac's notes give the intermediate failures (decoder skew, the source node collapsing at the crossing, a low rail that left the drivers' NMOS off).

## Not run
- No noise run; the summers on ugbuf's outputs are a capacitance, not the real dfe_sum pair (the offset bench, above, has the real ones).
- ugbuf's own bench stands the DAC in as two sinks of 150 uA at mid code moved by +-100 uA (its notes): with 400 uA the real DAC sinks 212 uA a side at mid code and +-200 uA about it, so that bench's stand-in is now below the real load (ugbuf's owner to update; not run here). ugbuf's devices' Vbc with the DAC at an end code and the full input swing was not rerun.
- The model's parameter file takes os_v per code from the characterisation: it must be characterised again with this range.

## The range 1.28 times: iu 4.0 uA (512 uA steered)

Why: the offset loop's first phase moves os on the even slicer's decisions alone (the midpoint with the odd
slicer's code comes after it), so the range must hold the even path's whole offset, not the mean of the two paths
(the paragraph "Range (why 400 uA)" above assumed the mean). In the clean-clone `.ci/run` at 13f942a (tt, 30
mismatch samples, the summer's gain 2 dB lower since 29cdda7) sample 11's even path sat 172.0 mV off at the pads,
beyond the +-168 mV of 400 uA: its even phase railed, flipped its direction as the logic does after a first rail,
and railed at code 0 (348.5 mV after trim). With iu = 4.0 uA the range is about +-215 mV at the pads at tt.

Runs (schematic, at cb0fdf8):
- `signoff sim benches/blocks.toml blk_os_dac --corner tt,ss_hot,ss_cold,ff_cold -j 1` (core 7): LSB 8.09 / 6.55 /
  6.51 / 10.0 uA (tt / ss_hot / ss_cold / ff_cold), os at code 0 and 127 +92.0 / -90.5 mV at the buffer's output at
  tt (+82.2 / -80.9 at ss_hot, +80.3 / -79.0 at ss_cold, +103.1 / -101.4 at ff_cold), DNL at most 0.35 LSB, the
  major carry's glitch at most 3.4 LSB, every npn13G2 Vce 0.87 to 1.18 V and Vbc at most -0.17 V, the lv MOS' Vds at
  most 0.99 V.
- `signoff sim signoff/ilinkctlerx.toml offset --samples 30 -j 7`: 30 of 30 samples trimmed to 1.44 to 5.74 mV
  (sample 28 the worst; sample 11 among the met), pretrim 27.6 to 172.2 mV.
The current from ugbuf's loads rises by 112 uA (about 0.3 mW, 0.03 pJ/bit); ugbuf's outputs sit about 10 mV lower.
