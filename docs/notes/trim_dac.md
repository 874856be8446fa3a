# trim_dac

6-bit offset-binary current DAC (ports `d0..d5 it_p it_n vb vddl vcc vss`) into a slicer's master loads. Differential full scale +-60 uA (LSB 1.875 uA): I(p) - I(n) = (code - 32) x LSB, -32 LSB at code 0, +31 LSB at code 63; a higher code sinks more from the p output.

Each bit has one sink per output (npn13G2 with an rppd emitter resistor, base on vb through a driver); the code switches the bases (drivers are inverters powered from vb, code inverters on vddl), so each bit's current goes to one side or the other and the total is constant. A fixed sink of half an LSB on the n side makes the mid code zero (the steering alone gives +half an LSB there). The sinks of a side meet at the emitter of one npn13G2 cascode (base at 0.70 * vcc from a 7.5 k / 17.5 k rppd divider with 0.25 pF, up within 1 % 5 to 8 ns after power-up: `vcas_settle_ns`), whose collector is the output. Upper bits are unit cells of 4 x Iu (Iu = LSB/2) at one current density; the two lower bits are single devices at 1/4 and 1/2 of it.

## Bench
`benches/blocks/trim_dac.sp`: vb from the real bias block (100 uA reference from vcc by an ideal current source); every code by a DC sweep of a code source whose bits are behavioural bench sources of 0 or vddl driving the block through 1 kohm with 10 fF. Each output through a 0 V ammeter into 300 ohm to vcc with 0.6 mA drawn by an ideal sink (the load block's own current) and 20 fF, so the output nodes sit at vcc - 0.18 to vcc - 0.27 V. A second copy at full code has its output on a swept source (compliance: lowest voltage at which the current is within 1 % of its value at the nominal node; upper limit: the voltage at which the output device's Vce reaches 1.5 V) and an AC source (output capacitance at 5 GHz). A transient steps the code 31 -> 32 (every bit toggles) and 32 -> 63; settling is the time to stay within 0.5 LSB, glitch the largest excursion from the final value after the first step, in LSB.

LSB, DNL and INL (endpoint fit) come from the measured transfer; full scale is the span from code 0 to the top code. `ivcc` is the block's own vcc current (the cascode divider); the output currents come from the load nodes.

Schematic, ngspice: `signoff sim benches/blocks.toml blk_os_dac blk_trim_dac blk_lvl_dac --corner CORNER -j 3`, CORNER = tt, ss_cold, ss_hot, ff_cold, at commit 5e9ae8e (the divider of 7.5 k / 17.5 k into 0.25 pF).

| figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| lsb_ua | 1.872 | 1.739 | 1.949 | 1.816 |
| full_scale_ua | 118 | 109.6 | 122.8 | 114.4 |
| i_code0_ua | -59.91 | -55.64 | -62.37 | -58.1 |
| i_codemax_ua | 58.04 | 53.94 | 60.4 | 56.3 |
| mid_diff_lsb | 0.0001253 | 0.03414 | 0.02052 | 0.01542 |
| mid_diff_signed_lsb | 0.0001253 | 0.03414 | -0.02052 | 0.01542 |
| dnl_max_lsb | 0.0002466 | 0.04666 | 0.02798 | 0.02117 |
| inl_max_lsb | 0.000305 | 0.04381 | 0.02597 | 0.0195 |
| iout_total_max_ua | 59.91 | 55.64 | 62.38 | 58.1 |
| ivcc_max_ua | 100 | 87.27 | 84.97 | 117.5 |
| ivcc_min_ua | 100 | 87.26 | 84.97 | 117.5 |
| ivddl_max_ua | 0.0002735 | 2.119e-05 | 0.003258 | 0.0003582 |
| vout_min_v | 2.302 | 2.179 | 2.177 | 2.428 |
| vout_max_v | 2.32 | 2.195 | 2.195 | 2.445 |
| vce_min_v | 0.5986 | 0.4434 | 0.5325 | 0.6794 |
| vce_max_v | 1.327 | 1.362 | 1.196 | 1.427 |
| vb_v | 1.04 | 1.132 | 0.9802 | 1.072 |
| vcas_v | 1.75 | 1.662 | 1.662 | 1.837 |
| vsum_v | 1.366 | 1.12 | 1.374 | 1.302 |
| compliance_lo_v | 0.9426 | 0.7868 | 0.9798 | 0.9483 |
| compliance_hi_v | 2.475 | 2.316 | 2.481 | 2.501 |
| i_fullside_ua | 58.98 | 54.79 | 61.38 | 57.2 |
| cout_ff | 2.955 | 3.23 | 3.276 | 2.692 |
| settle_mid_ns | 2.977 | 1.486 | 2.504 | 7.172 |
| settle_full_ns | 2.974 | 2.728 | 3.325 | 9.681 |
| glitch_mid_lsb | 92.52 | 63.28 | 59.95 | 127.6 |
| vcas_settle_ns | 6.252 | 7.486 | 7.572 | 5.063 |


