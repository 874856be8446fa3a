# cml2cmos

CML level A (vcc domain, 0.3 V per side, common mode vcc - 0.15 V) to a rail-to-rail 0..vddl CMOS
output. Non-inverting: `out` is high when `in_p` > `in_n`. Ten instances in the slice: eight data
streams and the error stream at 1.25 Gb/s, and the 1.25 GHz clock.

## Circuit
- npn13G2 emitter followers on each input (collectors on vcc), Vce 0.69 to 1.16 V at the four corners.
- Level shift by a divider with a current sink: rs (rppd, 11.8 kohm) from each emitter to lp/ln,
  rb (rppd, 17.7 kohm) from lp/ln to vss, and an lv NMOS sink at lp/ln:
  lp = 0.6 ep - Isink * 7.1 kohm. A 24 fF cap_cmim across each rs passes the edges (a compensated
  divider). The swing at the PMOS pair is 0.6 of the input's: 0.18 V a side.
- Bias from vddl alone: an rppd resistor (26.9 kohm) from vddl into an lv NMOS diode gives
  Iref = (vddl - Vgs)/R, mirrored 2.5:1 to the sinks (about 62 uA at tt) and, through a PMOS diode, 5:1 (of half of it)
  to the input pair's tail. All three resistors are rppd, so the shift does not move with the
  resistor corner. There is no npn13G2 in the reference and no start-up circuit.
- With the sinks off (vddl not up yet), the divider holds lp/ln at 0.6 of the emitters: 0.96 to
  1.10 V at the four corners, under vddl and under the 1.32 V of the lv devices. Either supply may
  come up first.
- lv PMOS differential pair (4/0.13 um) with an NMOS mirror load (the shifted inputs sit at 0.43
  to 0.53 V, low in the rail), then sg13g2_inv_1 and sg13g2_inv_4.
- `vb` is a port (the blocks-and-ports document's port order) that the block leaves unconnected.

## Bench
`benches/blocks/cml2cmos.sp` (hand-maintained, like every block and bench deck): three instances. The clock
instance is driven by a 1.25 GHz CML source (375 ohm Thevenin source from vcc / vcc - 0.3 V, 20 ps
edges, 10 fF wire at each pin) and loaded by ten sg13g2_inv_1 (the cmos_div4 and nine demultiplexer ck
inputs) plus 40 fF of estimated wire. The data instance carries PRBS7 (127 bits at 1.25 Gb/s) into a
sg13g2_dfrbpq_1 D pin plus 15 fF. The power-up instance shares the clock input but has its own vcc and a
vddl that stays at 0 until 5 ns and ramps up by 6 ns: its lp/ln are read while its sinks are off
(lp_off_max_v) and after (lp_pu_max_v). Every data output bit is checked at its centre against the
PRBS7 sent.

Run: schematic, ngspice, `signoff sim benches/blocks.toml blk_cml2cmos --corner tt,ss_hot,ss_cold,ff_cold
-j 4` at commit 8173322 (the block and bench of that commit; tran step 5 ps, from the DC operating point).
The table was copied by hand from that run's printed figures (rounded).

| figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| tpd_r_ps (clock, in zero crossing to out at vddl/2) | 278 | 369 | 371 | 217 |
| tpd_f_ps (clock) | 250 | 357 | 369 | 183 |
| duty_pct (clock out) | 46.5 | 48.5 | 49.8 | 45.7 |
| dcd_pct = abs(t_high - t_low)/T | 7.0 | 3.0 | 0.5 | 8.7 |
| tpd_d_r_ps / tpd_d_f_ps (data instance, lighter load) | 238 / 208 | 319 / 284 | 319 / 303 | 189 / 152 |
| errors / bits (data) | 0 / 127 | 0 / 127 | 0 / 127 | 0 / 127 |
| ivcc_ma (each instance) | 0.181 | 0.146 | 0.152 | 0.217 |
| ivddl_ma (clock instance, 1.25 GHz into its load) | 0.239 | 0.198 | 0.201 | 0.281 |
| ivddl_d_ma (data instance, PRBS7) | 0.102 | 0.071 | 0.075 | 0.134 |
| vce_max_v / vce_min_v (the four emitter followers) | 1.09 / 0.79 | 1.16 / 0.85 | 0.99 / 0.69 | 1.15 / 0.85 |
| lp_cm_v (shifted common mode, clock instance) | 0.50 | 0.43 | 0.53 | 0.48 |
| lp_max_v (highest lv gate, clock and data instances) | 0.62 | 0.57 | 0.66 | 0.59 |
| tail_vsd_min_v (the pair's tail PMOS, from 20 ns) | 0.091 | 0.052 | 0.057 | 0.157 |
| lp_off_max_v (power-up instance, vddl at 0) | 1.07 | 0.96 | 1.05 | 1.10 |
| lp_pu_max_v (power-up instance, from 5 ns, vddl ramping and up) | 1.09 | 0.98 | 1.08 | 1.13 |

Clock delay spread over the corners: 183..371 ps. The data instance is 20..70 ps faster than the clock
instance because of its lighter load; a user aligning data to clock in the CMOS domain should take that
difference into account. At the slow corners the tail PMOS leaves saturation (0.05 V across it) when
the input pair is fully switched: the pair then works with a resistive tail, still switching fully
(no errors, duty within 48.5..49.8 % there).

## Design failures
- Reference from an npn13G2 on vb into a PMOS diode (the first cut): its base-collector junction sat
  forward-biased (Vbc 0.28 V at tt, 0.51 V at ss_cold), the lane's time step collapsed on it at tt, and
  while vb was still coming up the sinks were off and lp/ln followed the emitters to 1.5..1.8 V, onto
  lv gates. Replaced by the rppd-into-NMOS-diode reference from vddl and the rs/rb divider.
- Sinks at 3:1 with the divider: lp's common mode at 0.41 V (tt) and 0.36 V (ss_cold), duty 45 %
  (dcd 10 %) at tt: the PMOS pair's output rose too little above the inverter's threshold. 2.5:1 puts lp
  at 0.50 V (tt) and the duty at 46.5..49.8 %.
- Input pair 8/0.13 um (to give the tail more headroom): 0.03 V more across the tail at ss_hot, but
  30 ps slower and dcd 12 % at ff_cold (its own capacitance at o). Kept at 4/0.13 um.
- Resistor divider from the followers to vss as the level shift: it attenuated the swing to
  0.11 V per side and a self-biased (Bazes) CMOS amplifier behind it gave 330..430 ps of delay.
  Replaced by a constant-current resistor shift, which keeps the full 0.3 V swing.
- Bazes amplifier: too slow at the available current (node swings triangular, ~200 ps). Replaced
  by a PMOS pair with a mirror load, which suits the low common mode.
- Reference npn13G2 with a 2/0.5 um PMOS diode had Vce = 0.17 V; a 12/0.3 um diode at 12 uA
  brings it to 0.32 V at ss_cold (the lowest of all corners).
- Sinks were sized for 60 uA but gave 85 uA (drain-voltage mismatch to the diode); the shift
  resistor was shortened from 25.5 um to 23 um to put the common mode back at 0.53 V (tt).

## Not run
Mismatch samples (offset of the PMOS pair, duty cycle under mismatch); supply noise. (The bench's
emulation of vb is left in; the block does not use vb.)
