# trim_dac

6-bit offset-binary current DAC (ports `d0..d5 it_p it_n vb vddl vcc vss`) into a slicer's master nodes (the slicer's it_p / it_n pins). Range at the design value: I(it_p) - I(it_n) = (code - 32) x LSB, LSB = 2.8125 uA, -90 uA at code 0 to +87.2 uA at code 63; mid code 32 gives zero differential current. A higher code sinks more from it_p and raises the slicer's threshold: about +-35 mV at the slicer's input at tt (the bench's `trim_code0_mv` / `trim_codemax_mv`, and `trim_v` per code), about +-65 mV and 2.0 mV a step referred to the pads through the CTLE at code 37/37, the summer and the slicer's preamplifier. The range was +-60 uA (+-44 mV at the pads) until the offset row's attempt 2 (failures record): the trim takes what os_dac leaves on its slicer, 16.5 mV rms (data slicers) and 20.6 mV rms (error slicer) at the pads over signoff's 30 tt mismatch samples, 40 mV at most (sample 17, error slicer), mostly dfe_sum's and the slicer preamplifier's HBT mismatch; +-65 mV is 3.2 sigma of the error slicer's share and 3.9 sigma of a data slicer's. On the error slicer the trim adds to lvl_dac's current on the same loads: lvl_dac now steers 0.70 mA (its notes), so at its end codes with the trim at full scale the same way the preamplifier's weak side keeps (ipre - I) / 2, about 0.065 mA of its 0.9 mA tail at tt, against 0.08 mA with the old trim range and 0.11 mA with the trim at mid code (estimates from the currents, not simulated): see Not run.

## Circuit
- 64 units of 1.40625 uA, each always on and steered to it_p or it_n, so the total (90 uA) is constant. d0..d2 are binary elements of 1, 2 and 4 units; d3..d5 are thermometer-decoded into 7 identical elements of 8 units, so a major carry (31 -> 32) swaps 8 units against 7, not 32 against 31. One fixed unit on it_n cancels the half LSB that the steering leaves at code 32.
- An element is an lv NMOS current source (w 0.5u, l 3.33u, m = units) under an lv NMOS switch pair (w 0.75u) whose drains are the emitters of two npn13G2 cascodes (Nx=1); the cascodes' collectors are the outputs. No MOS sees a level-A node.
- Every element has the same switches and the same driver (decoder gate -> two inverters). Each switch gate is the midpoint of 60 kohm from its inverter and 120 kohm to vddl (rhigh) with 15 fF of MIM: it swings from vddl/3 to vddl on a 0.65 ns edge. The decoder paths differ by 40 to 70 ps, a tenth of that edge, and the pair's gates cross near 2/3 vddl, so the source node stays up while the current changes side.
- Unit sources mirror a 32-unit diode fed from vcc by an rppd resistor (current tracks rppd like the slicer's resistors); 1 pF on the mirror gate. vb is not used.
- Cascode base vcas = 0.787 vcc (rppd divider, 100 uA, 0.25 pF): emitter nodes at 1.03 to 1.25 V; 100 kohm rhigh bleeds hold each emitter node when its side carries nothing (and at power-up).

## Bench
`benches/blocks/trim_dac.sp`: vb from the real bias block; the real slicer as load with its clock held in tracking (ck_p = vcc - 0.3 V, ck_n = vcc through 25 ohm), data inputs at vcc - 0.25 V through 300 ohm; the DAC's outputs into the slicer's it_p / it_n through 0 V ammeters. Codes: each bit a bench source of 0 / vddl with 30 ps edges through 1 kohm (5 fF wire). DC over all 64 codes (transfer, LSB, DNL, INL, monotonicity, trim_v = -(v(it_p) - v(it_n)) / tracking gain), then a transient of every major carry both ways, the LSB step and both full-scale steps (a step every 4 ns), then a power-up from 0 V. glitch = excursion of the master nodes' differential voltage outside the band between its values before and after the step (0 for a monotonic step), in LSB of that node's DC step; glitch_i the same on the ammeters' current. Device voltages over the DC sweep and the transient. The transfer is printed one row per code (`xfer code I_uA v_mV trim_v_mV`), for the model's trim_v.

## Figures (schematic, ngspice)
Command: `signoff sim benches/blocks.toml blk_trim_dac --corner C --out ...` for C = tt, ss_cold, ff_cold, ss_hot, one corner at a time on one core, uncommitted tree on top of 9bbc3dc (90 uA steered; the slicer as it stands in that tree). The tables were copied from the runs' logs by a script outside the repository. (The figures of the 60 uA design, from the tree on top of c8d8db9, are in this file's history.)

| figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| lsb_ua | 2.889 | 2.352 | 2.369 | 3.55 |
| full_scale_ua | 182 | 148.2 | 149.2 | 223.6 |
| trim_code0_mv | -35.34 | -33.56 | -30.45 | -37.71 |
| trim_codemax_mv | 34.22 | 32.49 | 29.48 | 36.51 |
| dnl_max_lsb | 0.08409 | 0.08342 | 0.09925 | 0.08388 |
| inl_max_lsb | 0.05588 | 0.05008 | 0.07108 | 0.05996 |
| step_min_lsb | 0.9159 | 0.9166 | 0.9008 | 0.9161 |
| monotonic | 1 | 1 | 1 | 1 |
| mid_diff_lsb | 0.0508 | 0.05016 | 0.06019 | 0.05083 |
| glitch_max_lsb | 1.337 | 3.489 | 1.296 | 1.298 |
| glitch_i_max_lsb | 1.324 | 3.475 | 1.285 | 1.284 |
| settle_max_ns | 1.995 | 2.44 | 1.71 | 1.635 |
| vce_max_v | 1.212 | 1.091 | 1.24 | 1.302 |
| vce_min_v | 1.162 | 1.024 | 1.197 | 1.268 |
| vbc_max_v | -0.4186 | -0.3908 | -0.3821 | -0.4464 |
| mos_vds_max_v | 0.9588 | 0.9806 | 0.9002 | 0.9457 |
| mos_vgs_max_v | 1.2 | 1.14 | 1.14 | 1.26 |
| mos_vdg_max_v | 1.244 | 1.255 | 1.072 | 1.266 |
| powerup_mos_vdg_max_v | 1.23 | 1.241 | 1.065 | 1.253 |
| iout_total_max_ua | 117.1 | 100.3 | 90.45 | 142.4 |
| ivcc_max_ua | 145.8 | 123 | 125.9 | 172.7 |
| ivddl_max_ua | 66.12 | 63.07 | 43.31 | 79.51 |
| vout_min_v | 2.387 | 2.262 | 2.252 | 2.512 |
| vout_max_v | 2.405 | 2.278 | 2.269 | 2.533 |
| vcas_v | 1.967 | 1.869 | 1.869 | 2.064 |
| vsum_mid_v | 1.193 | 1.195 | 1.027 | 1.224 |
| vbn_v | 0.4571 | 0.4766 | 0.4958 | 0.4297 |
| track_gain | 0.5241 | 0.4869 | 0.5408 | 0.5562 |

| step | tt glitch LSB / settle ns | ss_hot glitch LSB / settle ns | ss_cold glitch LSB / settle ns | ff_cold glitch LSB / settle ns |
|---|---|---|---|---|
| 31 -> 32 | 0.441 / 0.965 | 0.525 / 1.11 | 0.539 / 1.38 | 0.463 / 0.77 |
| 32 -> 31 | 0.417 / 0.955 | 0.501 / 1.08 | 0.544 / 1.31 | 0.395 / 0.765 |
| 31 -> 15 | 0.432 / 0.99 | 1.13 / 1.62 | 0.619 / 1.64 | 0.439 / 0.78 |
| 15 -> 16 | 0.516 / 0.96 | 0.647 / 1.11 | 0.57 / 1.3 | 0.596 / 0.765 |
| 16 -> 15 | 0.779 / 0.995 | 0.846 / 1.12 | 0.961 / 1.36 | 0.733 / 0.795 |
| 15 -> 7 | 0.197 / 0.96 | 0.552 / 1.36 | 0.294 / 1.4 | 0.196 / 0.76 |
| 7 -> 8 | 0.489 / 0.955 | 0.692 / 1.11 | 0.499 / 1.3 | 0.556 / 0.76 |
| 8 -> 7 | 0.877 / 1.01 | 0.917 / 1.14 | 1.09 / 1.39 | 0.82 / 0.81 |
| 7 -> 3 | 0.13 / 0.845 | 0.196 / 0.96 | 0.062 / 1.21 | 0.132 / 0.67 |
| 3 -> 4 | 0.0508 / 0.675 | 0.0612 / 0.77 | 0.175 / 0.93 | 0.0758 / 0.545 |
| 4 -> 3 | 0.00552 / 0.685 | 0.00829 / 0.765 | 0.00939 / 0.985 | 0.00496 / 0.545 |
| 3 -> 1 | 0.0927 / 0.79 | 0.118 / 0.905 | 0.0482 / 1.13 | 0.0936 / 0.63 |
| 1 -> 2 | 0.0655 / 0.72 | 0.0674 / 0.815 | 0.0482 / 1 | 0.0801 / 0.575 |
| 2 -> 1 | 0.0024 / 0.715 | 0.018 / 0.805 | 0.00409 / 1.04 | 0.00281 / 0.57 |
| 1 -> 0 | 0.125 / 0.75 | 0.112 / 0.86 | 0.0794 / 1.06 | 0.153 / 0.6 |
| 0 -> 63 | 1.31 / 1.98 | 2.92 / 2.42 | 0.826 / 1.7 | 1.28 / 1.61 |
| 63 -> 0 | 1.34 / 2 | 3.49 / 2.44 | 1.3 / 1.71 | 1.3 / 1.64 |

Worst glitch of a one-LSB (major-carry or LSB) step: tt 0.88, ss_hot 0.92, ss_cold 1.09, ff_cold 0.82 LSB (step 8 -> 7 at each); every step of the transient is monotonic within that excursion. The full-scale steps overshoot by 0.8 to 1.3 LSB (tt, ss_cold, ff_cold) and 3.5 LSB (ss_hot), and settle within 0.5 LSB in 1.6 to 2.4 ns.

- ss_hot now has figures: its DC analyses converged in this run (the 60 uA design's run found no operating point there; the cause was not found then and is not known now).
- The LSB follows the current reference: 2.35 uA at ss_hot to 3.55 uA at ff_cold, and the slicer's shift per uA moves the other way, so the threshold range holds at +-30 to +-38 mV at the slicer's input.
- Current: 90 uA at the design value (90 uA ss_cold to 142 uA ff_cold with the bleeds) from the slicer's nodes, 123 to 173 uA from vcc (divider and reference), 43 to 80 uA from vddl (gate dividers).
- Device voltages (worst over DC and transient): npn13G2 Vce 1.02 to 1.30 V (ff_cold the highest, under 1.4 V), Vbc at most -0.38 V (forward active); lv MOS Vds at most 0.98 V, Vgs at most vddl, drain-to-gate/bulk at most 1.27 V (under 1.32 V), 1.25 V during power-up.
- Offset over mismatch with this range: os_dac's notes (the table). Since the offset bench decides on each slicer's tracking master (not on the preamplifier's outputs, the failures record), each trim also takes its master's own offset (the master's undegenerated input pair and loads, after the preamplifier's gain of about 0.5): at the codes found, the preamplifier's threshold now lies up to 38 mV at the pads from the trimmed one (tt sample 13, odd slicer). The range was not changed for it: over the samples run the trim codes stay within the range (4 to 54), the nearest to an end being sample 13's even trim at code 4 and sample 17's error trim at code 5 (28 and 27 of the 32 codes below mid, about 55 mV at the pads), so the trims' range is nearly used up in the worst draws at tt, and more so at the other corners (the range at the slicer's input is +-30 mV at its smallest corner against +-35 mV at tt, above; the offset bench runs at tt only).

## Design failures
- The HBT-sink DAC (every bit switching a sink's base) glitched 64 to 128 LSB at the major carry and its 0.94 uA sinks were where ngspice's time steps collapsed. Replaced by the steered lv NMOS design above.
- First lv version with gates driven 0 to vddl through 10 kohm / 10 fF: the decoder's input inverters drove up to seven gate inputs and the thermometer elements turned 110 ps after the binary ones, 4 to 6 LSB at the carries; larger input inverters for d3..d5 and a slower edge cut it to about 2 LSB.
- With gates swinging to vss the element's source node fell to 0.1 V at every crossing; the charge that recharged it came through the newly-on switch: 25 LSB of overshoot on the full-scale step (tt). The gate divider to vddl/3 fixed it.
- A low rail (an lv NMOS diode at 0.67 V) for the drivers' NMOS sources left those NMOS off (their bulk is vss): the gates never switched, which showed only as 3 ns settling. Replaced by the resistive gate divider.

## Not run
- No noise run. The slicer's clock is held in tracking: the cascodes' Vce with the clock running (master nodes moving nearer vcc) was not simulated; with a node at vcc the ff_cold Vce would reach about 1.4 V, the limit.
- The error slicer with lvl_dac at an end code and this DAC at full scale the same way (about 0.77 mA of differential current on a 0.9 mA preamplifier): not simulated; the weak-side current above is an estimate. The slicer's own bench stands the trim in as 63 uA sinks (its notes), under this DAC's 90 to 142 uA one-sided.
- The model's parameter file takes trim_v per code from the characterisation: it must be characterised again with this range.
