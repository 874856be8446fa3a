# ctle1: first CTLE stage

Schematic, ngspice. The first RC-degenerated npn13G2 pair behind the pads; the block with the
lowest input capacitance (it sets the return loss with the 200 fF pad and the ESD).

## Circuit
- npn13G2 Nx=1 pair, one tail per side (Nx=2, base on vb, RE = 58 ohm: 2.5 mA each side),
  resistor loads RL = 100 ohm to vcc. in_p's device drives out_n: non-inverting.
- Between the emitters: a fixed 329 ohm rppd, three switched resistor branches (R/2,
  sg13_hv_pmos, R/2: 2 x 608, 2 x 304, 2 x 152 ohm of rppd with 20/40/80 um PMOS) and three switched
  capacitor branches (two cap_cmim of 2C in series, 2C = 80/160/320 fF, with an sg13_lv_nmos of
  8/16/32 um between them, its nodes held at vss by 26.2 kohm of rhigh, w = 0.5 um, l = 8 um).
- Why these switches: the emitters sit at vcm - Vbe, 1.20 V at tt and 1.29 V at ff_cold at rest
  (about 0.2 V more at the peak of 0.8 Vppd at the pads), above the sg13_lv limit, and an NMOS gated
  at vddl can't pass that level. The resistor switches are sg13_hv_pmos (gate on the code,
  0 = closed), about 12 kohm*um at Vgs = -1.3 V, counted in each branch. The capacitor branches are
  DC-isolated, so their switches sit at vss and are small sg13_lv_nmos (gate on the code, vddl =
  closed); at DC their largest terminal voltage is the gate's vddl (1.26 V at ff_cold).
- Code map (stage code c = rs + 8*cs): a higher rs opens resistor branches (more Rs, less DC
  gain, lower zero); a higher cs adds capacitance. Boost rises with both.
- Designed poles and zeros: A(s) = RL / (re + Z/2), Z = Rs || 1/(s Cs). Rs of the resistors alone
  150 ohm (rs = 0) to 329 ohm (rs = 7); the effective Rs from the DC gain, 2 (RL/A0 - Vt/I), reads
  230 to 413 ohm at tt because it also holds both devices' emitter-side resistance. Cs about 15 fF of
  parasitics plus 40 fF per cs step. Zero 1/(2 pi Rs Cs): about 46 GHz at code 0 (no effective zero),
  2.8 GHz at code 37, 1.3 GHz at code 63; pole at the zero times (1 + Rs/(2 re)), above 25 GHz;
  output pole RL * C(out) near 30 GHz with ctle2's input and 10 fF of wire.
