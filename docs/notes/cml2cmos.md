# cml2cmos

CML level A (vcc domain, 0.3 V per side, common mode vcc - 0.15 V) to a rail-to-rail 0..vddl CMOS
output. Non-inverting: `out` is high when `in_p` > `in_n`. Ten instances in the slice: eight data
streams and the error stream at 1.25 Gb/s, and the 1.25 GHz clock.

## Circuit
- npn13G2 emitter followers on each input (collectors on vcc).
- Level shift without attenuation: an rppd resistor (about 12 kohm) from each emitter carries a
  constant current (about 75 uA) from an lv NMOS sink; the shift I*R is a ratio of two rppd
  resistors times the 0.25..0.33 V that `vb` leaves across the reference's emitter resistor, so it
  is about 1.0 V at every corner. A 24 fF cap_cmim across each resistor passes the edges.
- Reference: npn13G2 on `vb` with 25 kohm (about 12 uA), mirrored by lv PMOS/NMOS to the sinks (6:1)
  and to the input pair's tail (5:1).
- lv PMOS differential pair with an NMOS mirror load (the shifted inputs sit at 0.34..0.62 V,
  low in the rail), then sg13g2_inv_1 and sg13g2_inv_4.
- Only the npn13G2, the resistors and the capacitors see nodes above vddl. In operation the lv
  gates and drains stay below 0.9 V. If vcc is up while vddl is off, the sinks are off and the
  shifted nodes follow the emitters (about 1.6 V): vddl must come up with or before vcc.

## Bench
`benches/blocks/cml2cmos.sp`: two instances. The clock instance is driven by a 1.25 GHz CML source
(375 ohm Thevenin source from vcc / vcc - 0.3 V, 20 ps edges, 10 fF wire at each pin) and loaded by
ten sg13g2_inv_1 (the cmos_div4 and nine demultiplexer ck inputs; the demultiplexer's real ck
input is a smaller sg13g2_buf_1) plus 40 fF of estimated wire. The data instance carries PRBS7
(127 bits at 1.25 Gb/s) into a sg13g2_dfrbpq_1 D pin plus 15 fF. `vb` comes from a bench
emulation of the bias block (Vbe of an npn13G2 at 100 uA + 0.25 V, through 1 kohm and 10 pF).
Every output bit is checked at its centre against the PRBS7 sent.

Run: schematic, ngspice, `cd /work/main && taskset -c 3 signoff sim <dev configuration> cml2cmos --corner C`
(the same deck was also run directly in ngspice with the corner's libraries; the figures below
are from the direct runs, tran step 5 ps; the signoff run at tt gave the same figures).

| figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| tpd_r_ps (clock, in zero crossing to out at vddl/2) | 261 | 295 | 323 | 220 |
| tpd_f_ps (clock) | 254 | 290 | 327 | 203 |
| duty_pct (clock out) | 49.1 | 49.3 | 50.6 | 47.8 |
| dcd_pct = abs(t_high - t_low)/T | 1.8 | 1.4 | 1.1 | 4.4 |
| tpd_d_r_ps / tpd_d_f_ps (data instance, lighter load) | 215 / 243 | 244 / 262 | 263 / 297 | 188 / 201 |
| errors / bits (data) | 0 / 127 | 0 / 127 | 0 / 127 | 0 / 127 |
| ivcc_ma (each instance) | 0.175 | 0.159 | 0.159 | 0.193 |
| ivddl_ma (clock instance, 1.25 GHz into its load) | 0.221 | 0.204 | 0.202 | 0.241 |
| ivddl_d_ma (data instance, PRBS7) | 0.081 | 0.074 | 0.073 | 0.089 |
| vce_max_v / vce_min_v (all npn13G2) | 1.09 / 0.44 | 1.16 / 0.32 | 0.99 / 0.38 | 1.15 / 0.52 |
| lp_cm_v (shifted common mode) | 0.53 | 0.35 | 0.48 | 0.61 |

Clock delay spread over the corners: 203..327 ps (124 ps). The data instance is 20..60 ps faster
than the clock instance because of its lighter load; a user aligning data to clock in the CMOS
domain should take that difference into account.

## Design failures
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
Mismatch samples (offset of the PMOS pair, duty cycle under mismatch); supply noise; the real
bias block (an emulation drives vb).
