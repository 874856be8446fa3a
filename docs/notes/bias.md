# bias

Tail-bias line `vb` and input common mode `vcm` for the slice (ports `iref vb vcm vcc vddl vss`).

- **vb** = Vbe(npn13G2 Nx=1 at 100 uA) + 0.25 V. A reference npn13G2 (Nx=1) with 2.5 kohm rppd in its
  emitter takes the 100 uA forced into `iref`; an npn13G2 (Nx=2) emitter follower q2 from its collector node
  drives `vb` (beta helper), so the tails' base currents come from vcc through the follower. A 5 kohm
  resistor in the reference's collector keeps its Vce at Vbe1 + Vbe2 - 0.5 V; a 10 kohm bleed keeps the
  follower on with no load; 0.5 pF on the `iref` node is the loop's dominant pole; 2.2 pF of MIM decouples `vb`.
- **q2's collector**: 500 ohm to vcc, and 8 kohm from the collector node to vss. The 0.3 mA of that resistor and
  the 0.1 mA bleed drop 0.2 V across the 500 ohm with no load, so q2's Vce is vcc - vb - 0.2 V (1.34 V at
  ff_cold); a load of 0.5 mA on vb adds only 0.25 V of drop (q2 keeps 0.80 V at ss_cold).
- **vcm** = 0.86 * vcc from an rppd divider (350 ohm / 2.15 kohm, 1 mA, Thevenin 300 ohm), decoupled by 3.7 pF
  of MIM plus rx_term's 4 pF.
- **iref**: the node sits at vb + Vbe(q2), 1.65 V (ss_hot) to 1.98 V (ss_cold). The reference source has
  vcc - v(iref) of headroom: at least 0.35 V, at ss_cold with 0.5 mA more on vb (0.64 V at tt).
- A tail (npn13G2, base on vb, RE rppd) carries I = (vb - Vbe(I))/RE; RE = 160 ohm gives 1 mA. Because the
  reference's 2.5 kohm and every RE are rppd, a tail's current does not follow the sheet-resistance corner.
