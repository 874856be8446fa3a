# bias

Tail-bias line `vb` and input common mode `vcm` for the slice (ports `iref vb vcm vcc vddl vss`).

- **vb** = Vbe(npn13G2 Nx=1 at 100 uA) + 0.25 V. A reference npn13G2 (Nx=1) with 2.5 kohm rppd in its
  emitter takes the 100 uA forced into `iref`; an npn13G2 (Nx=2) emitter follower from its collector node
  drives `vb` (beta helper), so the tails' base currents come from vcc through the follower. A 5 kohm
  resistor in the reference's collector and 1 kohm in the follower's keep both Vce under 1.5 V; a 10 kohm
  bleed keeps the follower on with no load; 5 pF on the `iref` node is the loop's dominant pole; about
  22 pF of MIM decouples `vb`.
- **vcm** = 0.86 * vcc from an rppd divider (1.4 k / 8.6 k, 0.25 mA), decoupled by about 30 pF of MIM.
- **iref**: the bench gives 100 uA from vcc by an ideal current source. The `iref` node sits near 1.9 V
  (vb + Vbe), so a real reference source needs about 0.5 V of headroom below vcc.
- A tail (npn13G2, base on vb, RE rppd) carries I = (vb - Vbe(I))/RE; RE = 160 ohm gives 1 mA. Because the
  reference's 2.5 kohm and every RE are rppd, a tail's current does not follow the sheet-resistance corner.
- `vddl` is not used.

