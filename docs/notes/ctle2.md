# ctle2: second CTLE stage, and the ctle bench (both stages loaded by the buffer)

Schematic, ngspice. Same form as ctle1 with its own sizes: npn13G2 Nx=1 pair at 2 x 2.0 mA
(tails Nx=2, RE = 80 ohm), RL = 125 ohm, fixed 400 ohm between the emitters, resistor branches
1850/925/463 ohm of rppd with 16/32/64 um sg13_hv_pmos (its emitters sit at 1.32 V at tt and
up to 1.45 V at ff_cold), capacitor branches of Cu = 32/64/128 fF differential with 6/12/24 um
sg13_lv_nmos at vss level. Rs*Cs products match ctle1's, so both stages share one code map
(c = rs + 8*cs, boost rising with rs and cs). Non-inverting; output level A.

## Designed poles and zeros (per stage, both stages alike)
A(s) = RL / (re + Z/2), Z = Rs || 1/(s Cs): zero at 1/(2 pi Rs Cs), about 46 GHz at code 0
(parasitic Cs only), 2.8 GHz at code 37, 1.3 GHz at code 63; pole at the zero times
(1 + Rs/(2 re)), above 25 GHz; output pole RL * C(out) near 30 GHz (ugbuf's input and 10 fF).
Per stage: DC gain -2 dB (code 0) to -6.7 dB (code 63), boost 0.6 to 9.3 dB at 5 GHz.

## ctle bench (benches/ctle.sp)
rx_term (blocks/rx_term.sp) and the bias block (blocks/bias.sp, 100 uA reference); a 100 ohm
differential source with its common mode on vcm; ctle1 -> ctle2 -> ugbuf; ugbuf loaded by the
os_dac stand-in (150 uA sinks, 10 fF) and two dfe_sum main-pair inputs (npn13G2 bases, 1 mA
split tails) with 10 fF of wire each. boost = |H(5 GHz)|/|H(1 MHz)|, H from the pads to ctle2's
output, with the buffer and its load connected. Codes swept: each stage's 64 codes with the other
at 0 and at 63, and the 64 equal pairs (320 runs; the sweep of all 4096 ran at tt and ss_cold
with the same extremes, 1.03/18.50 dB and 1.32/19.62 dB, and was dropped because at ss_hot every
operating point needs gmin stepping, about 20 minutes for 4096). Also printed at the codes of
least, middle (37/37) and most boost: DC and 5 GHz gains, the buffer's gain and bandwidth, the
1 dB linear range at the pads, the compression at 800 mVppd, and the worst Vce of every npn13G2
of ctle1, ctle2 and ugbuf over a +-0.4 V differential DC sweep at the pads.

Command: `taskset -c 5 signoff sim <dev configuration> ctle --corner C`
(schematic, ngspice), C = tt, ss_cold, ss_hot, ff_cold.

| figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| boost_min_db | 1.03 | 1.324 | 1.065 | 1.126 |
| boost_max_db | 18.49 | 19.62 | 19.1 | 17.29 |
| ctle_dc_gain_db_min | -3.709 | -5.116 | -4.998 | -2.438 |
| ctle_gain_5g_db_min | -2.679 | -3.792 | -3.933 | -1.312 |
| ctle_dc_gain_db_mid | -9.349 | -10.14 | -10.26 | -8.469 |
| ctle_gain_5g_db_mid | 1.06 | 2.142 | 1.533 | 0.409 |
| ctle_boost_db_mid | 10.41 | 12.29 | 11.8 | 8.878 |
| ctle_dc_gain_db_max | -13.09 | -13.25 | -13.65 | -12.6 |
| ctle_gain_5g_db_max | 5.398 | 6.367 | 5.453 | 4.688 |
| ugbuf_gain_1m_db_mid | 0.3622 | 0.8148 | -0.2502 | 0.7631 |
| ugbuf_bw_ghz_mid | 16.71 | 15.12 | 14.16 | 19.58 |
| chain_gain_5g_db_mid | 1.274 | 2.717 | 0.9278 | 1.194 |
| linear_1db_vppd_mv_min | 946.7 | 1177 | 1074 | 769.5 |
| linear_1db_vppd_mv_mid | 1374 | 1439 | 1412 | 1293 |
| linear_1db_vppd_mv_max | 1498 | 1561 | 1537 | 1443 |
| compression_800mvppd_db_min | -0.8618 | -0.6807 | -0.7131 | -1.37 |
| vce_min_v | 0.5807 | 0.667 | 0.5606 | 0.5724 |
| vce_max_v | 1.339 | 1.369 | 1.273 | 1.395 |
| ctle1_ivcc_ma | 5.161 | 5.403 | 4.803 | 5.473 |
| ctle2_ivcc_ma | 4.095 | 4.28 | 3.846 | 4.302 |
| ugbuf_ivcc_ma | 2.532 | 2.645 | 2.353 | 2.699 |
| ctle1_out_cm_below_vcc_mv | 257.7 | 293.2 | 263.2 | 249.2 |
| ctle2_out_cm_below_vcc_mv | 255.6 | 290.4 | 263.7 | 244.6 |
| ugbuf_out_cm_below_vcc_mv | 254.6 | 287.7 | 262.7 | 244.8 |

Codes: least boost ctle1 0 / ctle2 0, most boost 63 / 63 at every corner; mid 37 / 37.
Linear range (1 dB compression of the low-frequency gain, at the pads): 0.95 Vppd at code 0/0
at tt, 0.77 Vppd at ff_cold (-1.37 dB at 0.8 Vppd there: the code of least boost has the most
DC gain and the least degeneration); 1.29 Vppd or more at codes 37/37 and 63/63 at every corner.
After the channel the low-frequency swing is about 0.7 Vppd, inside every figure.
Currents from vcc: ctle2 4.10 mA at tt (ctle1 5.16, ugbuf 2.53 plus the os_dac's 0.3 through
its loads).

## Design failures
- A deck loop over 4096 codes lost its counters when each `ac` changed the current plot: the
  loop keeps its vectors in the const plot and passes each result through a string variable.
- `ac lin 2` returns one point in this ngspice: the bench uses `ac lin 3 1e6 5e9`.
- At ss_hot each operating point needs gmin stepping: the full 4096-code sweep took about 20
  minutes, so the bench sweeps 320 code pairs that hold both extremes.
- Output common mode at ss_cold is vcc - 0.29 V (resistors +10 %, tails up 5 % in the cold):
  inside the vcc - 0.2 to - 0.3 V window with little margin.

Not run: mismatch, transient eye through the channel, extracted layout.
