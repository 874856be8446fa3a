# tap_dac

6-bit current DAC for the DFE tap weight h1 (ports `d0..d5 itap vb vddl vcc vss`): sinks code x LSB from the tail of a dfe_sum tap pair, 0 at code 0 to 1.5 mA at code 63, monotonic. Unused current is switched off, not steered to vcc (the block's current is code x LSB; the tap pair's common mode moves with the code, which the summer sees). Each bit is an npn13G2 sink with rppd emitter resistors, collector on itap, base switched by a driver powered from vb; upper bits are cells of 4 x LSB at one current density, the two lower bits single devices at 1/4 and 1/2 of it. No cascode: the sinks' Vce is itap - 0.29 V. `vcc` is not used.

## Bench
`benches/blocks/tap_dac.sp`: vb from the real bias block (100 uA reference from vcc by an ideal current source); every code by a DC sweep of a code source whose bits are behavioural bench sources of 0 or vddl driving the block through 1 kohm with 10 fF. The load is a tap pair: two npn13G2 Nx=1 with bases at vcc - 0.2 V and collectors on vcc through 150 ohm, so itap sits near 1.45 V (1.25 V at ss_cold). A second copy at full code has its output on a swept source (compliance: lowest voltage at which the current is within 1 % of its value at the nominal node; upper limit: the voltage at which the output device's Vce reaches 1.5 V) and an AC source (output capacitance at 5 GHz). A transient steps the code 31 -> 32 and 32 -> 63; settling is the time to stay within 0.5 LSB, glitch the largest excursion from the final value after the first step, in LSB.

LSB, DNL and INL (endpoint fit) come from the measured transfer; full scale is the span from code 0 to the top code. `ivcc` is the block's own vcc current (none); the output current comes from the tap node.

Schematic, ngspice, through signoff with a development configuration (kind models, cells `bias tap_dac`, this bench): `taskset -c 4 signoff sim DEV.toml tap_dac --corner CORNER`, CORNER = tt, ss_cold, ss_hot, ff_cold.

| figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| lsb_ua | 23.85 | 23.76 | 23.77 | 23.86 |
| full_scale_ua | 1502 | 1497 | 1497 | 1503 |
| i_code0_ua | 3.478e-05 | 2.95e-05 | 0.001068 | 3.415e-05 |
| i_codemax_ua | 1502 | 1497 | 1497 | 1503 |
| min_step_ua | 23.81 | 22.96 | 22.64 | 23.47 |
| dnl_max_lsb | 0.02039 | 0.08443 | 0.0474 | 0.05721 |
| inl_max_lsb | 0.01556 | 0.06825 | 0.04398 | 0.03808 |
| iout_total_max_ua | 1502 | 1497 | 1497 | 1503 |
| ivcc_max_ua | 0 | 0 | 0 | 0 |
| ivcc_min_ua | 0 | 0 | 0 | 0 |
| ivddl_max_ua | 0.0002728 | 2.28e-05 | 0.003482 | 0.0003849 |
| vout_min_v | 1.438 | 1.249 | 1.379 | 1.523 |
| vout_max_v | 1.925 | 1.639 | 1.911 | 1.897 |
| vce_min_v | 1.148 | 0.9442 | 1.046 | 1.268 |
| vce_max_v | 1.186 | 0.9758 | 1.098 | 1.297 |
| vb_v | 1.04 | 1.132 | 0.9801 | 1.072 |
| vce_off_max_v | 1.925 | 1.639 | 1.911 | 1.897 |
| compliance_lo_v | 0.3527 | 0.3476 | 0.4171 | 0.3063 |
| compliance_hi_v | 1.752 | 1.773 | 1.781 | 1.725 |
| i_fullside_ua | 1503 | 1498 | 1499 | 1503 |
| cout_ff | 65.37 | 67.65 | 74.39 | 56.21 |
| settle_mid_ns | 0.2538 | 1.706 | 0.9672 | 1.757 |
| settle_full_ns | 3.256 | 3.227 | 2.929 | 2.15 |
| glitch_mid_lsb | 31.85 | 29.45 | 30.34 | 33.71 |


## For users

| corner | LSB uA | full scale uA | DNL max LSB | mid code LSB | output range V (1 %) | total current uA |
|---|---|---|---|---|---|---|
| tt | 23.85 | 1502 | 0.02039 | - | 0.3527 to 1.752 | 1502 |
| ss_cold | 23.76 | 1497 | 0.08443 | - | 0.3476 to 1.773 | 1497 |
| ss_hot | 23.77 | 1497 | 0.0474 | - | 0.4171 to 1.781 | 1497 |
| ff_cold | 23.86 | 1503 | 0.05721 | - | 0.3063 to 1.725 | 1503 |

- Codes: CMOS 0 / vddl, LSB first; the block holds its own code inverters. vddl current is leakage only (pA).
- The LSB follows the HBT and temperature corner (the table; rppd tracking removes most of the sheet-resistance corner). The bits switch the sinks' bases from vb, so the DAC loads vb only with its sinks' base currents.
- Settling after a code step is a few ns; at the major carry the output glitches by the figure `glitch_mid_lsb` (a doublet, both signs, within about 0.2 ns of the edge in the transient, then settled within the `settle_*` figures); an LMS update at the major carry during data disturbs about one symbol's summer current.
- Output range: the sinks hold the current down to the compliance figure; above the upper figure the largest sink's Vce passes 1.5 V. With code 0 the node is pulled by nothing and floats up to the tap pair's level (`vce_off_max_v`, an off device with its base held at vss). Capacitance on itap: `cout_ff`.

## Design failures
- Steering the current with sg13_lv nmos switches at the sinks' collectors had no headroom: with the gate at vddl = 1.14 V (ss_cold) the switch's source must stay near 0.6 V for the sink's Vce, which left about 0.54 V of Vgs, some 1 uA per 4 um of width. The bases are switched instead (drivers powered from vb); no MOS carries the DAC current.
- The kit's npn13G2 allows Nx up to 10: bits above Nx = 8 are parallel Nx = 8 devices on a common emitter.
- ngspice vectors of one analysis are not visible in the next plot: the LSB and the nominal node are kept as variables (`set`) for the later analyses.

## Not run
- No mismatch samples (the kit's mismatch corners were not used); no noise run; the real load blocks (dfe_sum) are not in the bench, a resistive model stands in.
