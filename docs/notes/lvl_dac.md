# lvl_dac

6-bit offset-binary current DAC (ports `d0..d5 it_p it_n vb vddl vcc vss`) into the error slicer's master nodes (its it_p / it_n pins), beside that slicer's trim_dac. Range at the design value: I(it_p) - I(it_n) = (code - 32) x LSB, LSB = 9.375 uA, -300 uA at code 0 to +290.6 uA at code 63; mid code 32 gives zero differential current. A higher code sinks more from it_p and raises the error slicer's threshold, the data level it compares against: about +-92 to +-95 mV at ss_cold, +-109 to +-113 mV at tt and +-118 to +-122 mV at ff_cold at the summer output (the slicer's input) (the bench's `lvl_code0_mv` / `lvl_codemax_mv`, and `lvl_v` per code).

The level asked for is about +-150 mV at the summer output. The DAC alone reaches about +-110 mV at tt; with the error slicer's trim_dac at its full scale in the same direction (+60 uA) about +-140 mV. More current is not available here: the slicer's input tail must exceed the largest one-sided trim-plus-level current (its header budgets 0.36 mA = this DAC's 300 uA plus the trim's 60 uA). Reaching +-150 mV needs about 390 uA at tt (0.38 mV/uA), i.e. a larger input tail in the slicer or more degeneration; the range is kept at 300 uA until the slicer changes.

## Circuit
As trim_dac (see its notes), with units of 4.6875 uA: 64 units steered to it_p or it_n (total 300 uA constant); d0..d2 binary elements of 1, 2 and 4 units, d3..d5 thermometer-decoded into 7 identical elements of 8 units; one fixed unit on it_n for the mid-code zero. Unit sources w 0.5u, l 1u (the same current density as trim_dac's); switches w 1u; an 8-unit mirror diode fed from vcc by rppd; the same gate divider (vddl/3 to vddl, 0.65 ns edge), cascodes (npn13G2 Nx=1, base at 0.787 vcc) and emitter-node bleeds.

## Bench
`benches/blocks/lvl_dac.sp`: as trim_dac's bench, with the real error-slicer load and its real trim_dac at code 32 on the same nodes (both DACs' currents through the master's loads, as in dfe). lvl_v = -(v(it_p) - v(it_n)) / tracking gain, printed one row per code (`xfer code I_uA v_mV lvl_v_mV`), for the model's lvl_v. Steps: every major carry both ways (31/32, 15/16, 7/8, 3/4, 1/2), the LSB step 1 -> 0 and both full-scale steps, a step every 4 ns; codes through 1 kohm from 0 / vddl with 30 ps edges.

## Figures (schematic, ngspice)
Command: `signoff sim benches/blocks.toml blk_lvl_dac --corner tt,ss_hot,ss_cold,ff_cold -j 1`, uncommitted tree on top of c8d8db9 (the slicer as it stood in that tree at the run). The table was copied from the run's logs by a script outside the repository.

| figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| lsb_ua | 9.216 | - | 7.358 | 11.42 |
| full_scale_ua | 580.6 | - | 463.6 | 719.3 |
| lvl_code0_mv | -112.9 | - | -94.74 | -121.5 |
| lvl_codemax_mv | 109.2 | - | 91.6 | 117.5 |
| dnl_max_lsb | 0.1727 | - | 0.1992 | 0.1701 |
| inl_max_lsb | 0.1374 | - | 0.1638 | 0.1388 |
| step_min_lsb | 0.8273 | - | 0.8008 | 0.8299 |
| monotonic | 1 | - | 1 | 1 |
| mid_diff_lsb | 0.1051 | - | 0.1213 | 0.1036 |
| glitch_max_lsb | 0.9553 | - | 1.092 | 0.8827 |
| glitch_i_max_lsb | 0.9522 | - | 1.088 | 0.8794 |
| settle_max_ns | 1.915 | - | 2.89 | 1.575 |
| vce_max_v | 1.208 | - | 1.236 | 1.294 |
| vce_min_v | 1.152 | - | 1.188 | 1.256 |
| vbc_max_v | -0.3712 | - | -0.342 | -0.3912 |
| mos_vds_max_v | 0.9974 | - | 0.9277 | 0.9923 |
| mos_vgs_max_v | 1.2 | - | 1.14 | 1.26 |
| mos_vdg_max_v | 1.246 | - | 1.074 | 1.268 |
| powerup_mos_vdg_max_v | 1.221 | - | 1.065 | 1.244 |
| iout_total_max_ua | 319.7 | - | 250.2 | 394.3 |
| ivcc_max_ua | 137.4 | - | 118.6 | 162.5 |
| ivddl_max_ua | 66.12 | - | 43.31 | 79.51 |
| vout_min_v | 2.338 | - | 2.211 | 2.457 |
| vout_max_v | 2.397 | - | 2.262 | 2.523 |
| vcas_v | 1.966 | - | 1.868 | 2.064 |
| vsum_mid_v | 1.162 | - | 1.003 | 1.201 |
| vbn_v | 0.4916 | - | 0.5387 | 0.4618 |
| track_gain | 0.5237 |  | 0.5405 | 0.5557 |

| step | tt glitch LSB / settle ns | ss_hot glitch LSB / settle ns | ss_cold glitch LSB / settle ns | ff_cold glitch LSB / settle ns |
|---|---|---|---|---|
| 31 -> 32 | 0.4418 / 1.025 | - | 0.4698 / 1.5 | 0.4333 / 0.815 |
| 32 -> 31 | 0.4441 / 1.02 | - | 0.5065 / 1.455 | 0.4011 / 0.81 |
| 31 -> 15 | 0.02037 / 1.175 | - | 0.02505 / 1.805 | 0.01501 / 0.93 |
| 15 -> 16 | 0.3844 / 1.01 | - | 0.3417 / 1.4 | 0.4118 / 0.8 |
| 16 -> 15 | 0.8124 / 1.06 | - | 0.9215 / 1.52 | 0.7542 / 0.845 |
| 15 -> 7 | 0.01274 / 1.085 | - | 0.01473 / 1.625 | 0.01097 / 0.86 |
| 7 -> 8 | 0.3002 / 1 | - | 0.3133 / 1.375 | 0.3156 / 0.79 |
| 8 -> 7 | 0.9553 / 1.08 | - | 1.092 / 1.55 | 0.8827 / 0.86 |
| 7 -> 3 | 0.00571 / 0.905 | - | 0.004795 / 1.295 | 0.008926 / 0.725 |
| 3 -> 4 | 0.02652 / 0.605 | - | 0.1397 / 0.845 | 0.04834 / 0.49 |
| 4 -> 3 | 0.02681 / 0.87 | - | 0.02799 / 1.25 | 0.04533 / 0.7 |
| 3 -> 1 | 0.006529 / 0.82 | - | 0.002495 / 1.17 | 0.01391 / 0.655 |
| 1 -> 2 | 0.01512 / 0.7 | - | 0.007406 / 0.97 | 0.02573 / 0.56 |
| 2 -> 1 | 0.002146 / 0.755 | - | 0.003377 / 1.09 | 0.002796 / 0.61 |
| 1 -> 0 | 0.03669 / 0.745 | - | 0.02054 / 1.07 | 0.04647 / 0.6 |
| 0 -> 63 | 0.02343 / 1.915 | - | 0.02132 / 2.89 | 0.0314 / 1.575 |
| 63 -> 0 | 0.04685 / 1.905 | - | 0.1032 / 2.84 | 0.03532 / 1.56 |

Worst glitch of a one-LSB (major-carry or LSB) step: tt 0.96, ss_cold 1.09, ff_cold 0.88 LSB (step 8 -> 7 at each); every step is monotonic within that excursion. The full-scale steps overshoot by at most 0.10 LSB and settle within 0.5 LSB in 1.6 to 2.9 ns; a one-LSB step settles in 0.5 to 1.6 ns (the SS-LMS loop moves the code at most once a word clock, 3.2 ns).

- ss_hot: not met. The DC analyses find no operating point ("Transient op failed, timestep too small"), as in trim_dac's bench, so ss_hot has no figure; in the run above that ngspice process was stopped once its DC analyses had failed. The cause was not found in the time (trim_dac's notes list what was tried).
- Range and LSB: 7.36 uA (ss_cold) to 11.42 uA (ff_cold) a step; the level at the summer output is -94.7 / +91.6 mV at ss_cold, -112.9 / +109.2 mV at tt and -121.5 / +117.5 mV at ff_cold. At ff_cold the DAC's one-sided current reaches 366 uA, above the slicer's 0.36 mA budget for level plus trim (with the trim at full scale, 440 uA): the slicer's hold and input-tail margins at ff_cold must be checked against that, or rref raised.
- DNL at most 0.20 LSB, INL 0.16 LSB, the mid code within 0.12 LSB of zero (the binary elements' sources sit at a slightly higher drain voltage than the thermometer elements').
- Device voltages (worst over DC and transient): npn13G2 Vce 1.15 to 1.29 V (ff_cold the highest, under 1.4 V), Vbc at most -0.34 V (ss_cold: forward active); lv MOS Vds at most 1.00 V, Vgs at most vddl, drain-to-gate/bulk at most 1.27 V (under 1.32 V), 1.24 V during power-up.
- Current: 300 uA at the design value (250 uA ss_cold to 394 uA ff_cold, with the bleeds) from the slicer's nodes, 119 to 162 uA from vcc (divider and reference), 43 to 80 uA from vddl (gate dividers).

## Design failures
See trim_dac's notes: the same steps (HBT-sink DAC with 86 to 130 LSB carry glitches and 4.7 uA HBT sinks; decoder skew; source node collapsing at the crossing; a low rail that left the drivers' NMOS off) led to the same circuit.

## Not run
- No mismatch samples; no noise run; ss_hot has no figures (the DC analyses find no operating point, as in trim_dac's bench). The slicer's clock is held in tracking: the cascodes' Vce with the clock running was not simulated.
