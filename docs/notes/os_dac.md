# os_dac

7-bit offset-binary current DAC (ports `d0..d6 iout_p iout_n vb vddl vcc vss`) into the unity-gain buffer (ugbuf) output loads. Differential full scale +-200 uA (LSB 3.125 uA): I(p) - I(n) = (code - 64) x LSB, -64 LSB at code 0, +63 LSB at code 127; a higher code sinks more from the p output.

Each bit has one sink per output (npn13G2 with an rppd emitter resistor, base on vb through a driver); the code switches the bases (drivers are inverters powered from vb, code inverters on vddl), so each bit's current goes to one side or the other and the total is constant. A fixed sink of half an LSB on the n side makes the mid code zero (the steering alone gives +half an LSB there). The sinks of a side meet at the emitter of one npn13G2 cascode (base at 0.70 * vcc from a 7.5 k / 17.5 k rppd divider with 0.25 pF, up within 1 % 5 to 8 ns after power-up: `vcas_settle_ns`), whose collector is the output. Upper bits are unit cells of 4 x Iu (Iu = LSB/2) at one current density; the two lower bits are single devices at 1/4 and 1/2 of it.

## Bench
`benches/blocks/os_dac.sp`: vb from the real bias block (100 uA reference from vcc by an ideal current source); every code by a DC sweep of a code source whose bits are behavioural bench sources of 0 or vddl driving the block through 1 kohm with 10 fF. Each output through a 0 V ammeter into 300 ohm to vcc with 0.6 mA drawn by an ideal sink (the load block's own current) and 20 fF, so the output nodes sit at vcc - 0.18 to vcc - 0.27 V. A second copy at full code has its output on a swept source (compliance: lowest voltage at which the current is within 1 % of its value at the nominal node; upper limit: the voltage at which the output device's Vce reaches 1.5 V) and an AC source (output capacitance at 5 GHz). A transient steps the code 63 -> 64 (every bit toggles) and 64 -> 127; settling is the time to stay within 0.5 LSB, glitch the largest excursion from the final value after the first step, in LSB.

LSB, DNL and INL (endpoint fit) come from the measured transfer; full scale is the span from code 0 to the top code. `ivcc` is the block's own vcc current (the cascode divider); the output currents come from the load nodes.

Schematic, ngspice: `signoff sim benches/blocks.toml blk_os_dac blk_trim_dac blk_lvl_dac --corner CORNER -j 3`, CORNER = tt, ss_cold, ss_hot, ff_cold, at commit 5e9ae8e (the divider of 7.5 k / 17.5 k into 0.25 pF).

| figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| lsb_ua | 3.12 | 2.927 | 3.228 | 3.039 |
| full_scale_ua | 396.3 | 371.7 | 410 | 386 |
| i_code0_ua | -199.7 | -187.3 | -206.6 | -194.5 |
| i_codemax_ua | 196.6 | 184.4 | 203.3 | 191.5 |
| mid_diff_lsb | 3.065e-05 | 0.03621 | 0.02275 | 0.0164 |
| mid_diff_signed_lsb | -3.065e-05 | 0.03621 | -0.02275 | 0.0164 |
| dnl_max_lsb | 0.0002108 | 0.04923 | 0.03111 | 0.02246 |
| inl_max_lsb | 0.000403 | 0.04773 | 0.02903 | 0.02114 |
| iout_total_max_ua | 199.7 | 187.3 | 206.7 | 194.5 |
| ivcc_max_ua | 100.2 | 87.37 | 85.36 | 117.6 |
| ivcc_min_ua | 100.2 | 87.37 | 85.34 | 117.6 |
| ivddl_max_ua | 0.0003198 | 2.525e-05 | 0.004439 | 0.0004267 |
| vout_min_v | 2.261 | 2.139 | 2.134 | 2.387 |
| vout_max_v | 2.32 | 2.195 | 2.195 | 2.445 |
| vce_min_v | 0.5758 | 0.4239 | 0.4997 | 0.6629 |
| vce_max_v | 1.331 | 1.364 | 1.208 | 1.427 |
| vb_v | 1.04 | 1.132 | 0.9802 | 1.072 |
| vcas_v | 1.749 | 1.662 | 1.659 | 1.836 |
| vsum_v | 1.357 | 1.113 | 1.351 | 1.296 |
| compliance_lo_v | 0.9093 | 0.7628 | 0.9349 | 0.922 |
| compliance_hi_v | 2.439 | 2.286 | 2.429 | 2.474 |
| i_fullside_ua | 198.1 | 185.9 | 205 | 193 |
| cout_ff | 3.302 | 3.606 | 3.576 | 3.057 |
| settle_mid_ns | 1.366 | 1.905 | 2.122 | 0.9018 |
| settle_full_ns | 4.1 | 2.957 | 4.538 | 2.158 |
| glitch_mid_lsb | 86.68 | 76.06 | 55.61 | 130 |
| vcas_settle_ns | 6.186 | 7.406 | 7.31 | 5.051 |