- Sizes that follow from a formula are `.param` lines in the block, each with its formula (resistor length from
  R and the kit's rppd fit, MIM side from C).
- `vddl` is not used.

## Device limits used in these notes
npn13G2: Vce at most 1.4 V at ff_cold (BVCEO), and out of saturation: Vbc at least 0.1 V below the
saturation knee of the kit's device at the same corner. The knee is printed by this block's bench
(`npn_knee_vbc_v`): one npn13G2 Nx=1 with its Vbe set for 1 mA at Vce = 1 V, Vce swept; the knee is the Vbc
at which Ic falls 1 % below the straight line through its values at Vce = 0.8 and 1.2 V. sg13_lv MOS: at most
1.32 V across any two terminals.

## Bench
`benches/blocks/bias.sp`: three copies of the block, each on its own 100 uA source: one unloaded (figures,
impedances, a 0 -> 0.5 mA load step on vb), one loaded by 57 tails of 1 mA (npn13G2 Nx=1, base on vb,
160 ohm rppd RE, 1.2 kohm collector resistor to vcc so Vce is about 1.1 V as in the slice), one with an extra
0.5 mA sink on vb. A reference tail reads the tail current. `vce_max_v`, `vce_min_v`, `vbc_max_v` are the worst
of the block's q1 and q2 over the three copies; `load_tail_*` one of the bench's own tails; `iref_headroom_v`
the least vcc - v(iref) of the three copies; `npn_*` the knee device.

Schematic, ngspice, uncommitted tree on top of c8d8db9:
`taskset -c 3 signoff sim benches/blocks.toml blk_bias --corner tt,ss_hot,ss_cold,ff_cold -j 1`

| figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| vb_v | 1.04 | 0.9801 | 1.132 | 1.072 |
| vcm_v | 2.15 | 2.047 | 2.043 | 2.252 |
| vcc_minus_vcm_v | 0.3502 | 0.3281 | 0.3321 | 0.3728 |
| iref_node_v | 1.811 | 1.651 | 1.978 | 1.908 |
| iref_headroom_v | 0.6374 | 0.6555 | 0.3535 | 0.6795 |
| itail_ref_ma | 1.019 | 0.9447 | 1.066 | 1.09 |
| tails_load_ma | 58.01 | 53.16 | 60.68 | 62.1 |
| vb_droop_tails_mv | 0.3485 | 3.197 | 0.3342 | 0.03005 |
| vb_droop_500u_mv | 1.921 | 6.429 | 1.861 | 0.5347 |
| ivcc_ma | 1.493 | 1.288 | 1.328 | 1.729 |
| ivddl_ma | 0 | 0 | 0 | 0 |
| vce_q1_v | 1.062 | 0.8153 | 1.162 | 1.236 |
| vce_q2_max_v | 1.264 | 1.211 | 1.05 | 1.344 |
| vce_q2_min_v | 1.032 | 0.9644 | 0.7977 | 1.13 |
| vce_max_v | 1.264 | 1.211 | 1.211 | 1.344 |
| vce_min_v | 1.032 | 0.8153 | 0.7977 | 1.13 |
| vbc_max_v | -0.2073 | -0.1145 | 0.0933 | -0.2558 |
| load_tail_vce_v | 1.116 | 1.088 | 0.9116 | 1.162 |
| load_tail_vbc_v | -0.2392 | -0.2791 | 0.03457 | -0.2462 |
| zvcm_10meg_ohm | 300.5 | 331.2 | 326.3 | 272.6 |
| zvcm_100meg_ohm | 245.4 | 251.5 | 249.4 | 236.1 |
| zvcm_1g_ohm | 41.91 | 38.21 | 38.23 | 46.33 |
| zvb_lf_ohm | 3.127 | 11.37 | 3.22 | 0.6096 |
| zvb_10meg_ohm | 26.07 | 49.98 | 24.46 | 14.33 |
| zvb_peak_ohm | 270.1 | 397.3 | 219.6 | 187.9 |
| vb_step_dip_mv | 42.2 | 61.34 | 37.38 | 29.34 |
| vb_step_final_mv | 1.927 | 6.491 | 1.867 | 0.536 |
| vb_release_peak_mv | 36.3 | 45.81 | 32.73 | 26.97 |
| npn_vbe_1ma_v | 0.8854 | 0.8239 | 0.9507 | 0.9223 |
| npn_knee_vce_v | 0.2485 | 0.3117 | 0.2349 | 0.2035 |
| npn_knee_vbc_v | 0.6369 | 0.5122 | 0.7157 | 0.7188 |

Device check per corner (the block's q1 and q2 over the three copies):

| corner | Vce max (limit) | Vce min | Vbc max (limit = knee - 0.1 V) | currents |
|---|---|---|---|---|
| tt | 1.264 V | 1.032 V | -0.21 V (0.54 V) | 1.49 mA vcc, 0 vddl; tail 1.019 mA |
| ss_hot | 1.211 V | 0.815 V | -0.11 V (0.41 V) | 1.29 mA vcc; tail 0.945 mA |
| ss_cold | 1.211 V | 0.798 V | 0.09 V (0.62 V) | 1.33 mA vcc; tail 1.066 mA |
| ff_cold | 1.344 V (1.4 V) | 1.130 V | -0.26 V (0.62 V) | 1.73 mA vcc; tail 1.090 mA |

Supply: 1.49 mA from vcc at tt (0.1 mA reference, 0.1 mA bleed, 0.3 mA through q2's collector divider, 1 mA
vcm divider; 1.73 mA at ff_cold's 2.625 V), none from vddl. The tails' base currents (58 mA / beta) pass
through the follower on top of that.

Notes for users:
- vcm is 0.86 * vcc, so vcc - vcm runs from 0.33 V (2.375 V supply) to 0.37 V (2.625 V).
- |Z(vcm)| is the divider's 300 ohm up to about 10 MHz, 42 ohm at 1 GHz at tt (lower still with rx_term's 4 pF).
- vb: 3.1 ohm at low frequency at tt (11 ohm at ss_hot); between 1 and 30 MHz it rises to the follower's
  1/gm (about 270 ohm at tt) before the decoupling takes over; a 0.5 mA step with 1 ns edges dips vb by 42 mV
  at tt (61 mV at ss_hot). The slice's tails draw a steady base current.
- A reference source must work with 0.35 V of headroom at ss_cold.

## Design failures
- A first include of the block as `../blocks/bias.sp` from `benches/blocks/` named the bench itself
  (same file name) and signoff recursed: includes are `../../blocks/NAME.sp`.
- The follower's collector resistor at 500 ohm alone left 1.50 V of Vce at ff_cold unloaded; at 1.5 kohm the
  follower saturated (Vce 0.26 V) at ss_cold with a 0.6 mA load; 1 kohm held 0.59 to 1.45 V, still over 1.4 V
  at ff_cold. Fixed by 500 ohm plus the 8 kohm to vss beside q2 (0.80 to 1.34 V, see the design-failures log).
- Without a resistor in the reference's collector its Vce would be Vbe1 + Vbe2, about 1.6 V (5 kohm added).
- Start-up: 5 pF, 22 pF and a 1.2 kohm divider first kept vb from settling for about 95 ns in the whole lane;
  scaled to 0.5 pF, 2.2 pF and 350 ohm / 2.15 kohm (the design-failures log has that run). The start-up was not
  run again after the change of q2's collector (the loop's capacitors and divider are unchanged).
- The header first said the reference source needs about 0.5 V of headroom; the bench shows 0.35 V at ss_cold.

## Not run
- No mismatch samples; no noise analysis of vb; the reference current source itself is ideal (a bench element).

## Start-up pair (qsd, qsu): tried and withdrawn (the block is as before)
- Seen: in the whole lane (ss_hot, started from all nodes at 0 V with the supplies ramped over 1 ns, the blocks of
  9b2d03f, schematic) vb reached 0.55 V at 8 ns, 0.83 V at 10 ns, 0.93 V at 12 ns and its value (0.978 V) within
  1 mV only near 18 ns: the 100 uA reference charging cc and the node's 1.9 V by itself. Every tail, and the level
  DAC's reference (an npn on vb), started that late (docs/failures.md, the error slicer's threshold at the lane's
  start).