- Sizes that follow from a formula are `.param` lines in the block (resistor lengths from R and the
  kit's rppd fit, RE from (vb - Vbe)/I, MIM sides from 2C); the values are those of the sizing before,
  so the response per code is unchanged (largest change over the 64 codes at the four corners
  0.003 dB, from the bias block's and the buffer's changes).

## Bench (benches/blocks/ctle1.sp)
rx_term, 100 ohm differential source, bias block from 100 uA; ctle1's 64 codes swept with ctle2
at code 37 and the buffer with the summers' load behind it. Prints current, output common mode,
the operating-point Vce and emitter level, a table (lines "table:") of DC gain, 5 GHz gain, boost,
effective Rs and input capacitance per code, and a device check: ctle1 at codes 0, 37, 63 over a
+-0.4 V differential DC sweep at the pads (0.8 Vppd EMF across the termination; 0.76 to 0.84 Vppd at
the pads with the corner's termination), worst Vce, Vbc of its four npn13G2 and the largest voltage
across two terminals of its sg13_lv_nmos.

Schematic, ngspice, uncommitted tree on top of c8d8db9:
`taskset -c 3 signoff sim benches/blocks.toml blk_ctle1 --corner tt,ss_hot,ss_cold,ff_cold -j 1`

| figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| ctle1_ivcc_ma | 5.162 | 4.806 | 5.405 | 5.472 |
| ctle1_out_cm_below_vcc_mv | 257.8 | 263.4 | 293.3 | 249.1 |
| ctle1_vce_pair_v_op | 1.038 | 0.964 | 1.063 | 1.09 |
| ctle1_vce_tail_v_op | 1.055 | 0.9962 | 0.8481 | 1.139 |
| ctle1_emitter_v_op | 1.204 | 1.148 | 1.018 | 1.286 |
| ctle1_vce_max_v | 1.333 | 1.25 | 1.362 | 1.395 |
| ctle1_vce_min_v | 0.7336 | 0.6738 | 0.6865 | 0.7772 |
| ctle1_vbc_max_v | 0.2772 | 0.2987 | 0.3305 | 0.247 |
| ctle1_lv_mos_max_v | 1.2 | 1.14 | 1.14 | 1.26 |

From the per-code table (DC / 5 GHz / boost in dB; input capacitance of one input at 5 GHz over the
64 codes):

| corner | code 0 | code 37 | code 63 | Cin fF | effective Rs ohm |
|---|---|---|---|---|---|
| tt | -1.96 / -1.30 / 0.65 | -4.79 / 0.43 / 5.22 | -6.72 / 2.54 / 9.26 | 5.7 to 9.3 | 230 to 413 |
| ss_hot | -2.60 / -1.94 / 0.66 | -5.25 / 0.63 / 5.88 | -7.00 / 2.52 / 9.52 | 7.4 to 12.8 | 249 to 427 |
| ss_cold | -2.76 / -1.93 / 0.82 | -5.25 / 0.93 / 6.17 | -6.81 / 2.95 / 9.76 | 5.8 to 9.8 | 254 to 417 |
| ff_cold | -1.31 / -0.60 / 0.70 | -4.34 / 0.14 / 4.48 | -6.48 / 2.23 / 8.71 | 4.7 to 7.3 | 212 to 401 |

Device check per corner (limits: Vce at most 1.4 V at ff_cold; Vbc at least 0.1 V under the corner's
saturation knee printed by the bias bench, 0.64 / 0.51 / 0.72 / 0.72 V; sg13_lv at most 1.32 V):

| corner | Vce max | Vce min | Vbc max (limit) | lv MOS max | current from vcc |
|---|---|---|---|---|---|
| tt | 1.333 V | 0.734 V | 0.277 V (0.54 V) | 1.20 V | 5.16 mA |
| ss_hot | 1.250 V | 0.674 V | 0.299 V (0.41 V) | 1.14 V | 4.81 mA |
| ss_cold | 1.362 V | 0.687 V | 0.331 V (0.62 V) | 1.14 V | 5.41 mA |
| ff_cold | 1.395 V (1.4 V) | 0.777 V | 0.247 V (0.62 V) | 1.26 V | 5.47 mA |

The largest Vce is an input device at code 0 (the most DC gain) at the peak of the sweep: its base
0.19 V low and its collector near vcc. It meets the 1.4 V limit with 5 mV to spare, at the
transmitter's whole 0.8 Vppd with no channel; through the specified channel the pads see less
at low frequency. There is no size in ctle1 that lowers it without moving the response or
the common mode vcm = vcc - 0.35 V of the blocks-and-ports conventions: this margin is small and is
left as it is. The tails stay at or under 1.29 V (a copy of the chain deck outside the repository).

The chain's figures (both stages, linear range, worst Vce over 0.8 Vppd) are in the ctle bench,
whose note is in the ctle2 document; the return loss is in the frontend bench. Both sign-off benches,
schematic, ngspice, uncommitted tree on top of c8d8db9:
`taskset -c 3 signoff sim signoff/ilinkctlerx.toml frontend --corner tt,ss_hot,ss_cold,ff_cold -j 1`

| figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| sdd11_max_db_min | -14.01 | -13.27 | -13.57 | -14.25 |
| sdd11_max_db_mid | -13.97 | -13.16 | -13.49 | -14.26 |
| sdd11_max_db_max | -13.92 | -13.1 | -13.44 | -14.24 |
| sdd11_max_db | -13.92 | -13.1 | -13.44 | -14.24 |

Return loss (row return_loss, at most -10 dB): met, worst -13.10 dB at ss_hot.

## Design failures
- First sizing gave a DC gain of -10 to -21 dB for both stages and at most -0.7 dB at 5 GHz: Rs
  too large (560 ohm fixed). Fix: fixed 330 ohm, branches scaled down, Cs scaled up.
- sg13_hv_pmos switches are weak (1.2 kohm at 10 um): the resistor branches carry their switch
  as a third of their resistance; Ron's spread over the corners moves the DC gain by under 1 dB.
- vb from a fixed 1.04 V source would leave the tails 40 % low at -40 C: the benches use the bias
  block itself.
- The header called the rhigh resistors about 20 kohm; they are 26.2 kohm (w = 0.5 um, l = 8 um).
- The bench printed only the operating-point Vce; it now sweeps 0.8 Vppd at three codes and prints the
  worst Vce and Vbc and the lv MOS voltage.

Not run: mismatch, transient eye, extracted layout (the stage is not drawn yet); the lv MOS check is DC
only (the signal that reaches the switch nodes through the branch capacitors is not in it).