## For users

| corner | LSB uA | full scale uA | DNL max LSB | mid code LSB | output range V (1 %) | total current uA |
|---|---|---|---|---|---|---|
| tt | 3.12 | 396.3 | 0.0002108 | 3.065e-05 | 0.9093 to 2.439 | 199.7 + 100.2 from vcc |
| ss_cold | 2.927 | 371.7 | 0.04923 | 0.03621 | 0.7628 to 2.286 | 187.3 + 87.37 from vcc |
| ss_hot | 3.228 | 410 | 0.03111 | 0.02275 | 0.9349 to 2.429 | 206.7 + 85.36 from vcc |
| ff_cold | 3.039 | 386 | 0.02246 | 0.0164 | 0.922 to 2.474 | 194.5 + 117.6 from vcc |

- Codes: CMOS 0 / vddl, LSB first; the block holds its own code inverters. vddl current is leakage only (pA).
- The LSB follows the HBT and temperature corner (the table; rppd tracking removes most of the sheet-resistance corner). The bits switch the sinks' bases from vb, so the DAC loads vb only with its sinks' base currents.
- Settling after a code step is a few ns; at the major carry the output glitches by the figure `glitch_mid_lsb` (a doublet, both signs, within about 0.2 ns of the edge in the transient, then settled within the `settle_*` figures); change codes while the data are not needed, as the calibration loops do.
- Why the LSB moves with temperature: the cells run at 1/16 of the bias reference's current density, so a cell's emitter-resistor drop is 0.25 V plus the PTAT VT ln(density ratio); the tap DAC's cells run at the reference's density and its LSB holds within 0.5 %.
- Output range: the output cascode holds the current from the compliance figure up to vcc; above the upper figure its Vce passes 1.5 V (the conventions' limit), so keep the load nodes at level A (vcc - 0.15 to vcc - 0.35 V). Added capacitance on each load node: the figure `cout_ff` (one small cascode collector).

## Design failures
- Steering the current with sg13_lv nmos switches at the sinks' collectors had no headroom: with the gate at vddl = 1.14 V (ss_cold) the switch's source must stay near 0.6 V for the sink's Vce, which left about 0.54 V of Vgs, some 1 uA per 4 um of width. The bases are switched instead (drivers powered from vb); no MOS carries the DAC current.
- The kit's npn13G2 allows Nx up to 10: bits above Nx = 8 are parallel Nx = 8 devices on a common emitter.
- ngspice vectors of one analysis are not visible in the next plot: the LSB and the nominal node are kept as variables (`set`) for the later analyses.
- A cell of 8 units (the lower three bits at 1/8 to 1/2 of the cell's current density) gave 0.15 LSB of DNL and 0.09 LSB at the mid code at -40 C (PTAT part of the Vbe difference); a cell of 4 units gives under 0.06 LSB.
- The compliance sweep first started at 0.6 V and missed the 1 % point at ss_cold (below 0.6 V); it starts at 0.2 V.

## Not run
- No mismatch samples (the kit's mismatch corners were not used); no noise run; the real load blocks (ugbuf) are not in the bench, a resistive model stands in.