- Fix: qsu (npn13G2 Nx=1) from vcc into the iref node, its base ns pulled to vcc by rsu (50 kohm rppd) while vb is
  low; qsd (npn13G2 Nx=1, base vb, 12.5 kohm rppd emitter resistor, 20 uA) pulls ns to vcc - 4 (vb - Vbe) once vb
  is up, which holds qsu reverse biased (0.30 V at ff_cold to 0.82 V at ss_cold) and out of the reference. qsu lifts
  the iref node no higher than vcc - Vbe, under its working value, so the loop finishes the start.
- Block bench (`signoff sim benches/blocks.toml blk_bias --corner C`, one core, 8 to 11 s CPU a corner, commit
  646293e, schematic), the start-up copy (its supplies ramped over 1 ns, 57 tails of 1 mA in one m=57 instance):

| corner | vb within 10 mV / 1 mV, ns | qsd Vce / Vbc, V | qsu Vbe (held), V | qsd Vce while starting, V | ivcc_ma |
|---|---|---|---|---|---|
| tt | 5.68 / 7.52 | 1.057 / -0.299 | -0.473 | 2.35 | 1.517 |
| ss_hot | 7.26 / 10.67 | 0.740 / -0.064 | -0.607 | 2.11 | 1.311 |
| ss_cold | 8.46 / 11.01 | 0.858 / -0.023 | -0.823 | 2.38 | 1.351 |
| ff_cold | 4.64 / 5.77 | 1.352 / -0.533 | -0.303 | 2.51 | 1.752 |

  The block without the pair, in a scratch deck of the same start (outside the repository, the kit's corner
  libraries, one core): vb within 10 mV after 12.6 (tt), 14.4 (ss_hot), 15.0 (ss_cold) and 11.2 ns (ff_cold), within
  1 mV after 14.3, 17.7, 17.4 and 12.3 ns. The bench's other figures, in stand-alone runs of it with and without the
  pair at the four corners: the DC ones the same to 5 digits but ivcc_ma (+20 uA, qsd); zvb_peak_ohm 1 to 1.5 %
  lower; the step's dip and peak 0.5 to 0.7 % lower.
- While the supplies rise and vb is low, qsd is off with up to 2.5 V across it (ff_cold) and no current, as every
  tail of the slice is at that moment.
- Withdrawn (commit a4ce02c reverts 646293e): the level DAC's block bench at ss_hot (`signoff sim benches/blocks.toml
  blk_lvl_dac --corner ss_hot`, 758 s CPU, schematic) with the pair failed its transfer's DC sweep at code 61
  ("Timestep too small ... trouble with xbias.xq1"), so that sweep's figures were wrong (i_codemax_ua 597); the same
  deck with this block without the pair (ngspice alone on the saved run.sp, one core) passed that sweep (lsb_ua
  21.40). A start-up that leaves the DC analyses of every bench converging at every corner is still to be found; the
  lane itself starts from uic and would not see that failure, but the characterisation and the block benches solve
  operating points.
