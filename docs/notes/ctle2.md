# ctle2: second CTLE stage, and the ctle bench (both stages loaded by the buffer)

Schematic, ngspice. Same form as ctle1 with its own sizes: npn13G2 Nx=1 pair at 2 x 2.0 mA
(tails Nx=2, RE = 80 ohm), RL = 125 ohm, fixed 399 ohm between the emitters, resistor branches
of 2 x 922, 2 x 461, 2 x 231 ohm of rppd with 16/32/64 um sg13_hv_pmos (its emitters sit at 1.32 V
at tt and 1.42 V at ff_cold at rest), capacitor branches of Cu = 32/64/128 fF differential with
6/12/24 um sg13_lv_nmos at vss level (held by 26.2 kohm of rhigh). Each tail's collector reaches its
emitter through Rt = 50 ohm, which takes 0.1 V off the tail's Vce (below). The boost per code is
within 0.05 dB of ctle1's at codes 37 and 63 at tt, so both stages share one code map (c = rs + 8*cs,
boost rising with rs and cs). Non-inverting; output level A. Sizes that follow from a formula are
`.param` lines in the block, each with its formula.

## Designed poles and zeros (per stage, both stages alike)
A(s) = RL / (re + Z/2), Z = Rs || 1/(s Cs): zero at 1/(2 pi Rs Cs), about 46 GHz at code 0
(parasitic Cs only), 2.8 GHz at code 37, 1.3 GHz at code 63; pole at the zero times
(1 + Rs/(2 re)), above 25 GHz; output pole RL * C(out) near 30 GHz (ugbuf's input and 10 fF).
Per stage at tt (block benches): DC gain -1.7 to -2.0 dB (code 0) to -6.4 to -6.7 dB (code 63),
boost 0.4 to 0.7 dB (code 0) to 9.2 to 9.3 dB (code 63) at 5 GHz.

## Block bench (benches/blocks/ctle2.sp)
The chain of the ctle bench (rx_term, ctle1, ctle2, ugbuf with the summers' load, bias block, 100 ohm
source). The table sweeps ctle2's 64 codes with ctle1 at code 37: H2 = ctle2's differential output over
its differential input, DC gain, 5 GHz gain, boost, effective Rs = 2 (RL/A0 - Vt/I) and the input
capacitance of one input at 5 GHz ("table:" lines). The device check puts ctle1 at code 0 (its most DC
gain, the largest swing into ctle2: 0.63 to 0.72 Vppd at ctle2's input) and ctle2 at codes 0, 37, 63,
over a +-0.4 V differential DC sweep at the pads, and prints the worst Vce and Vbc of ctle2's four
npn13G2 and the largest voltage across two terminals of its sg13_lv_nmos.

Schematic, ngspice, uncommitted tree on top of c8d8db9:
`taskset -c 3 signoff sim benches/blocks.toml blk_ctle2 --corner tt,ss_hot,ss_cold,ff_cold -j 1`

| figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| ctle2_ivcc_ma | 4.076 | 3.83 | 4.261 | 4.279 |
| ctle2_out_cm_below_vcc_mv | 254.5 | 262.6 | 289 | 243.3 |
| ctle2_emitter_v_op | 1.317 | 1.241 | 1.083 | 1.423 |
| ctle2_vce_max_v | 1.191 | 1.101 | 1.247 | 1.315 |
| ctle2_vce_min_v | 0.659 | 0.6342 | 0.6526 | 0.6558 |
| ctle2_vbc_max_v | 0.3178 | 0.2894 | 0.2954 | 0.3464 |
| ctle2_lv_mos_max_v | 1.2 | 1.14 | 1.14 | 1.26 |

From the per-code table (DC / 5 GHz / boost in dB; input capacitance of one input at 5 GHz over the
64 codes):

| corner | code 0 | code 37 | code 63 | Cin fF | effective Rs ohm |
|---|---|---|---|---|---|
| tt | -1.74 / -1.29 / 0.44 | -4.55 / 0.67 / 5.22 | -6.37 / 2.87 / 9.24 | 5.3 to 8.5 | 279 to 495 |
| ss_hot | -2.35 / -1.89 / 0.46 | -4.99 / 0.94 / 5.93 | -6.65 / 2.96 / 9.61 | 6.9 to 11.8 | 302 to 512 |
| ss_cold | -2.32 / -1.76 / 0.57 | -4.88 / 1.26 / 6.14 | -6.44 / 3.43 / 9.87 | 5.4 to 9.0 | 301 to 499 |
| ff_cold | -1.14 / -0.65 / 0.48 | -4.14 / 0.31 / 4.45 | -6.13 / 2.46 / 8.59 | 4.4 to 6.7 | 259 to 480 |

Device check per corner (limits: Vce at most 1.4 V at ff_cold; Vbc at least 0.1 V under the corner's
saturation knee printed by the bias bench, 0.64 / 0.51 / 0.72 / 0.72 V; sg13_lv at most 1.32 V):

| corner | Vce max | Vce min | Vbc max (limit) | lv MOS max | current from vcc |
|---|---|---|---|---|---|
| tt | 1.191 V | 0.659 V | 0.318 V (0.54 V) | 1.20 V | 4.08 mA |
| ss_hot | 1.101 V | 0.634 V | 0.289 V (0.41 V) | 1.14 V | 3.83 mA |
| ss_cold | 1.247 V | 0.653 V | 0.295 V (0.62 V) | 1.14 V | 4.26 mA |
| ff_cold | 1.315 V (1.4 V) | 0.656 V | 0.346 V (0.62 V) | 1.26 V | 4.28 mA |

Each emitter follows its own base (the degeneration lies between the two emitters), so the tail's
Vce swings with ctle2's input. With its collector straight on the emitter, the tail reached 1.415 V at
ff_cold with ctle1 at code 0 and ctle2 at code 63, a pair of codes the ctle bench does not check; Rt
(50 ohm, the tail's 2 mA) brings it to 1.315 V. Over the 64 codes at the four corners the stage's
response moved by at most 0.006 dB at DC and 0.063 dB at 5 GHz (boost up by 0.01 to 0.07 dB), this
bench before and after the change.

## ctle bench (benches/ctle.sp)
rx_term and the bias block (100 uA reference); a 100 ohm differential source with its common mode on
vcm; ctle1 -> ctle2 -> ugbuf; ugbuf loaded by the os_dac stand-in (150 uA sinks, 10 fF) and two dfe_sum
main-pair inputs (npn13G2 bases, 1 mA split tails) with 10 fF of wire each. boost = |H(5 GHz)|/|H(1 MHz)|,
H from the pads to ctle2's output, with the buffer and its load connected. Codes swept: each stage's 64
codes with the other at 0 and at 63, and the 64 equal pairs (320 runs). Also printed at the codes of
least, middle (37/37) and most boost: DC and 5 GHz gains, the buffer's gain and bandwidth, the 1 dB
linear range at the pads, the compression at 800 mVppd, and the worst Vce of ctle1, ctle2 and ugbuf over
a +-0.4 V differential DC sweep at the pads.

Schematic, ngspice, uncommitted tree on top of c8d8db9:
`taskset -c 3 signoff sim signoff/ilinkctlerx.toml ctle --corner tt,ss_hot,ss_cold,ff_cold -j 1`

| figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| boost_min_db | 1.04 | 1.065 | 1.33 | 1.138 |
| boost_max_db | 18.52 | 19.12 | 19.64 | 17.33 |
| ctle_dc_gain_db_min | -3.7 | -4.958 | -5.083 | -2.444 |
| ctle_gain_5g_db_min | -2.66 | -3.892 | -3.753 | -1.306 |
| ctle_dc_gain_db_mid | -9.344 | -10.24 | -10.13 | -8.474 |
| ctle_gain_5g_db_mid | 1.1 | 1.569 | 2.18 | 0.449 |
| ctle_boost_db_mid | 10.44 | 11.81 | 12.31 | 8.923 |
| ctle_dc_gain_db_max | -13.09 | -13.64 | -13.25 | -12.6 |
| ctle_gain_5g_db_max | 5.425 | 5.475 | 6.39 | 4.72 |
| ctle_boost_db_max | 18.52 | 19.12 | 19.64 | 17.32 |
| ugbuf_gain_1m_db_mid | 0.3544 | -0.259 | 0.8116 | 0.7555 |
| ugbuf_bw_ghz_mid | 16.69 | 14.15 | 15.11 | 19.56 |
| chain_gain_5g_db_mid | 1.306 | 0.9541 | 2.751 | 1.227 |
| linear_1db_vppd_mv_min (not the 1 dB point: below) | 943.1 | 1056 | 1174 | 765.5 |
| linear_1db_vppd_mv_mid (not the 1 dB point) | 1370 | 1385 | 1435 | 1290 |
| linear_1db_vppd_mv_max (not the 1 dB point) | 1493 | 1511 | 1552 | 1442 |
| compression_800mvppd_db_min | -0.8715 | -0.7345 | -0.6731 | -1.394 |
| vce_min_v | 0.5808 | 0.5607 | 0.6663 | 0.573 |
| vce_max_v | 1.332 | 1.25 | 1.362 | 1.397 |
| ctle1_ivcc_ma | 5.162 | 4.806 | 5.405 | 5.472 |
| ctle2_ivcc_ma | 4.076 | 3.83 | 4.261 | 4.279 |
| ugbuf_ivcc_ma | 2.514 | 2.339 | 2.626 | 2.677 |
| ctle1_out_cm_below_vcc_mv | 257.8 | 263.4 | 293.3 | 249.1 |
| ctle2_out_cm_below_vcc_mv | 254.5 | 262.6 | 289 | 243.3 |
| ugbuf_out_cm_below_vcc_mv | 253.2 | 261.6 | 286.2 | 243.3 |

Rows ctle_boost_low (at most 4 dB) and ctle_boost_high (at least 12 dB): met, least boost 1.33 dB
(ss_cold), most boost 17.33 dB (ff_cold); at tt 1.04 / 18.52 dB. Codes: least boost ctle1 0 / ctle2 0,
most boost 63 / 63 at every corner; mid 37 / 37.
Linear range (1 dB compression of the low-frequency gain, at the pads): the linear_1db rows above are not that
point. The bench's line `let inlin = rr > 0.891` was read by ngspice as `let inlin = rr` with its output redirected
to a file named 0.891 (`>` in a command is redirection), so those figures were twice the largest input of the sweep
weighted by the gain ratio. With `gt` (benches/ctle.sp at 12e3580), in the ctle bench of the clean-clone `.ci/run`
at 47b6646 (schematic, the same chain): 0.84 Vppd at code 0/0 at tt, 0.90 at ss_hot, 0.97 at ss_cold, 0.70 at
ff_cold (-1.39 dB at 0.8 Vppd there in the run above: the code of least boost has the most DC gain and the least
degeneration); 1.36 Vppd or more at codes 37/37 and 1.52 or more at 63/63 at every corner (tt 1.42 / 1.60, ss_hot
1.38 / 1.68, ss_cold 1.46 / 1.66, ff_cold 1.36 / 1.52).

The ctle bench's `vce_max_v` reads ctle2's tails as v(ep) - v(et1), which since the change also holds
Rt's 0.1 V: its 1.397 V at ff_cold (codes 0/0) is not any device's Vce. The tail's own Vce is
v(xc2.tp) - v(xc2.et1), printed by the ctle2 block bench (at most 1.315 V); the largest real Vce in that
chain is ctle1's input device, 1.395 V (ctle1 block bench). The ctle bench prints no Vbc.

## Design failures
- A deck loop over 4096 codes lost its counters when each `ac` changed the current plot: the
  loop keeps its vectors in the const plot and passes each result through a string variable.
- `ac lin 2` returns one point in this ngspice: the benches use `ac lin 3 1e6 5e9`.
- The full 4096-code sweep needed gmin stepping at ss_hot and took about 20 minutes: the ctle bench
  sweeps 320 code pairs that hold both extremes.
- Output common mode at ss_cold is vcc - 0.29 V (resistors +10 %, tails up 5 % in the cold):
  inside the vcc - 0.2 to - 0.3 V window with little margin.
- ctle2's tails reached 1.415 V of Vce at ff_cold (ctle1 at code 0, ctle2 at 63); Rt added (see the
  design-failures log). ctle2 had no block bench; the chain's Vce was read only at equal code pairs.

Not run: mismatch, transient eye through the channel, extracted layout; the lv MOS check is DC only.