## Bench
`benches/blocks/bias.sp`: three copies of the block, each on its own 100 uA source: one unloaded (figures,
impedances, a 0 -> 0.5 mA load step on vb), one loaded by 57 tails of 1 mA (npn13G2 Nx=1, base on vb,
160 ohm rppd RE, 1.2 kohm collector resistor to vcc so Vce is about 1.1 V as in the slice; a collector on vcc
would put 2.3 V across the device, beyond the model's vce_max), one with an extra 0.5 mA sink on vb.
A reference tail (npn13G2 Nx=1, RE = 160 ohm rppd) reads the tail current.

Schematic, ngspice, through signoff with a development configuration (kind models, cells `bias`, this bench):
`taskset -c 4 signoff sim DEV.toml bias --corner CORNER`, CORNER = tt, ss_cold, ss_hot, ff_cold.

| figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| vb_v | 1.04 | 1.132 | 0.9801 | 1.072 |
| vcm_v | 2.15 | 2.043 | 2.045 | 2.255 |
| vcc_minus_vcm_v | 0.3502 | 0.3324 | 0.3304 | 0.3703 |
| itail_ref_ma | 1.019 | 1.066 | 0.9448 | 1.09 |
| tails_load_ma | 58.01 | 60.68 | 53.15 | 62.11 |
| vb_droop_tails_mv | 0.3657 | 0.3358 | 3.244 | 0.03317 |
| vb_droop_500u_mv | 1.944 | 1.849 | 6.451 | 0.5727 |
| ivcc_ma | 0.4556 | 0.4236 | 0.4043 | 0.5141 |
| ivddl_ma | 0 | 0 | 0 | 0 |
| vce_q1_v | 1.062 | 1.162 | 0.8152 | 1.236 |
| vce_q2_max_v | 1.354 | 1.128 | 1.293 | 1.445 |
| vce_q2_min_v | 0.8588 | 0.5884 | 0.7534 | 0.9942 |
| vce_max_v | 1.354 | 1.177 | 1.293 | 1.445 |
| vce_min_v | 0.8588 | 0.5884 | 0.7534 | 0.9942 |
| zvcm_10meg_ohm | 484.6 | 451.9 | 452.9 | 516.8 |
| zvcm_100meg_ohm | 52.88 | 48.11 | 48.08 | 58.73 |
| zvcm_1g_ohm | 5.293 | 4.814 | 4.811 | 5.881 |
| zvb_lf_ohm | 3.261 | 3.249 | 11.67 | 0.6994 |
| zvb_10meg_ohm | 220.1 | 186.8 | 382.8 | 124.7 |
| zvb_peak_ohm | 265.3 | 215.3 | 391 | 183.9 |
| vb_step_dip_mv | 45.77 | 39.92 | 62.6 | 33.95 |
| vb_step_final_mv | 1.951 | 1.855 | 6.512 | 0.573 |
| vb_release_peak_mv | 37.42 | 33.42 | 46.35 | 29.41 |

Supply: 0.46 mA from vcc at tt (0.1 mA reference, 0.1 mA bleed, 0.25 mA divider; 0.51 mA at ff_cold's
2.625 V), none from vddl. The tails' base currents (58 mA / beta, about 0.07 mA at tt) pass through the
follower on top of that. Worst Vce: 0.59 V (follower, ss_cold with the 0.5 mA load) to 1.45 V (follower,
ff_cold, no load).

Notes for users:
- vcm is 0.86 * vcc, so vcc - vcm runs from 0.33 V (2.375 V supply) to 0.37 V (2.625 V).
- |Z(vcm)| is the divider's 1.2 kohm at DC, about 0.5 kohm at 10 MHz, 50 ohm at 100 MHz, 5 ohm at
  1 GHz (with rx_term's 4 pF it is lower still above 100 MHz). A common-mode current at low frequency
  moves vcm by 1.2 kohm times that current.
- vb: 3.3 ohm at low frequency at tt (12 ohm at ss_hot); between 1 and 30 MHz it rises to the
  follower's 1/gm (about 260 ohm at tt) before the decoupling takes over; a 0.5 mA step with 1 ns edges
  dips vb by 46 mV at tt (63 mV at ss_hot) for about 100 ns. The slice's tails draw a steady base current.

## Design failures
- A first include of the block as `../blocks/bias.sp` from `benches/blocks/` named the bench itself
  (same file name) and signoff recursed: includes are `../../blocks/NAME.sp`.
- The follower's collector resistor at 500 ohm left 1.50 V of Vce at ff_cold unloaded; at 1.5 kohm the
  follower saturated (Vce 0.26 V) at ss_cold with a 0.6 mA load; 1 kohm holds 0.59 to 1.45 V.
- Without a resistor in the reference's collector its Vce would be Vbe1 + Vbe2, about 1.6 V (5 kohm added).

## Not run
- No mismatch samples; no noise analysis of vb; the reference current source itself is ideal (a bench element).

## Change after integration (start-up)
In the whole lane, which starts from all nodes at 0 V with the supplies ramped (its DC operating point
does not converge, docs/failures.md), vb took about 95 ns to settle: the 100 uA reference charges the
5 pF compensation capacitor at 20 mV/ns, and vcm settled with a 36 ns time constant (1.2 kohm, 30 pF).
cc, cvb and the vcm divider were scaled: cc 0.5 pF, cvb 2.2 pF (the loop's two poles keep their ratio),
vcm divider 350 ohm / 2.15 kohm (1 mA, Thevenin 300 ohm) with one 3.7 pF capacitor. The block now takes
1.2 mA from vcc at tt. Bench `bias` at tt after the change (schematic, ngspice,
`signoff sim <development configuration> bias --corner tt`): vb 1.0399 V, vcm 2.1503 V, 1 mA reference tail
1.019 mA, droop under the 57 tails 0.37 mV, under 0.5 mA more 1.9 mV; a 0.5 mA step dips vb by 43 mV and it
settles (1.038 V after it); |Z(vcm)| 302 ohm at 10 MHz, 42 ohm at 1 GHz; ivcc 1.20 mA. Start-up from a
supply ramp of 1 ns: vb at 90 % after 9.9 ns, vcm at 2.1 V after 4.8 ns (bias alone).
The figures above this section are from before the change.
