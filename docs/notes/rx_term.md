# rx_term

Pad, ESD and the 100 ohm differential on-die termination (ports `pad_p pad_n vcm vcc vss`).

Each pad: `cpad_p` / `cpad_n` = 200 fF to vss (an explicit capacitor: the kit's bondpad model is an empty
placeholder), `diodevdd_2kv` and `diodevss_2kv` from the kit's ESD library (about 30 fF each), and a 50 ohm
rppd resistor (w = 20 um, l = 3.58 um, heads included) to `vcm`. A 52 x 52 um MIM capacitor (about 4 pF) from
vcm to vss is the termination's common-mode AC ground beside the bias block's 3.7 pF. rppd was chosen over
rsil for its corner spread (+-10 % against +-14 %) and temperature coefficient (170 against 3100 ppm/K).
The block draws no current; the pads sit at vcm.

## Bench
`benches/blocks/rx_term.sp`: a 100 ohm differential port (two AC sources of +-0.5 V through 50 ohm, DC at
0.86 * vdd), vcm from the real bias block, Sdd11 = 2 Vd - 1, 10 MHz to 10 GHz in 10 MHz steps; a second copy on
an ideal vcm takes 1 mA into one pad to read the leg's resistance. The block alone: the CTLE's input
capacitance is added by the first CTLE stage's bench.

Schematic, ngspice, uncommitted tree on top of c8d8db9:
`taskset -c 3 signoff sim benches/blocks.toml blk_rx_term --corner tt,ss_hot,ss_cold,ff_cold -j 1`

| figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| rterm_ohm | 50.01 | 55.39 | 54.4 | 45.18 |
| vpad_dc_v | 2.15 | 2.043 | 2.043 | 2.257 |
| sdd11_5g_db | -14.23 | -13.49 | -13.77 | -14.44 |
| sdd11_max_db | -8.681 | -8.178 | -8.382 | -9.069 |
| sdd11_max_to_5g_db | -14.23 | -13.49 | -13.77 | -14.44 |
| zdiff_10meg_ohm | 100 | 110.8 | 108.8 | 90.36 |
| zdiff_5g_ohm | 92.96 | 101.2 | 99.98 | 85.15 |

`sdd11_max_db` is the worst point from 10 MHz to 10 GHz (at 10 GHz); `sdd11_max_to_5g_db` the worst up to
5 GHz, the specification's band. Supply current: none (ESD diodes reverse biased).

Notes for users:
- The resistor's corner and temperature spread (45 to 55 ohm) sets the low-frequency return loss
  (about -20 dB at the extremes); the 200 fF pad plus about 60 fF of ESD and 7 fF of resistor set it at 5 GHz.
  Room for the CTLE's input and wiring: with 100 fF more on each pad (this bench plus two capacitors, run
  locally) Sdd11 at 5 GHz reads -11.5 dB at tt and -10.9 dB at ss_hot; with 150 fF, -10.4 and -9.9 dB. About
  140 fF a side is left at the slow hot corner.
- No HBT in the block.

Sizes that follow from a formula are `.param` lines in the block: the resistor's length from 50 ohm and the
kit's fit, the MIM side from 4 pF (the values are those used before; the figures above did not move).

## Design failures
- The first Sdd11 sweep (50 points a decade) had no point at 5 GHz, so the worst value "to 5 GHz" read
  below the value at 5 GHz; the sweep is now linear in 10 MHz steps.

## Not run
- No mismatch samples, no large-signal (ESD clamp) run, no ESD event simulation.
