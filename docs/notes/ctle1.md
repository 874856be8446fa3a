# ctle1: first CTLE stage

Schematic, ngspice. The first RC-degenerated npn13G2 pair behind the pads; the block with the
lowest input capacitance (it sets the return loss with the 200 fF pad and the ESD).

## Circuit
- npn13G2 Nx=1 pair, one tail per side (Nx=2, base on vb, RE = 58 ohm: 2.5 mA each side),
  resistor loads RL = 100 ohm to vcc. in_p's device drives out_n: non-inverting.
- Between the emitters: a fixed 330 ohm rppd, three switched resistor branches (R/2,
  sg13_hv_pmos, R/2: 1220/610/305 ohm of rppd with 20/40/80 um PMOS) and three switched capacitor
  branches (two cap_cmim of 2C in series, 2C = 80/160/320 fF, with an sg13_lv_nmos of 8/16/32 um
  between them, its nodes held at vss by 20 kohm rhigh).
- Why these switches: the emitters sit at vcm - Vbe, 1.2 V at tt and up to 1.35 V at ff_cold,
  above the sg13_lv limit, and an NMOS gated at vddl can't pass that level. The resistor
  switches are sg13_hv_pmos (gate on the code, 0 = closed), about 12 kohm*um at Vgs = -1.3 V,
  counted in each branch. The capacitor branches are DC-isolated, so their switches sit at vss
  and are small sg13_lv_nmos (gate on the code, vddl = closed).
- Code map (stage code c = rs + 8*cs): a higher rs opens resistor branches (more Rs, less DC
  gain, lower zero); a higher cs adds capacitance. Boost rises with both.
- Designed poles and zeros: A(s) = RL / (re + Z/2), Z = Rs || 1/(s Cs). Effective Rs (from the
  DC gain) 230 ohm (rs = 0) to 413 ohm (rs = 7); Cs about 15 fF of parasitics plus 40 fF per cs
  step. Zero 1/(2 pi Rs Cs): about 46 GHz at code 0 (no effective zero), 2.8 GHz at code 37,
  1.3 GHz at code 63; pole at the zero times (1 + Rs/(2 re)), above 25 GHz; output pole
  RL * C(out) near 30 GHz with ctle2's input and 10 fF of wire.
- Input capacitance of one input at 5 GHz: 5.7 to 9.3 fF over the codes (tt).
- Output common mode vcc - 0.26 V at tt (vcc - 0.25 to - 0.29 V over the corners).

## Bench (benches/blocks/ctle1.sp)
rx_term, 100 ohm differential source, bias block from 100 uA; ctle1's 64 codes swept with ctle2
at code 37 and the buffer with the summers' load behind it. Prints current, output common mode,
the operating-point Vce, and a table (lines "table:") of DC gain, 5 GHz gain, boost, effective
Rs and input capacitance per code.

Command: `taskset -c 5 signoff sim <dev configuration> ctle1 --corner C`
(schematic, ngspice), C = tt, ss_cold, ss_hot, ff_cold.

| corner | ivcc mA | out cm below vcc mV | code 0: dc / 5G / boost dB | code 37 | code 63 |
|---|---|---|---|---|---|
| tt | 5.16 | 258 | -1.97 / -1.31 / 0.66 | -4.80 / 0.43 / 5.23 | -6.72 / 2.54 / 9.26 |
| ss_cold | 5.40 | 293 | -2.79 / -1.95 / 0.84 | -5.27 / 0.93 / 6.19 | -6.81 / 2.95 / 9.76 |
| ss_hot | 4.80 | 263 | -2.64 / -1.96 / 0.68 | -5.28 / 0.63 / 5.90 | -7.01 / 2.51 / 9.52 |
| ff_cold | 5.47 | 249 | -1.31 / -0.60 / 0.70 | -4.34 / 0.14 / 4.48 | -6.48 / 2.23 / 8.71 |

The chain's figures (both stages, linear range, worst Vce over 0.8 Vppd) are in the ctle bench,
whose note is in the ctle2 document; the return loss is in the frontend bench:

| figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| sdd11_max_db_min | -14.02 | -13.57 | -13.28 | -14.25 |
| sdd11_max_db_mid | -13.97 | -13.49 | -13.17 | -14.26 |
| sdd11_max_db_max | -13.92 | -13.44 | -13.11 | -14.24 |
| sdd11_max_db | -13.92 | -13.44 | -13.11 | -14.24 |

Command: `taskset -c 5 signoff sim <dev configuration> frontend --corner C`.

## Design failures
- First sizing gave a DC gain of -10 to -21 dB for both stages and at most -0.7 dB at 5 GHz: Rs
  too large (560 ohm fixed). Fix: fixed 330 ohm, branches scaled down, Cs scaled up.
- sg13_hv_pmos switches are weak (1.2 kohm at 10 um): the resistor branches carry their switch
  as a third of their resistance; Ron's spread over the corners moves the DC gain by under 1 dB.
- vb from a fixed 1.04 V source would leave the tails 40 % low at -40 C: the benches use the bias
  block itself.

Not run: mismatch, transient eye, extracted layout (the stage is not drawn yet).
