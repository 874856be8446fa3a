# lvl_dac

6-bit offset-binary current DAC (ports `d0..d5 it_p it_n vb vddl vcc vss`) into the error slicer's trim nodes. Differential full scale +-300 uA (LSB 9.375 uA): I(p) - I(n) = (code - 32) x LSB, -32 LSB at code 0, +31 LSB at code 63; a higher code sinks more from the p output.

Each bit has one sink per output (npn13G2 with an rppd emitter resistor, base on vb through a driver); the code switches the bases (drivers are inverters powered from vb, code inverters on vddl), so each bit's current goes to one side or the other and the total is constant. A fixed sink of half an LSB on the n side makes the mid code zero (the steering alone gives +half an LSB there). The sinks of a side meet at the emitter of one npn13G2 cascode (base at 0.70 * vcc from an rhigh divider with 1 pF), whose collector is the output. Upper bits are unit cells of 4 x Iu (Iu = LSB/2) at one current density; the two lower bits are single devices at 1/4 and 1/2 of it.

## Bench
`benches/blocks/lvl_dac.sp`: vb from the real bias block (100 uA reference from vcc by an ideal current source); every code by a DC sweep of a code source whose bits are behavioural bench sources of 0 or vddl driving the block through 1 kohm with 10 fF. Each output through a 0 V ammeter into 300 ohm to vcc with 0.6 mA drawn by an ideal sink (the load block's own current) and 20 fF, so the output nodes sit at vcc - 0.18 to vcc - 0.27 V. A second copy at full code has its output on a swept source (compliance: lowest voltage at which the current is within 1 % of its value at the nominal node; upper limit: the voltage at which the output device's Vce reaches 1.5 V) and an AC source (output capacitance at 5 GHz). A transient steps the code 31 -> 32 (every bit toggles) and 32 -> 63; settling is the time to stay within 0.5 LSB, glitch the largest excursion from the final value after the first step, in LSB.

LSB, DNL and INL (endpoint fit) come from the measured transfer; full scale is the span from code 0 to the top code. `ivcc` is the block's own vcc current (the cascode divider); the output currents come from the load nodes.

Schematic, ngspice, through signoff with a development configuration (kind models, cells `bias lvl_dac`, this bench): `cd /work/main && taskset -c 4 signoff sim DEV.toml lvl_dac --corner CORNER`, CORNER = tt, ss_cold, ss_hot, ff_cold.

| figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| lsb_ua | 9.356 | 8.971 | 9.54 | 9.208 |
| full_scale_ua | 589.4 | 565.1 | 601 | 580.1 |
| i_code0_ua | -299.4 | -286.9 | -305.4 | -294.6 |
| i_codemax_ua | 290 | 278.2 | 295.6 | 285.5 |
| mid_diff_lsb | 0.0001238 | 0.0414 | 0.02889 | 0.01982 |
| mid_diff_signed_lsb | -0.0001238 | 0.0414 | -0.02889 | 0.01982 |
| dnl_max_lsb | 0.0009867 | 0.05666 | 0.03993 | 0.02771 |
| inl_max_lsb | 0.0008494 | 0.05279 | 0.03644 | 0.02402 |
| iout_total_max_ua | 299.4 | 287 | 305.4 | 294.6 |
| ivcc_max_ua | 10.26 | 6.771 | 10.41 | 12.08 |
| ivcc_min_ua | 10.24 | 6.756 | 10.36 | 12.07 |
| ivddl_max_ua | 0.0002735 | 2.119e-05 | 0.003259 | 0.0003582 |
| vout_min_v | 2.232 | 2.11 | 2.105 | 2.358 |
| vout_max_v | 2.32 | 2.195 | 2.195 | 2.445 |
| vce_min_v | 0.5734 | 0.4101 | 0.463 | 0.6722 |
| vce_max_v | 1.348 | 1.387 | 1.263 | 1.43 |
| vb_v | 1.04 | 1.132 | 0.9802 | 1.072 |
| vcas_v | 1.731 | 1.637 | 1.6 | 1.833 |
| vsum_v | 1.347 | 1.095 | 1.312 | 1.298 |
| compliance_lo_v | 0.7255 | 0.5241 | 0.7108 | 0.777 |
| compliance_hi_v | 2.408 | 2.25 | 2.354 | 2.461 |
| i_fullside_ua | 294.7 | 282.6 | 300.5 | 290.1 |
| cout_ff | 2.919 | 3.175 | 3.301 | 2.582 |
| settle_mid_ns | 1.108 | 1.357 | 0.6688 | 1.583 |
| settle_full_ns | 1.015 | 1.471 | 0.6996 | 1.527 |
| glitch_mid_lsb | 21.98 | 22.56 | 17.65 | 32.58 |


