# cml2cmos

CML level A (vcc domain, 0.3 V per side, common mode vcc - 0.15 V) to a rail-to-rail 0..vddl CMOS
output. Non-inverting: `out` is high when `in_p` > `in_n`. Ten instances in the slice: eight data
streams and the error stream at 1.25 Gb/s, and the 1.25 GHz clock.

## Circuit
- npn13G2 emitter followers on each input (collectors on vcc), Vce 0.69 to 1.16 V at the four corners.
- Level shift by a divider with a current sink: rs (rppd, 11.8 kohm) from each emitter to lp/ln,
  rb (rppd, 17.7 kohm) from lp/ln to vss, and an lv NMOS sink at lp/ln:
  lp = 0.6 ep - Isink * 7.1 kohm. A 24 fF cap_cmim across each rs passes the edges (a compensated
  divider). The swing at the PMOS pair is 0.6 of the input's: 0.18 V a side. The sinks carry 4 times
  the reference (about 100 uA at tt), which puts lp's common mode at 0.20 to 0.26 V: low enough that
  the input pair's tail PMOS keeps 0.21 V or more across it at every corner.
- Bias from vddl alone: an rppd resistor (26.9 kohm) from vddl into an lv NMOS diode gives
  Iref = (vddl - Vgs)/R (26.6 uA at tt, op run), mirrored 4:1 to the sinks and, through a PMOS diode,
  5:1 (of half of it) to the input pair's tail (66 uA at tt, 44 uA at ss_cold, 52 uA at ss_hot, 88 uA
  at ff_cold). All three resistors are rppd, so the shift does not move with the
  resistor corner. There is no npn13G2 in the reference and no start-up circuit.
- With the sinks off (vddl not up yet), the divider holds lp/ln at 0.6 of the emitters: 0.96 to
  1.10 V at the four corners, under vddl and under the 1.32 V of the lv devices. Either supply may
  come up first.
- lv PMOS differential pair (4/0.13 um) with an NMOS mirror load (the shifted inputs sit at 0.20
  to 0.26 V, low in the rail; mn1 1.2 um against mn2's 1 um, so mn2 pulls down at 1/1.2 of the
  current mp1 takes, which evens o's rise and fall now that o's high level, at most the tail node,
  sits nearer the inverter's threshold), then sg13g2_inv_1 and sg13g2_inv_4.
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
difference into account. In that earlier block the tail PMOS left saturation at the slow corners
(0.05 V across it): the pair worked with a resistive tail (no errors, duty within 48.5..49.8 % there).
Repaired below (Figures after the tail repair).

## Figures after the tail repair (sinks 4:1, mn1 1.2 um)
Run: schematic, ngspice, `taskset -c 7 signoff sim benches/blocks.toml blk_cml2cmos --corner C --out <run
folder>`, one corner a run, the block of this revision (uncommitted tree on top of 57ba750); about 30 CPU s
a corner. The table above is the earlier block's (commit 8173322); the earlier block read the same again
here (tail_vsd_min_v 0.091 / 0.052 / 0.057 / 0.156 V at tt / ss_cold / ss_hot / ff_cold).

| figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| tpd_r_ps / tpd_f_ps (clock) | 288 / 275 | 360 / 365 | 343 / 363 | 239 / 207 |
| duty_pct / dcd_pct (clock out) | 48.4 / 3.2 | 50.6 / 1.2 | 52.5 / 5.0 | 46.0 / 8.0 |
| tpd_d_r_ps / tpd_d_f_ps (data) | 243 / 232 | 325 / 316 | 298 / 306 | 201 / 174 |
| errors / bits (data) | 0 / 127 | 0 / 127 | 0 / 127 | 0 / 127 |
| ivcc_ma (each instance) | 0.226 | 0.181 | 0.191 | 0.270 |
| ivddl_ma (clock) / ivddl_d_ma (data) | 0.256 / 0.121 | 0.209 / 0.087 | 0.219 / 0.098 | 0.302 / 0.156 |
| vce_max_v / vce_min_v (followers) | 1.09 / 0.80 | 1.16 / 0.86 | 1.00 / 0.70 | 1.16 / 0.86 |
| lp_cm_v | 0.22 | 0.20 | 0.26 | 0.20 |
| lp_max_v | 0.33 | 0.32 | 0.38 | 0.30 |
| tail_vsd_min_v (tail PMOS, from 20 ns) | 0.301 | 0.208 | 0.222 | 0.381 |
| lp_off_max_v / lp_pu_max_v (power-up) | 1.05 / 1.08 | 0.94 / 0.98 | 1.04 / 1.07 | 1.08 / 1.12 |

The tail's saturation voltage (vdss of the kit's PSP model, an op run of the block with its input
balanced and fully switched) is 0.14 V at tt, 0.11 V at ss_cold, 0.17 V at ss_hot and 0.12 V at
ff_cold: the least margin is 54 mV at ss_hot. The sink on the side whose lp is low works at 0.14 to
0.20 V, a little under its own vdss (0.16 to 0.25 V): it carries about 10 % less than the high side
(96 against 107 uA at tt), which bends the level shift's DC slightly and nothing else.

Currents from vcc: 0.181 -> 0.226 mA an instance at tt (ten instances: 1.81 -> 2.26 mA, 0.45 mA more,
about 0.11 pJ/bit at 10 Gb/s); from vddl 0.239 -> 0.256 mA (clock) and 0.102 -> 0.121 mA (data).

## Design failures
- The tail PMOS as a resistor at the slow corners (0.039 V of Vsd at ss_cold in an op run with the
  input balanced, 24 uA instead of about 50; 0.05 V in the bench's transient): lp's common mode at
  0.43 to 0.53 V left too little of the 1.14 V rail for the pair's Vsg and the tail. First try, sinks
  3.5:1 with mn1 1 um: Vsd 0.15 V at ss_cold, but 0.13 V at ss_hot with the pair balanced, under the
  tail's 0.165 V vdss there, and duty 42 % (dcd 15.7 %) at ss_cold: o's rise slower than its fall.
  mn1 1.4 um overshot (57.5 %); 1.2 um with sinks 3.5:1 gave 47.8 to 51.6 % but the same ss_hot margin.
  Sinks 4:1 (8/0.5 um against a 2/0.5 um diode, mnt 1/0.5 um) with mn1 1.2 um: the tail keeps 0.21 V
  or more at every corner, duty 46.0 to 52.5 %.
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