## For users

| corner | LSB uA | full scale uA | DNL max LSB | mid code LSB | output range V (1 %) | total current uA |
|---|---|---|---|---|---|---|
| tt | 1.872 | 118 | 0.0002466 | 0.0001253 | 0.9426 to 2.475 | 59.91 + 100 from vcc |
| ss_cold | 1.739 | 109.6 | 0.04666 | 0.03414 | 0.7868 to 2.316 | 55.64 + 87.27 from vcc |
| ss_hot | 1.949 | 122.8 | 0.02798 | 0.02052 | 0.9798 to 2.481 | 62.38 + 84.97 from vcc |
| ff_cold | 1.816 | 114.4 | 0.02117 | 0.01542 | 0.9483 to 2.501 | 58.1 + 117.5 from vcc |

- Codes: CMOS 0 / vddl, LSB first; the block holds its own code inverters. vddl current is leakage only (pA).
- The LSB follows the HBT and temperature corner (the table; rppd tracking removes most of the sheet-resistance corner). The bits switch the sinks' bases from vb, so the DAC loads vb only with its sinks' base currents.
- Settling after a code step is a few ns; at the major carry the output glitches by the figure `glitch_mid_lsb` (a doublet, both signs, within about 0.2 ns of the edge in the transient, then settled within the `settle_*` figures); change codes while the data are not needed, as the calibration loops do.
- Why the LSB moves with temperature: the cells run at 1/27 of the bias reference's current density, so a cell's emitter-resistor drop is 0.25 V plus the PTAT VT ln(density ratio); the tap DAC's cells run at the reference's density and its LSB holds within 0.5 %.
- Output range: the output cascode holds the current from the compliance figure up to vcc; above the upper figure its Vce passes 1.5 V (the conventions' limit), so keep the load nodes at level A (vcc - 0.15 to vcc - 0.35 V). Added capacitance on each load node: the figure `cout_ff` (one small cascode collector).

## Design failures
- Steering the current with sg13_lv nmos switches at the sinks' collectors had no headroom: with the gate at vddl = 1.14 V (ss_cold) the switch's source must stay near 0.6 V for the sink's Vce, which left about 0.54 V of Vgs, some 1 uA per 4 um of width. The bases are switched instead (drivers powered from vb); no MOS carries the DAC current.
- The kit's npn13G2 allows Nx up to 10: bits above Nx = 8 are parallel Nx = 8 devices on a common emitter.
- ngspice vectors of one analysis are not visible in the next plot: the LSB and the nominal node are kept as variables (`set`) for the later analyses.
- A cell of 8 units (the lower three bits at 1/8 to 1/2 of the cell's current density) gave 0.15 LSB of DNL and 0.09 LSB at the mid code at -40 C (PTAT part of the Vbe difference); a cell of 4 units gives under 0.06 LSB.
- The compliance sweep first started at 0.6 V and missed the 1 % point at ss_cold (below 0.6 V); it starts at 0.2 V.

## Not run
- No mismatch samples (the kit's mismatch corners were not used); no noise run; the real load blocks (slicer) are not in the bench, a resistive model stands in.