## For users

| corner | LSB uA | full scale uA | DNL max LSB | mid code LSB | output range V (1 %) | total current uA |
|---|---|---|---|---|---|---|
| tt | 9.356 | 589.4 | 0.0009867 | 0.0001238 | 0.7255 to 2.408 | 299.4 + 10.26 from vcc |
| ss_cold | 8.971 | 565.1 | 0.05666 | 0.0414 | 0.5241 to 2.25 | 287 + 6.771 from vcc |
| ss_hot | 9.54 | 601 | 0.03993 | 0.02889 | 0.7108 to 2.354 | 305.4 + 10.41 from vcc |
| ff_cold | 9.208 | 580.1 | 0.02771 | 0.01982 | 0.777 to 2.461 | 294.6 + 12.08 from vcc |

- Codes: CMOS 0 / vddl, LSB first; the block holds its own code inverters. vddl current is leakage only (pA).
- The LSB follows the HBT and temperature corner (the table; rppd tracking removes most of the sheet-resistance corner). The bits switch the sinks' bases from vb, so the DAC loads vb only with its sinks' base currents.
- Settling after a code step is a few ns; at the major carry the output glitches by the figure `glitch_mid_lsb` (a doublet, both signs, within about 0.2 ns of the edge in the transient, then settled within the `settle_*` figures); change codes while the data are not needed, as the calibration loops do.
- Why the LSB moves with temperature: the cells run at 1/5 of the bias reference's current density, so a cell's emitter-resistor drop is 0.25 V plus the PTAT VT ln(density ratio); the tap DAC's cells run at the reference's density and its LSB holds within 0.5 %.
- Output range: the output cascode holds the current from the compliance figure up to vcc; above the upper figure its Vce passes 1.5 V (the conventions' limit), so keep the load nodes at level A (vcc - 0.15 to vcc - 0.35 V). Added capacitance on each load node: the figure `cout_ff` (one small cascode collector).

## Design failures
- Steering the current with sg13_lv nmos switches at the sinks' collectors had no headroom: with the gate at vddl = 1.14 V (ss_cold) the switch's source must stay near 0.6 V for the sink's Vce, which left about 0.54 V of Vgs, some 1 uA per 4 um of width. The bases are switched instead (drivers powered from vb); no MOS carries the DAC current.
- The kit's npn13G2 allows Nx up to 10: bits above Nx = 8 are parallel Nx = 8 devices on a common emitter.
- ngspice vectors of one analysis are not visible in the next plot: the LSB and the nominal node are kept as variables (`set`) for the later analyses.
- A cell of 8 units (the lower three bits at 1/8 to 1/2 of the cell's current density) gave 0.15 LSB of DNL and 0.09 LSB at the mid code at -40 C (PTAT part of the Vbe difference); a cell of 4 units gives under 0.06 LSB.
- The compliance sweep first started at 0.6 V and missed the 1 % point at ss_cold (below 0.6 V); it starts at 0.2 V.

## Not run
- No mismatch samples (the kit's mismatch corners were not used); no noise run; the real load blocks (slicer) are not in the bench, a resistive model stands in.
