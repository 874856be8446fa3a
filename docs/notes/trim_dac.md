# trim_dac

6-bit offset-binary current DAC (ports `d0..d5 it_p it_n vb vddl vcc vss`) into a slicer's master nodes (the slicer's it_p / it_n pins). Range at the design value: I(it_p) - I(it_n) = (code - 32) x LSB, LSB = 1.875 uA, -60 uA at code 0 to +58.1 uA at code 63; mid code 32 gives zero differential current. A higher code sinks more from it_p and raises the slicer's threshold: about +-23 mV at the slicer's input at tt (the bench's `trim_code0_mv` / `trim_codemax_mv`, and `trim_v` per code). The range stays at +-60 uA because the slicer's input tail must exceed the largest one-sided trim-plus-level current (the slicer's header: 0.36 mA = lvl_dac's 300 uA plus this DAC's 60 uA).

## Circuit
- 64 units of 0.9375 uA, each always on and steered to it_p or it_n, so the total (60 uA) is constant. d0..d2 are binary elements of 1, 2 and 4 units; d3..d5 are thermometer-decoded into 7 identical elements of 8 units, so a major carry (31 -> 32) swaps 8 units against 7, not 32 against 31. One fixed unit on it_n cancels the half LSB that the steering leaves at code 32.
- An element is an lv NMOS current source (w 0.5u, l 5u, m = units) under an lv NMOS switch pair (w 0.5u) whose drains are the emitters of two npn13G2 cascodes (Nx=1); the cascodes' collectors are the outputs. No MOS sees a level-A node.
- Every element has the same switches and the same driver (decoder gate -> two inverters). Each switch gate is the midpoint of 60 kohm from its inverter and 120 kohm to vddl (rhigh) with 15 fF of MIM: it swings from vddl/3 to vddl on a 0.65 ns edge. The decoder paths differ by 40 to 70 ps, a tenth of that edge, and the pair's gates cross near 2/3 vddl, so the source node stays up while the current changes side.
- Unit sources mirror a 32-unit diode fed from vcc by an rppd resistor (current tracks rppd like the slicer's resistors); 1 pF on the mirror gate. vb is not used.
- Cascode base vcas = 0.787 vcc (rppd divider, 100 uA, 0.25 pF): emitter nodes at 1.03 to 1.25 V; 100 kohm rhigh bleeds hold each emitter node when its side carries nothing (and at power-up).

## Bench
`benches/blocks/trim_dac.sp`: vb from the real bias block; the real slicer as load with its clock held in tracking (ck_p = vcc - 0.3 V, ck_n = vcc through 25 ohm), data inputs at vcc - 0.25 V through 300 ohm; the DAC's outputs into the slicer's it_p / it_n through 0 V ammeters. Codes: each bit a bench source of 0 / vddl with 30 ps edges through 1 kohm (5 fF wire). DC over all 64 codes (transfer, LSB, DNL, INL, monotonicity, trim_v = -(v(it_p) - v(it_n)) / tracking gain), then a transient of every major carry both ways, the LSB step and both full-scale steps (a step every 4 ns), then a power-up from 0 V. glitch = excursion of the master nodes' differential voltage outside the band between its values before and after the step (0 for a monotonic step), in LSB of that node's DC step; glitch_i the same on the ammeters' current. Device voltages over the DC sweep and the transient. The transfer is printed one row per code (`xfer code I_uA v_mV trim_v_mV`), for the model's trim_v.

## Figures (schematic, ngspice)
Command: `signoff sim benches/blocks.toml blk_trim_dac --corner tt,ss_hot,ss_cold,ff_cold -j 1`, uncommitted tree on top of c8d8db9 (the slicer as it stood in that tree at the run, its master nodes being the it pins). The table was copied from the run's logs by a script outside the repository.

| figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| lsb_ua | 1.927 | - | 1.589 | 2.364 |
| full_scale_ua | 121.4 | - | 100.1 | 148.9 |
| trim_code0_mv | -23.57 | - | -20.43 | -25.1 |
| trim_codemax_mv | 22.83 | - | 19.78 | 24.31 |
| dnl_max_lsb | 0.07492 | - | 0.08936 | 0.07461 |
| inl_max_lsb | 0.04896 | - | 0.06243 | 0.05255 |
| step_min_lsb | 0.9251 | - | 0.9106 | 0.9254 |
| monotonic | 1 | - | 1 | 1 |
| mid_diff_lsb | 0.04519 | - | 0.05408 | 0.04514 |
| glitch_max_lsb | 3.066 | - | 6.136 | 3.007 |
| glitch_i_max_lsb | 3.049 | - | 6.118 | 2.987 |
| settle_max_ns | 2.455 | - | 2.64 | 2.04 |
| vce_max_v | 1.209 | - | 1.238 | 1.301 |
| vce_min_v | 1.165 | - | 1.199 | 1.27 |
| vbc_max_v | -0.4244 | - | -0.3862 | -0.4531 |
| mos_vds_max_v | 0.9668 | - | 0.9073 | 0.95 |
| mos_vgs_max_v | 1.2 | - | 1.14 | 1.26 |
| mos_vdg_max_v | 1.241 | - | 1.07 | 1.263 |
| powerup_mos_vdg_max_v | 1.235 | - | 1.066 | 1.258 |
| iout_total_max_ua | 86.36 | - | 65.5 | 104.4 |
| ivcc_max_ua | 130.7 | - | 113.2 | 154.4 |
| ivddl_max_ua | 66.12 | - | 43.31 | 79.51 |
| vout_min_v | 2.393 | - | 2.258 | 2.519 |
| vout_max_v | 2.405 | - | 2.269 | 2.533 |
| vcas_v | 1.967 | - | 1.869 | 2.064 |
| vsum_mid_v | 1.201 | - | 1.034 | 1.231 |
| vbn_v | 0.449 | - | 0.4853 | 0.4231 |
| track_gain | 0.5241 | 0.4869 | 0.5408 | 0.5563 |

| step | tt glitch LSB / settle ns | ss_hot glitch LSB / settle ns | ss_cold glitch LSB / settle ns | ff_cold glitch LSB / settle ns |
|---|---|---|---|---|
| 31 -> 32 | 0.5494 / 0.96 | - | 0.6762 / 1.645 | 0.5085 / 0.765 |
| 32 -> 31 | 0.3632 / 0.945 | - | 0.8678 / 1.66 | 0.314 / 0.755 |
| 31 -> 15 | 0.9028 / 1.605 | - | 2.107 / 1.915 | 0.8963 / 1.305 |
| 15 -> 16 | 0.6574 / 0.955 | - | 0.8003 / 1.66 | 0.6344 / 0.76 |
| 16 -> 15 | 0.6594 / 0.98 | - | 1.02 / 1.64 | 0.5974 / 0.79 |
| 15 -> 7 | 0.4262 / 0.935 | - | 0.9899 / 1.77 | 0.4156 / 0.74 |
| 7 -> 8 | 0.5738 / 0.95 | - | 0.9118 / 1.685 | 0.6076 / 0.755 |
| 8 -> 7 | 0.7263 / 1 | - | 1.1 / 1.61 | 0.6581 / 0.805 |
| 7 -> 3 | 0.2372 / 0.83 | - | 0.2249 / 1.19 | 0.2461 / 0.66 |
| 3 -> 4 | 0.09223 / 0.685 | - | 0.1761 / 0.94 | 0.1196 / 0.55 |
| 4 -> 3 | 0.006106 / 0.665 | - | 0.01023 / 0.945 | 0.005508 / 0.53 |
| 3 -> 1 | 0.1493 / 0.78 | - | 0.09809 / 1.12 | 0.1543 / 0.62 |
| 1 -> 2 | 0.1018 / 0.715 | - | 0.0802 / 1.01 | 0.1198 / 0.57 |
| 2 -> 1 | 0.02293 / 0.7 | - | 0.004193 / 1.015 | 0.02944 / 0.56 |
| 1 -> 0 | 0.1179 / 0.745 | - | 0.07126 / 1.05 | 0.1474 / 0.6 |
| 0 -> 63 | 2.961 / 2.45 | - | 5.031 / 2.64 | 2.977 / 2.035 |
| 63 -> 0 | 3.066 / 2.455 | - | 6.136 / 2.63 | 3.007 / 2.04 |

Worst glitch of a one-LSB (major-carry or LSB) step: tt 0.73, ss_cold 1.10, ff_cold 0.66 LSB (step 8 -> 7 at each); every step of the transient is monotonic within that excursion. The full-scale steps overshoot by 3.0 (tt, ff_cold) to 6.1 LSB (ss_cold), 5 to 10 % of the 63-LSB step, and settle within 0.5 LSB in 2.0 to 2.6 ns.

- ss_hot: not met. The run's DC analyses found no operating point ("Transient op failed, timestep too small", named on the bias block's reference device), so ss_hot has no figure; in the run above that ngspice process was stopped once its DC analyses had failed (an earlier run of the same netlist let it run out: the same failure in every analysis). A plain `op` of the same deck converged at codes 0 and 32; the DC sweep from the same state did not, with the real bias block or with the conventions' stand-in for vb, with `rshunt = 1e12`, and with rppd instead of rhigh in the gate dividers (copies of the deck outside the repository). The os_dac bench, with ugbuf as load and no slicer, converges at ss_hot. The cause was not found in the time.
- The LSB follows the current reference: 1.59 uA at ss_cold to 2.36 uA at ff_cold (vcc and the resistor corner), and the slicer's shift per uA moves the other way, so the threshold range holds at +-20 to +-25 mV.
- Current: 60 uA at the design value (66 uA ss_cold to 104 uA ff_cold with the 24 uA of bleeds) from the slicer's nodes, 113 to 154 uA from vcc (divider and reference), 43 to 80 uA from vddl (gate dividers).
- Device voltages (worst over DC and transient): npn13G2 Vce 1.17 to 1.30 V (ff_cold the highest, under 1.4 V), Vbc at most -0.39 V (ss_cold: forward active); lv MOS Vds at most 0.97 V, Vgs at most vddl, drain-to-gate/bulk at most 1.26 V (under 1.32 V), 1.26 V during power-up.

## Design failures
- The HBT-sink DAC (every bit switching a sink's base) glitched 64 to 128 LSB at the major carry and its 0.94 uA sinks were where ngspice's time steps collapsed. Replaced by the steered lv NMOS design above.
- First lv version with gates driven 0 to vddl through 10 kohm / 10 fF: the decoder's input inverters drove up to seven gate inputs and the thermometer elements turned 110 ps after the binary ones, 4 to 6 LSB at the carries; larger input inverters for d3..d5 and a slower edge cut it to about 2 LSB.
- With gates swinging to vss the element's source node fell to 0.1 V at every crossing; the charge that recharged it came through the newly-on switch: 25 LSB of overshoot on the full-scale step (tt). The gate divider to vddl/3 fixed it.
- A low rail (an lv NMOS diode at 0.67 V) for the drivers' NMOS sources left those NMOS off (their bulk is vss): the gates never switched, which showed only as 3 ns settling. Replaced by the resistive gate divider.

## Not run
- No mismatch samples; no noise run; ss_hot has no figures (above). The slicer's clock is held in tracking: the cascodes' Vce with the clock running (master nodes moving nearer vcc) was not simulated; with a node at vcc the ff_cold Vce would reach about 1.4 V, the limit.
