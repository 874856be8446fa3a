# trim_dac

6-bit offset-binary current DAC (ports `d0..d5 it_p it_n vb vddl vcc vss`) into a slicer's master nodes (the slicer's it_p / it_n pins). Range at the design value: I(it_p) - I(it_n) = (code - 32) x LSB, LSB = 2.8125 uA, -90 uA at code 0 to +87.2 uA at code 63; mid code 32 gives zero differential current. A higher code sinks more from it_p and raises the slicer's threshold: about +-35 mV at the slicer's input at tt (the bench's `trim_code0_mv` / `trim_codemax_mv`, and `trim_v` per code), about +-65 mV and 2.0 mV a step referred to the pads through the CTLE at code 37/37, the summer and the slicer's preamplifier. The range was +-60 uA (+-44 mV at the pads) until the offset row's attempt 2 (failures record): the trim takes what os_dac leaves on its slicer, 16.5 mV rms (data slicers) and 20.6 mV rms (error slicer) at the pads over signoff's 30 tt mismatch samples, 40 mV at most (sample 17, error slicer), mostly dfe_sum's and the slicer preamplifier's HBT mismatch; +-65 mV is 3.2 sigma of the error slicer's share and 3.9 sigma of a data slicer's. On the error slicer the trim adds to lvl_dac's current on the same loads: lvl_dac now steers 0.70 mA (its notes), so at its end codes with the trim at full scale the same way the preamplifier's weak side keeps (ipre - I) / 2, about 0.065 mA of its 0.9 mA tail at tt, against 0.08 mA with the old trim range and 0.11 mA with the trim at mid code (estimates from the currents, not simulated): see Not run.

## Instances: the error slicer's trim at 160 uA
The full-scale current is an instance parameter, `ifs` (default 90 uA, the design above: the even and odd slicers' trims xtre and xtro in parents/dfe.sp). The error slicer's trim, xtrx, sets `ifs=160u`. Every size that follows from the unit current iu = ifs / 64 scales with it (the unit source's length and the switch width keep the current density, the reference resistor keeps 32 iu), so it is the same design at another current: 2.5 uA a unit, unit sources l = 1.875 um, switches w = 1.33 um, rref 25.1 kohm.

Why. The error slicer's preamplifier (1.6 mA, rdg 300 ohm, rlp 120 ohm: sized for the level DAC, blocks/slicer.sp) moves its threshold by rdg + 2 Vt / ipre = 332 ohm a uA at tt, so 90 uA gave about +-30 mV at the summer and, referred to the pads, 1.99 mV a code (-64 to +62 mV), fitted over the 27 samples that did not rail in the clean-clone sign-off run at 9b2d03f (offset bench, tt, 30 mismatch samples, schematic). What the error slicer's trim has to take there (its pretrim offset less the os correction and the even slicer's residual, from that run's printed codes and figures) spread from -82.0 mV (sample 19) to +73.6 mV (sample 28) at the pads over the 29 samples with figures: mean -9.3 mV, sigma 33.2 mV, against 16.5 to 20.6 mV rms in attempt 2 of the row (before the error slicer had its own preamplifier). Samples 19 and 28 railed (codes 0 and 63) and trimmed to 20.8 and 12.0 mV. A likely reason for the larger spread, not measured: the master's own input-pair offset reaches the summer divided by the preamplifier's gain, about 0.33 on the error slicer against 0.52 on a data slicer. The range asked for is the mean plus 3 sigma (about 109 mV at the pads) and at least 1.3 times the worst sample: 90 uA x 110 / 63 = 157 uA, taken as 160 uA. The block bench's instance x reads -61.0 to +57.3 mV at the error slicer's input at tt (-53.5 to +49.6 mV at ss_cold, the smallest corner; table below), about -113 to +106 mV at the pads: 1.38 times sample 19's -82 mV and 1.44 times sample 28's +73.6 mV (about -99 to +92 mV at ss_cold); 3.5 mV a code at the pads, so a loop that ends within one code of the best leaves at most about 1.5 codes, 5.3 mV, under the 6 mV of the row. On the error slicer's loads the level's 0.70 mA and 0.16 mA of trim at their end codes the same way leave the preamplifier's weak side (1.6 - 0.86) / 2 = 0.37 mA (0.41 mA with 90 uA), and the loads carry at most about 2.7 mA, 0.32 V under vcc (estimates from the currents). The logic's trim code is still 6 bits: nothing changes in rtl.

## Circuit
- 64 units of 1.40625 uA, each always on and steered to it_p or it_n, so the total (90 uA) is constant. d0..d2 are binary elements of 1, 2 and 4 units; d3..d5 are thermometer-decoded into 7 identical elements of 8 units, so a major carry (31 -> 32) swaps 8 units against 7, not 32 against 31. One fixed unit on it_n cancels the half LSB that the steering leaves at code 32.
- An element is an lv NMOS current source (w 0.5u, l 3.33u, m = units) under an lv NMOS switch pair (w 0.75u) whose drains are the emitters of two npn13G2 cascodes (Nx=1); the cascodes' collectors are the outputs. No MOS sees a level-A node.
- Every element has the same switches and the same driver (decoder gate -> two inverters). Each switch gate is the midpoint of 60 kohm from its inverter and 120 kohm to vddl (rhigh) with 15 fF of MIM: it swings from vddl/3 to vddl on a 0.65 ns edge. The decoder paths differ by 40 to 70 ps, a tenth of that edge, and the pair's gates cross near 2/3 vddl, so the source node stays up while the current changes side.
- Unit sources mirror a 32-unit diode fed from vcc by an rppd resistor (current tracks rppd like the slicer's resistors); 1 pF on the mirror gate. vb is not used.
- Cascode base vcas = 0.787 vcc (rppd divider, 100 uA, 0.25 pF): emitter nodes at 1.03 to 1.25 V; 100 kohm rhigh bleeds hold each emitter node when its side carries nothing (and at power-up).

## Bench
`benches/blocks/trim_dac.sp`: two DACs on the same code sources, each with its own load: instance d (the default 90 uA) into a data slicer, and instance x (`ifs=160u`, as xtrx) into the error slicer (the slicer with parents/dfe.sp's error instance parameters) with the real lvl_dac on the same nodes at its mid code (its 0.70 mA of common mode through the loads, as in the dfe). Every figure is printed once for each instance, its name ending in `_d` or `_x`. vb from one real bias block for both (as one bias feeds the dfe: with a bias block each, the step transient lost its time step at 53 ps in the second one's xq1 at tt); each slicer's clock held in tracking (ck_p = vcc - 0.3 V, ck_n = vcc through 25 ohm), data inputs at vcc - 0.25 V through 300 ohm; each DAC's outputs into its slicer's it_p / it_n through 0 V ammeters. Codes: each bit a bench source of 0 / vddl with 30 ps edges through 1 kohm (5 fF wire) into each DAC. DC over all 64 codes (transfer, LSB, DNL, INL, monotonicity, trim_v = -(v(it_p) - v(it_n)) / tracking gain), then a transient of every major carry both ways, the LSB step and both full-scale steps (a step every 4 ns), then a power-up from 0 V. glitch = excursion of the preamplifier's output nodes' differential voltage outside the band between its values before and after the step (0 for a monotonic step), in LSB of that node's DC step; glitch_i the same on the ammeters' current. Device voltages over the DC sweep and the transient. The transfer is printed one row per code (`xfer_d` / `xfer_x code I_uA v_mV trim_v_mV`).

## Figures (schematic, ngspice)
Command: `taskset -c 2 signoff sim benches/blocks.toml blk_trim_dac --corner C --out <run folder>` for C = tt, ss_hot, ss_cold, ff_cold, one corner at a time on one core, the uncommitted tree just before e87dfc1 (the bench deck and the netlist of blocks/trim_dac.sp as committed there, its header comments edited after the runs; 124, 199, 112 and 254 s of wall, about the same of CPU). The tables were copied from the runs' logs by a script outside the repository. Instance d reads as it did in the one-instance bench (uncommitted tree on top of 9bbc3dc, this file's history) to the digits shown, but for ss_hot's full-scale glitch (3.48 against 3.49 LSB). (The figures of the 60 uA design, from the tree on top of c8d8db9, are in this file's history.)

| figure | tt d | tt x | ss_hot d | ss_hot x | ss_cold d | ss_cold x | ff_cold d | ff_cold x |
|---|---|---|---|---|---|---|---|---|
| lsb_ua | 2.889 | 5.122 | 2.352 | 4.161 | 2.369 | 4.161 | 3.55 | 6.313 |
| full_scale_ua | 182 | 322.7 | 148.2 | 262.1 | 149.2 | 262.2 | 223.6 | 397.7 |
| trim_code0_mv | -35.34 | -61 | -33.56 | -56.99 | -30.45 | -53.5 | -37.71 | -65.97 |
| trim_codemax_mv | 34.22 | 57.26 | 32.5 | 53.03 | 29.48 | 49.62 | 36.51 | 62.25 |
| dnl_max_lsb | 0.08409 | 0.09805 | 0.08342 | 0.09725 | 0.09925 | 0.114 | 0.08388 | 0.09764 |
| inl_max_lsb | 0.05588 | 0.06893 | 0.05008 | 0.06189 | 0.07108 | 0.08586 | 0.05996 | 0.07281 |
| step_min_lsb | 0.9159 | 0.9019 | 0.9166 | 0.9027 | 0.9008 | 0.886 | 0.9161 | 0.9024 |
| monotonic | 1 | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| mid_diff_lsb | 0.0508 | 0.05944 | 0.05016 | 0.05873 | 0.06019 | 0.06933 | 0.05083 | 0.05933 |
| glitch_max_lsb | 1.336 | 0.9806 | 3.483 | 1.021 | 1.295 | 1.114 | 1.298 | 0.9248 |
| glitch_i_max_lsb | 1.324 | 0.9778 | 3.468 | 1.018 | 1.284 | 1.11 | 1.284 | 0.9211 |
| settle_max_ns | 1.995 | 1.135 | 2.44 | 1.255 | 1.71 | 2.18 | 1.635 | 0.9 |
| vce_max_v | 1.212 | 1.181 | 1.091 | 1.064 | 1.24 | 1.205 | 1.302 | 1.267 |
| vce_min_v | 1.162 | 1.109 | 1.024 | 0.971 | 1.197 | 1.144 | 1.268 | 1.215 |
| vbc_max_v | -0.4187 | -0.3715 | -0.3909 | -0.3455 | -0.3822 | -0.3347 | -0.4464 | -0.3987 |
| mos_vds_max_v | 0.9588 | 0.943 | 0.9806 | 0.9682 | 0.9002 | 0.8871 | 0.9457 | 0.9349 |
| mos_vgs_max_v | 1.2 | 1.2 | 1.14 | 1.14 | 1.14 | 1.14 | 1.26 | 1.26 |
| mos_vdg_max_v | 1.244 | 1.25 | 1.255 | 1.261 | 1.072 | 1.078 | 1.266 | 1.272 |
| powerup_mos_vdg_max_v | 1.23 | 1.197 | 1.241 | 1.204 | 1.065 | 1.042 | 1.253 | 1.227 |
| iout_total_max_ua | 117.1 | 188.6 | 100.3 | 158.1 | 90.45 | 147.8 | 142.4 | 230.8 |
| ivcc_max_ua | 145.8 | 180.9 | 123 | 152.1 | 125.9 | 155.4 | 172.7 | 215 |
| ivddl_max_ua | 66.12 | 66.12 | 63.07 | 63.07 | 43.31 | 43.31 | 79.51 | 79.51 |
| vout_min_v | 2.387 | 2.339 | 2.262 | 2.215 | 2.253 | 2.204 | 2.512 | 2.464 |
| vout_max_v | 2.405 | 2.358 | 2.278 | 2.231 | 2.269 | 2.221 | 2.533 | 2.486 |
| vcas_v | 1.967 | 1.967 | 1.869 | 1.868 | 1.869 | 1.869 | 2.064 | 2.064 |
| vsum_mid_v | 1.193 | 1.179 | 1.195 | 1.177 | 1.027 | 1.016 | 1.224 | 1.213 |
| vbn_v | 0.4571 | 0.4712 | 0.4766 | 0.4929 | 0.4958 | 0.5136 | 0.4297 | 0.442 |
| track_gain | 0.5241 | 0.3278 | 0.4868 | 0.3031 | 0.5408 | 0.3303 | 0.5562 | 0.3507 |

| step (instance x) | tt glitch LSB / settle ns | ss_hot glitch LSB / settle ns | ss_cold glitch LSB / settle ns | ff_cold glitch LSB / settle ns |
|---|---|---|---|---|
| 31 -> 32 | 0.466 / 0.985 | 0.466 / 1.12 | 0.485 / 1.42 | 0.502 / 0.785 |
| 32 -> 31 | 0.451 / 0.975 | 0.458 / 1.11 | 0.487 / 1.35 | 0.447 / 0.78 |
| 31 -> 15 | 0.0531 / 1.04 | 0.169 / 1.19 | 0.0403 / 1.52 | 0.0504 / 0.825 |
| 15 -> 16 | 0.462 / 0.975 | 0.514 / 1.12 | 0.414 / 1.32 | 0.562 / 0.78 |
| 16 -> 15 | 0.854 / 1.01 | 0.899 / 1.16 | 0.953 / 1.41 | 0.815 / 0.81 |
| 15 -> 7 | 0.0235 / 1 | 0.0757 / 1.15 | 0.0227 / 1.47 | 0.0285 / 0.795 |
| 7 -> 8 | 0.402 / 0.97 | 0.503 / 1.12 | 0.34 / 1.3 | 0.496 / 0.775 |
| 8 -> 7 | 0.981 / 1.03 | 1.02 / 1.18 | 1.11 / 1.43 | 0.925 / 0.825 |
| 7 -> 3 | 0.0368 / 0.87 | 0.065 / 0.99 | 0.00926 / 1.24 | 0.0311 / 0.695 |
| 3 -> 4 | 0.0177 / 0.675 | 0.00137 / 0.77 | 0.284 / 0.935 | 0.0356 / 0.545 |
| 4 -> 3 | 0.0526 / 0.72 | 0.0239 / 0.805 | 0.0593 / 1.16 | 0.0645 / 0.57 |
| 3 -> 1 | 0.0811 / 0.815 | 0.0592 / 0.93 | 0.0422 / 1.16 | 0.108 / 0.65 |
| 1 -> 2 | 0.0341 / 0.73 | 0.0305 / 0.83 | 0.0278 / 1.02 | 0.0437 / 0.59 |
| 2 -> 1 | 0.00358 / 0.74 | 0.00354 / 0.83 | 0.00441 / 1.07 | 0.0052 / 0.595 |
| 1 -> 0 | 0.13 / 0.765 | 0.121 / 0.875 | 0.0875 / 1.08 | 0.156 / 0.615 |
| 0 -> 63 | 0.165 / 1.14 | 0.399 / 1.25 | 0.105 / 2.18 | 0.232 / 0.9 |
| 63 -> 0 | 0.152 / 1.13 | 0.442 / 1.24 | 0.157 / 2.06 | 0.183 / 0.9 |

| step (instance d) | tt glitch LSB / settle ns | ss_hot glitch LSB / settle ns | ss_cold glitch LSB / settle ns | ff_cold glitch LSB / settle ns |
|---|---|---|---|---|
| 31 -> 32 | 0.441 / 0.965 | 0.525 / 1.11 | 0.539 / 1.38 | 0.463 / 0.77 |
| 32 -> 31 | 0.417 / 0.955 | 0.501 / 1.08 | 0.544 / 1.31 | 0.395 / 0.765 |
| 31 -> 15 | 0.431 / 0.99 | 1.13 / 1.62 | 0.619 / 1.64 | 0.438 / 0.78 |
| 15 -> 16 | 0.516 / 0.96 | 0.647 / 1.11 | 0.57 / 1.3 | 0.596 / 0.765 |
| 16 -> 15 | 0.779 / 0.995 | 0.846 / 1.12 | 0.961 / 1.36 | 0.733 / 0.795 |
| 15 -> 7 | 0.196 / 0.96 | 0.55 / 1.36 | 0.294 / 1.4 | 0.195 / 0.76 |
| 7 -> 8 | 0.489 / 0.955 | 0.692 / 1.1 | 0.499 / 1.3 | 0.556 / 0.76 |
| 8 -> 7 | 0.877 / 1.01 | 0.917 / 1.14 | 1.09 / 1.39 | 0.82 / 0.81 |
| 7 -> 3 | 0.13 / 0.845 | 0.196 / 0.96 | 0.062 / 1.21 | 0.132 / 0.67 |
| 3 -> 4 | 0.0508 / 0.675 | 0.0613 / 0.77 | 0.175 / 0.93 | 0.0758 / 0.545 |
| 4 -> 3 | 0.00552 / 0.685 | 0.00828 / 0.765 | 0.00939 / 0.985 | 0.00496 / 0.545 |
| 3 -> 1 | 0.0926 / 0.79 | 0.118 / 0.905 | 0.0482 / 1.13 | 0.0935 / 0.63 |
| 1 -> 2 | 0.0655 / 0.72 | 0.0673 / 0.815 | 0.048 / 1 | 0.08 / 0.575 |
| 2 -> 1 | 0.0024 / 0.715 | 0.0178 / 0.805 | 0.00409 / 1.04 | 0.00281 / 0.57 |
| 1 -> 0 | 0.125 / 0.75 | 0.112 / 0.86 | 0.0794 / 1.06 | 0.153 / 0.6 |
| 0 -> 63 | 1.31 / 1.98 | 2.91 / 2.42 | 0.826 / 1.7 | 1.28 / 1.61 |
| 63 -> 0 | 1.34 / 2 | 3.48 / 2.44 | 1.29 / 1.71 | 1.3 / 1.64 |

Instance d, worst glitch of a one-LSB (major-carry or LSB) step: tt 0.88, ss_hot 0.92, ss_cold 1.09, ff_cold 0.82 LSB (step 8 -> 7 at each); every step of the transient is monotonic within that excursion. The full-scale steps overshoot by 0.8 to 1.3 LSB (tt, ss_cold, ff_cold) and 3.5 LSB (ss_hot), and settle within 0.5 LSB in 1.6 to 2.4 ns.

Instance x (160 uA into the error slicer): monotonic at the four corners, DNL at most 0.11 LSB and INL 0.09 LSB (ss_cold); a one-LSB step glitches at most 1.11 LSB (ss_cold, 8 -> 7) and the full-scale steps 0.1 to 0.44 LSB; settling within 0.5 LSB in 0.9 to 2.2 ns. Its range at the error slicer's input: -61.0 / +57.3 mV at tt, -57.0 / +53.0 mV at ss_hot, -53.5 / +49.6 mV at ss_cold, -66.0 / +62.3 mV at ff_cold (the side above mid code is about 6 % shorter: the error slicer's preamplifier with lvl_dac's current on its loads). Its npn13G2 cascodes' Vce 0.97 to 1.27 V (under 1.4 V), Vbc at most -0.33 V; lv MOS drain-to-gate at most 1.27 V (under 1.32 V); its output nodes sit 48 mV lower than instance d's (lvl_dac's common mode through 120 ohm loads).

- ss_hot now has figures: its DC analyses converged in this run (the 60 uA design's run found no operating point there; the cause was not found then and is not known now).
- Instance d (the bullets below are its figures; instance x scales with ifs, the table). The LSB follows the current reference: 2.35 uA at ss_hot to 3.55 uA at ff_cold, and the slicer's shift per uA moves the other way, so the threshold range holds at +-30 to +-38 mV at the slicer's input.
- Current: 90 uA at the design value (90 uA ss_cold to 142 uA ff_cold with the bleeds) from the slicer's nodes, 123 to 173 uA from vcc (divider and reference), 43 to 80 uA from vddl (gate dividers).
- Device voltages (worst over DC and transient): npn13G2 Vce 1.02 to 1.30 V (ff_cold the highest, under 1.4 V), Vbc at most -0.38 V (forward active); lv MOS Vds at most 0.98 V, Vgs at most vddl, drain-to-gate/bulk at most 1.27 V (under 1.32 V), 1.25 V during power-up.
- Offset over mismatch with the 90 uA range on all three slicers (before the error slicer's own preamplifier and the 160 uA instance): os_dac's notes (the table). Since the offset bench decides on each slicer's tracking master (not on the preamplifier's outputs, the failures record), each trim also takes its master's own offset (the master's undegenerated input pair and loads, after the preamplifier's gain of about 0.5): at the codes found, the preamplifier's threshold now lies up to 38 mV at the pads from the trimmed one (tt sample 13, odd slicer). The range was not changed for it: over the samples run the trim codes stay within the range (4 to 54), the nearest to an end being sample 13's even trim at code 4 and sample 17's error trim at code 5 (28 and 27 of the 32 codes below mid, about 55 mV at the pads), so the trims' range is nearly used up in the worst draws at tt, and more so at the other corners (the range at the slicer's input is +-30 mV at its smallest corner against +-35 mV at tt, above; the offset bench runs at tt only).

## Design failures
- The HBT-sink DAC (every bit switching a sink's base) glitched 64 to 128 LSB at the major carry and its 0.94 uA sinks were where ngspice's time steps collapsed. Replaced by the steered lv NMOS design above.
- First lv version with gates driven 0 to vddl through 10 kohm / 10 fF: the decoder's input inverters drove up to seven gate inputs and the thermometer elements turned 110 ps after the binary ones, 4 to 6 LSB at the carries; larger input inverters for d3..d5 and a slower edge cut it to about 2 LSB.
- With gates swinging to vss the element's source node fell to 0.1 V at every crossing; the charge that recharged it came through the newly-on switch: 25 LSB of overshoot on the full-scale step (tt). The gate divider to vddl/3 fixed it.
- A low rail (an lv NMOS diode at 0.67 V) for the drivers' NMOS sources left those NMOS off (their bulk is vss): the gates never switched, which showed only as 3 ns settling. Replaced by the resistive gate divider.

## Not run
- No noise run. The slicer's clock is held in tracking: the cascodes' Vce with the clock running (master nodes moving nearer vcc) was not simulated; with a node at vcc the ff_cold Vce would reach about 1.4 V, the limit.
- The error slicer with lvl_dac at an end code and this DAC (160 uA) at full scale the same way (about 0.86 mA of differential current on its 1.6 mA preamplifier): not simulated; the weak-side current above is an estimate. The block bench holds lvl_dac at mid code.
- The model's parameter file takes trim_v per code from the characterisation, which builds the error slicer's trim with parents/dfe.sp's instance parameters (benches/charac.py, dfe_params("xtrx")): it reads the 160 uA range by itself.
