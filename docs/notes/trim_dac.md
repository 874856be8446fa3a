# trim_dac

7-bit offset-binary current DAC (ports `d0..d6 it_p it_n vb vddl vcc vss`) into a slicer's preamplifier output nodes (the slicer's it_p / it_n pins). Range at the design value of the default instance (ifs = 180 uA): I(it_p) - I(it_n) = (code - 64) x LSB, LSB = 2.8125 uA, -180 uA at code 0 to +177.2 uA at code 127; the mid code 64 gives zero differential current. A higher code sinks more from it_p and raises the slicer's threshold: -71.0 / +69.9 mV at a data slicer's input at tt, 1.11 mV a step (the bench's `trim_code0_mv` / `trim_codemax_mv`, and `trim_v` per code; the table below), about +-130 mV and 2.0 mV a step referred to the pads (the 0.54 V/V from the pads to the slicer's input at CTLE code 37/37 that the block's header gives, an estimate). The step is that of the 6-bit design it replaces; the seventh bit doubles the range (Range, below).

## Range and instances: 180 uA on the data slicers, 320 uA on the error slicer
The full-scale current is an instance parameter, `ifs` (default 180 uA: the even and odd slicers' trims xtre and xtro in parents/dfe.sp). The error slicer's trim, xtrx, sets `ifs=320u`. Every size that follows from the unit current iu = ifs / 128 scales with it (the unit source's length and the switch width keep the current density, the reference resistor keeps 32 iu), so it is the same design at another current: 1.40625 uA a unit at 180 uA (unit sources l = 3.33 um, switches w = 1.5 um, rref 44.7 kohm), 2.5 uA a unit at 320 uA (l = 1.875 um, w = 2.67 um, rref 25.1 kohm).

Why seven bits (the block's header gives the same figures). The trim takes what os_dac leaves on its slicer: on the data slicers half the difference of the even and odd paths' offsets, on the error slicer its own offset less the mean of the two data slicers' plus half the summers' difference. The spread is widest at ss_hot, where the gain from the pads to the slicers' preamplifier outputs is about 0.7 times tt's. Over signoff's 30 ss_hot mismatch samples in the offset bench at 023bd89 (schematic, CTLE 36/36, with the 6-bit trims of the same step) a data slicer's share was 41.2 mV sigma at the pads and 81 mV at most, the error slicer's 83.5 mV sigma and 178 mV at most, against the 6-bit ranges of about +-85 and +-140 mV there: three error trims railed (samples 1, 2 and 16) and data trims reached codes 2 and 62. Seven bits at the same step double the range: about +-170 mV (data, 4.1 sigma of that spread) and +-280 mV (error, 3.4 sigma) at the pads at ss_hot (the ranges at the slicers' inputs below, -67.5 / +66.4 and -113.5 / +109.5 mV there, through the offset bench's gains: estimates, the offset bench was not rerun), and a loop that ends within a code of the best leaves one step, about 2.7 and 4.4 mV at the pads there.

Why 320 uA on the error slicer. Its preamplifier (1.6 mA, rdg 300 ohm, rlp 120 ohm, sized for the level DAC: blocks/slicer.sp) moves its threshold by about rdg + 2 Vt / ipre = 332 ohm a uA at tt (350 ohm on a data slicer), and its gain from the pads to its preamplifier's output is about 0.62 times a data slicer's, so its own offset reaches the pads larger; 320 uA over 128 codes is the step of the 6-bit design's 160 uA at twice its range. The bench's instance x reads -121.6 / +117.8 mV at the error slicer's input at tt, 1.89 mV a step (the table below).

On the error slicer the trim adds to lvl_dac's 0.70 mA on the same loads. With both at their end codes the same way the real DACs sink 1041 uA from one node and 38 uA from the other at tt (964 / 38 at ss_hot, 928 / 27 at ss_cold, 1140 / 44 uA at ff_cold: the slicer bench's table of its sinks, from DC operating points of the real bias block, DACs and error slicer in a stand-alone deck outside the repository, `taskset -c 5 ngspice -b` on the corner headers and netlists of the blk_trim_dac runs below, each corner, the blocks of e5fda5b with the block bench as committed with this note, schematic); the preamplifier's weak side then keeps about (1.6 - 0.70 - 0.32) / 2 = 0.29 mA of its 1.6 mA, and one load carries at most about 2.9 mA, 0.35 V below vcc (estimates from the currents, the block's header): see Not run.

## Circuit
- 128 units, each always on and steered to it_p or it_n, so the total is constant (128 Iu = ifs). d0..d3 are binary elements of 1, 2, 4 and 8 units; d4..d6 are thermometer-decoded into 7 identical elements of 16 units (os_dac's segmentation), so a major carry (63 -> 64, 31 -> 32, 15 -> 16) swaps 16 units against 15, not 64 against 63. One fixed unit on it_n cancels the half LSB that the steering leaves at code 64.
- An element is an lv NMOS current source (w 0.5u, l 3.33u at 180 uA, m = units) under an lv NMOS switch pair (w 1.5u at 180 uA: 22.5 uA, the 16-unit element, at the first sizing's density) whose drains are the emitters of two npn13G2 cascodes (Nx=1); the cascodes' collectors are the outputs. No MOS sees a level-A node.
- Every element has the same switches and the same driver (decoder gate -> two inverters); the input inverters of d4..d6 are larger (they drive four to seven gate inputs). Each switch gate is the midpoint of 60 kohm from its inverter and 120 kohm to vddl (rhigh) with 15 fF of MIM: it swings from vddl/3 to vddl on a 0.65 ns edge, and the pair's gates cross near 2/3 vddl, so the source node stays up while the current changes side.
- Unit sources mirror a 32-unit diode fed from vcc by an rppd resistor (the current tracks rppd like the slicer's resistors); 1 pF on the mirror gate. vb is not used.
- Cascode base vcas = 0.787 vcc (rppd divider, 100 uA, 0.25 pF): the emitter nodes sit at 1.00 to 1.21 V at mid code over the four corners (`vsum_mid_v`); 100 kohm rhigh bleeds hold each emitter node when its side carries nothing (and at power-up).

## Bench
`benches/blocks/trim_dac.sp`: two DACs on the same code sources, each with its own load: instance d (the default 180 uA) into a data slicer, and instance x (`ifs=320u`, as xtrx) into the error slicer (the slicer with parents/dfe.sp's error instance parameters, wlp=8 among them) with the real lvl_dac on the same nodes at its mid code (its 0.70 mA of common mode through the loads, as in the dfe). Every figure is printed once for each instance, its name ending in `_d` or `_x`. vb from one real bias block for both (as one bias feeds the dfe); each slicer's clock held in tracking (ck_p = vcc - 0.3 V, ck_n = vcc through 25 ohm), data inputs at vcc - 0.25 V through 300 ohm; each DAC's outputs into its slicer's it_p / it_n through 0 V ammeters. Codes: each of the 7 bits a bench source of 0 / vddl with 30 ps edges through 1 kohm (5 fF wire) into each DAC. The tracking gain between vin = -10 and +10 mV at code 64 (two sweeps from vin = 0 in 2.5 mV steps), DC over all 128 codes (transfer, LSB, DNL, INL, monotonicity, trim_v = -(v(it_p) - v(it_n)) / tracking gain), then a transient of every major carry both ways (63/64, 31/32, 15/16, 7/8, 3/4, 1/2), the LSB step 1 -> 0 and both full-scale steps 0 -> 127 -> 0 (a step every 4 ns, 5 ps step limit), then a power-up from 0 V. Each analysis starts from a fresh circuit (`reset`): at ss_hot and ff_cold a DC analysis that had failed (the time step collapsed in the bias block's xq1: the tracking-gain sweep from -10 mV at ss_hot, its 10 mV step from 0 at ff_cold) left every later analysis without an operating point, while the same analyses from a fresh circuit converged; with a 10 ps step limit the step transient lost its time step at 63 ps at tt in the same xq1. glitch = excursion of the preamplifier's output nodes' differential voltage outside the band between its values before and after the step (0 for a monotonic step), in LSB of that node's DC step; glitch_i the same on the ammeters' current. Device voltages over the DC sweep and the transient. The transfer is printed one row per code (`xfer_d` / `xfer_x code I_uA v_mV trim_v_mV`).

## Figures (schematic, ngspice)
Command: `taskset -c 5 signoff sim benches/blocks.toml blk_trim_dac --corner C -j 1 --out <run folder>` for C = tt, ss_hot, ss_cold, ff_cold, one corner at a time on one core, the blocks of e5fda5b with the block bench as committed with this note, schematic (265, 410, 223 and 260 s of wall, CPU within 1 % of it; every run exited clean). The tables were copied from the runs' logs by a script outside the repository. track_gain is d(v(it_p) - v(it_n)) / d(vin) at code 64.

| figure | tt d | tt x | ss_hot d | ss_hot x | ss_cold d | ss_cold x | ff_cold d | ff_cold x |
|---|---|---|---|---|---|---|---|---|
| track_gain | 0.524 | 0.3296 | 0.4867 | 0.3182 | 0.5407 | 0.3339 | 0.556 | 0.3386 |
| lsb_ua | 2.901 | 5.143 | 2.365 | 4.181 | 2.38 | 4.181 | 3.561 | 6.334 |
| lsb_load_mv | -0.5811 | -0.6213 | -0.5133 | -0.5586 | -0.517 | -0.5492 | -0.6574 | -0.6917 |
| full_scale_ua | 368.4 | 653.2 | 300.3 | 530.9 | 302.2 | 531 | 452.2 | 804.4 |
| i_code0_ua | -185.7 | -329.2 | -151.4 | -267.6 | -152.3 | -267.6 | -227.9 | -405.5 |
| i_codemax_ua | 182.7 | 324 | 149 | 263.3 | 149.9 | 263.4 | 224.3 | 399 |
| trim_code0_mv | -70.98 | -121.6 | -67.5 | -113.5 | -61.2 | -106.4 | -75.68 | -131.6 |
| trim_codemax_mv | 69.86 | 117.8 | 66.43 | 109.5 | 60.23 | 102.5 | 74.47 | 127.9 |
| dnl_max_lsb | 0.1842 | 0.2147 | 0.1809 | 0.2118 | 0.2171 | 0.2495 | 0.185 | 0.2147 |
| inl_max_lsb | 0.1239 | 0.1568 | 0.1069 | 0.1404 | 0.1592 | 0.1943 | 0.1339 | 0.1649 |
| step_min_lsb | 0.8158 | 0.7853 | 0.8191 | 0.7882 | 0.7829 | 0.7505 | 0.815 | 0.7853 |
| monotonic | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| mid_diff_lsb | 0.1027 | 0.1199 | 0.1008 | 0.1183 | 0.1212 | 0.1394 | 0.1032 | 0.1199 |
| glitch_max_lsb | 2.379 | 2.636 | 4.26 | 2.594 | 3.097 | 3.224 | 2.262 | 2.593 |
| glitch_i_max_lsb | 2.372 | 2.628 | 4.235 | 2.586 | 3.086 | 3.213 | 2.255 | 2.585 |
| settle_max_ns | 2.33 | 1.695 | 2.82 | 1.54 | 1.74 | 3.055 | 1.925 | 1.435 |
| vce_max_v | 1.216 | 1.185 | 1.101 | 1.069 | 1.242 | 1.207 | 1.303 | 1.275 |
| vce_min_v | 1.152 | 1.088 | 1.015 | 0.9468 | 1.188 | 1.124 | 1.258 | 1.198 |
| vbc_max_v | -0.3997 | -0.3512 | -0.3746 | -0.321 | -0.3661 | -0.3154 | -0.4247 | -0.3824 |
| mos_vds_max_v | 0.9437 | 0.9458 | 0.9657 | 0.9685 | 0.8867 | 0.8883 | 0.9329 | 0.9365 |
| mos_vgs_max_v | 1.2 | 1.2 | 1.14 | 1.14 | 1.14 | 1.14 | 1.26 | 1.26 |
| mos_vdg_max_v | 1.254 | 1.27 | 1.265 | 1.278 | 1.081 | 1.096 | 1.277 | 1.295 |
| powerup_mos_vdg_max_v | 1.23 | 1.191 | 1.242 | 1.193 | 1.066 | 1.045 | 1.254 | 1.217 |
| iout_total_max_ua | 210.4 | 353.8 | 176.3 | 292.5 | 167 | 282.3 | 256.7 | 434.2 |
| iout_total_min_ua | 210 | 353.4 | 175.9 | 292 | 166.7 | 282 | 256.4 | 433.8 |
| ivcc_max_ua | 145.9 | 181.1 | 123.2 | 152.5 | 126 | 155.5 | 172.7 | 215 |
| ivddl_max_ua | 72.74 | 72.74 | 69.37 | 69.37 | 47.64 | 47.64 | 87.46 | 87.46 |
| vout_min_v | 2.368 | 2.318 | 2.246 | 2.188 | 2.236 | 2.184 | 2.491 | 2.447 |
| vout_max_v | 2.405 | 2.358 | 2.278 | 2.224 | 2.269 | 2.219 | 2.533 | 2.491 |
| vcas_v | 1.966 | 1.966 | 1.868 | 1.865 | 1.868 | 1.868 | 2.064 | 2.064 |
| vsum_mid_v | 1.175 | 1.159 | 1.172 | 1.15 | 1.013 | 0.9993 | 1.211 | 1.198 |
| vbn_v | 0.4571 | 0.4712 | 0.4766 | 0.4929 | 0.4958 | 0.5136 | 0.4297 | 0.442 |

| step (instance x) | tt glitch LSB / settle ns | ss_hot glitch LSB / settle ns | ss_cold glitch LSB / settle ns | ff_cold glitch LSB / settle ns |
|---|---|---|---|---|
| 63 -> 64 | 1.41 / 1.14 | 1.29 / 1.29 | 1.72 / 1.59 | 1.51 / 0.9 |
| 64 -> 63 | 1.41 / 1.12 | 1.29 / 1.25 | 1.74 / 1.51 | 1.44 / 0.9 |
| 63 -> 31 | 0.0662 / 1.17 | 0.19 / 1.3 | 0.0777 / 1.82 | 0.0609 / 0.93 |
| 31 -> 32 | 1.07 / 1.07 | 1.02 / 1.23 | 1.46 / 1.41 | 1.33 / 0.86 |
| 32 -> 31 | 2.32 / 1.28 | 2.29 / 1.41 | 2.84 / 1.7 | 2.3 / 1.06 |
| 31 -> 15 | 0.0388 / 1.13 | 0.0682 / 1.27 | 0.043 / 1.67 | 0.0455 / 0.9 |
| 15 -> 16 | 0.864 / 1.05 | 0.907 / 1.21 | 1.62 / 1.24 | 1.11 / 0.845 |
| 16 -> 15 | 2.64 / 1.42 | 2.59 / 1.54 | 3.22 / 1.89 | 2.59 / 1.19 |
| 15 -> 7 | 0.0454 / 0.98 | 0.0871 / 1.1 | 0.0159 / 1.38 | 0.0508 / 0.785 |
| 7 -> 8 | 0.627 / 0.875 | 0.709 / 1.05 | 1.68 / 1.35 | 0.466 / 0.55 |
| 8 -> 7 | 0.302 / 0.74 | 0.198 / 0.815 | 0.394 / 1.47 | 0.338 / 0.915 |
| 7 -> 3 | 0.145 / 0.92 | 0.108 / 1.04 | 0.0676 / 1.29 | 0.196 / 0.74 |
| 3 -> 4 | 0.35 / 0.735 | 0.402 / 0.825 | 0.695 / 1.29 | 0.347 / 0.6 |
| 4 -> 3 | 0.0912 / 0.76 | 0.256 / 0.84 | 0.171 / 1.1 | 0.1 / 0.62 |
| 3 -> 1 | 0.232 / 0.875 | 0.22 / 0.995 | 0.154 / 1.23 | 0.279 / 0.7 |
| 1 -> 2 | 0.163 / 0.785 | 0.201 / 0.88 | 0.156 / 1.1 | 0.226 / 0.635 |
| 2 -> 1 | 0.186 / 0.785 | 0.266 / 0.875 | 0.024 / 1.11 | 0.239 / 0.635 |
| 1 -> 0 | 0.287 / 0.89 | 0.29 / 1.03 | 0.203 / 1.18 | 0.327 / 0.725 |
| 0 -> 127 | 0.316 / 1.7 | 0.263 / 1.46 | 0.18 / 3.06 | 0.459 / 1.44 |
| 127 -> 0 | 0.449 / 1.6 | 0.423 / 1.44 | 0.433 / 2.9 | 0.503 / 1.36 |

| step (instance d) | tt glitch LSB / settle ns | ss_hot glitch LSB / settle ns | ss_cold glitch LSB / settle ns | ff_cold glitch LSB / settle ns |
|---|---|---|---|---|
| 63 -> 64 | 1.33 / 1.08 | 1.36 / 1.18 | 1.75 / 1.48 | 1.36 / 0.855 |
| 64 -> 63 | 1.3 / 1.06 | 1.36 / 1.15 | 1.78 / 1.4 | 1.26 / 0.845 |
| 63 -> 31 | 0.718 / 1.57 | 1.65 / 2.02 | 0.545 / 1.67 | 0.725 / 1.27 |
| 31 -> 32 | 1.25 / 1.03 | 1.42 / 1.16 | 1.06 / 1.37 | 1.41 / 0.82 |
| 32 -> 31 | 2.13 / 1.22 | 2.17 / 1.22 | 2.77 / 1.49 | 2.03 / 1.01 |
| 31 -> 15 | 0.299 / 1.03 | 0.722 / 1.52 | 0.179 / 1.5 | 0.294 / 0.82 |
| 15 -> 16 | 1.13 / 1.01 | 1.45 / 1.15 | 0.901 / 1.34 | 1.27 / 0.805 |
| 16 -> 15 | 2.38 / 1.37 | 2.36 / 1.26 | 3.1 / 1.74 | 2.26 / 1.17 |
| 15 -> 7 | 0.204 / 0.915 | 0.295 / 1.03 | 0.0559 / 1.3 | 0.205 / 0.73 |
| 7 -> 8 | 0.489 / 0.67 | 0.62 / 1.05 | 1.29 / 1.29 | 0.367 / 0.54 |
| 8 -> 7 | 0.0507 / 0.68 | 0.263 / 0.745 | 0.215 / 1.35 | 0.0518 / 0.545 |
| 7 -> 3 | 0.152 / 0.865 | 0.194 / 0.985 | 0.0644 / 1.23 | 0.178 / 0.69 |
| 3 -> 4 | 0.462 / 0.71 | 0.532 / 1.04 | 0.599 / 1.24 | 0.515 / 0.715 |
| 4 -> 3 | 0.342 / 0.71 | 0.506 / 1 | 0.0596 / 1.03 | 0.386 / 0.57 |
| 3 -> 1 | 0.234 / 0.83 | 0.214 / 0.955 | 0.147 / 1.17 | 0.288 / 0.66 |
| 1 -> 2 | 0.335 / 0.745 | 0.347 / 0.845 | 0.229 / 1.06 | 0.435 / 0.6 |
| 2 -> 1 | 0.368 / 0.735 | 0.408 / 0.83 | 0.0688 / 1.06 | 0.458 / 0.595 |
| 1 -> 0 | 0.31 / 0.875 | 0.308 / 1.01 | 0.212 / 1.15 | 0.358 / 0.715 |
| 0 -> 127 | 1.78 / 2.31 | 3.69 / 2.81 | 0.406 / 1.64 | 1.6 / 1.88 |
| 127 -> 0 | 1.8 / 2.33 | 4.26 / 2.82 | 0.407 / 1.54 | 1.62 / 1.93 |

Instance d (180 uA into a data slicer): monotonic at the four corners, DNL at most 0.22 LSB and INL 0.16 LSB (ss_cold), the mid code within 0.12 LSB of zero. Its range at the slicer's input: -71.0 / +69.9 mV at tt, -67.5 / +66.4 mV at ss_hot, -61.2 / +60.2 mV at ss_cold, -75.7 / +74.5 mV at ff_cold, 0.96 (ss_cold) to 1.18 mV (ff_cold) a step. The LSB follows the current reference (2.37 uA at ss_hot to 3.56 uA at ff_cold) and the slicer's shift per uA moves the other way. Worst glitch of a one-LSB (major-carry or LSB) step: tt 2.38, ss_hot 2.36, ss_cold 3.10, ff_cold 2.26 LSB, each at the carry 16 -> 15; the down carries 32 -> 31 and 16 -> 15 (a 16-unit thermometer element off, the binary elements on) are the larger, as on os_dac, and the new top carry 63 <-> 64 reads 1.3 to 1.8 LSB; every step is monotonic within that excursion and a one-LSB step settles within 0.5 LSB in 0.54 to 1.74 ns. The full-scale steps overshoot by 1.6 to 1.8 LSB at tt and ff_cold, 0.4 LSB at ss_cold and 3.7 / 4.3 LSB (0 -> 127 / 127 -> 0) at ss_hot, and settle in 1.5 to 2.8 ns.

Instance x (320 uA into the error slicer with lvl_dac at mid code): monotonic at the four corners, DNL at most 0.25 LSB and INL 0.19 LSB (ss_cold). Its range at the error slicer's input: -121.6 / +117.8 mV at tt, -113.5 / +109.5 mV at ss_hot, -106.4 / +102.5 mV at ss_cold, -131.6 / +127.9 mV at ff_cold, 1.65 (ss_cold) to 2.04 mV (ff_cold) a step (the side above mid code about 3 % shorter: the error slicer's preamplifier with lvl_dac's current on its loads). Worst one-LSB glitch 2.59 to 2.64 LSB (tt, ss_hot, ff_cold) and 3.22 LSB (ss_cold), each at 16 -> 15; the full-scale steps 0.18 to 0.50 LSB; settling within 0.5 LSB in 0.55 to 3.06 ns (ss_cold's full-scale steps the slowest). Its output nodes sit 44 to 58 mV lower than instance d's (lvl_dac's common mode through the 120 ohm loads).

- Current: instance d 167 uA (ss_cold) to 257 uA (ff_cold) from the slicer's nodes with the bleeds (180 uA steered at the design value), 123 to 173 uA from vcc (divider and reference); instance x 282 to 434 uA from the nodes, 153 to 215 uA from vcc; each 48 to 87 uA from vddl (gate dividers).
- Device voltages (worst over DC and transient, both instances): npn13G2 Vce 0.95 V (x, ss_hot) to 1.30 V (d, ff_cold), under 1.4 V; Vbc at most -0.31 V (forward active); lv MOS Vds at most 0.97 V, Vgs at most vddl, drain-to-gate/bulk at most 1.295 V (x, ff_cold; under 1.32 V), 1.254 V during power-up.

## Design failures
- The HBT-sink DAC (every bit switching a sink's base) glitched 64 to 128 LSB at the major carry and its 0.94 uA sinks were where ngspice's time steps collapsed. Replaced by the steered lv NMOS design above.
- First lv version with gates driven 0 to vddl through 10 kohm / 10 fF: the decoder's input inverters drove up to seven gate inputs and the thermometer elements turned 110 ps after the binary ones, 4 to 6 LSB at the carries; larger input inverters for the thermometer bits and a slower edge cut it to about 2 LSB.
- With gates swinging to vss the element's source node fell to 0.1 V at every crossing; the charge that recharged it came through the newly-on switch: 25 LSB of overshoot on the full-scale step (tt). The gate divider to vddl/3 fixed it.
- A low rail (an lv NMOS diode at 0.67 V) for the drivers' NMOS sources left those NMOS off (their bulk is vss): the gates never switched, which showed only as 3 ns settling. Replaced by the resistive gate divider.

## Not run
- No noise run. The slicer's clock is held in tracking: the cascodes' Vce with the clock running (the preamplifier's output nodes moving nearer vcc) was not simulated; with a node at vcc the ff_cold Vce would reach about 1.4 V, the limit.
- The error slicer with lvl_dac at an end code and this DAC (320 uA) at full scale the same way (about 1.0 mA of differential current on its 1.6 mA preamplifier): not simulated in this bench, which holds lvl_dac at mid code; the slicer bench's ep / en cases carry those currents as bench sinks and the lvl_dac bench sweeps the level at trim codes 0, 64 and 127 on the real DACs, and neither was rerun with the 7-bit trim. The weak-side current above is an estimate.
- The offset bench was not rerun with the 7-bit trims: the ranges at the pads above are estimates through its gains.
- The model's parameter file takes trim_v per code from the characterisation, which builds the error slicer's trim with parents/dfe.sp's instance parameters (benches/charac.py, dfe_params("xtrx")); it was not rerun with the 7-bit trims.
