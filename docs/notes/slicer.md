# slicer

CML master-slave flip-flop of npn13G2 for the half-rate DFE (even, odd and error slicers),
clocked at 5 GHz. Ports: `slicer d_p d_n ck_p ck_n q_p q_n it_p it_n vb vcc vss`.

- Sampling: q takes d at the rising edge of ck (ck_p going above ck_n), non-inverting
  (d_p > d_n gives q_p > q_n), a clock-to-q later, and holds it one clock period. The master
  tracks while ck_p < ck_n and regenerates/holds while ck_p > ck_n; the slave is transparent
  while ck_p > ck_n.
- Master: 230 ohm rppd loads on mp/mn; an always-on input pair with 292 ohm emitter
  degeneration per side (0.9 mA tail; incremental gain at +-150 mV is 96 % of that at 0 at tt,
  92 % at ss_hot); a cross-coupled hold pair whose 1.3 mA tail a clock pair switches in while
  ck is high and dumps into vcc (through a diode-connected npn13G2) while ck is low.
- Slave: 333 ohm loads, 0.9 mA. Clock followers (Nx=2, 9.8 kohm) shared by both latches.
- Levels: every port level A; q swings from vcc to about vcc - 0.3 V per side.
- Trim: it_p sinks current from mp (the master's q_p-side load node), it_n from mn.
  q = 1 when d_p - d_n > Vth, Vth = +k * (it_p - it_n): a positive it_p - it_n raises the
  threshold. k = 0.39 mV/uA at tt (0.41 ss_cold, 0.49 ss_hot, see the table for ff_cold);
  +-300 uA moves the threshold +-117 mV at tt, +-148 mV at ss_hot; +390 uA (level plus full
  trim) +153 mV at tt. The trim's common mode (it_p + it_n) lowers the master's levels by
  0.23 V per mA.
- Because the input pair stays on, the threshold at 5 GHz equals the DC one (scratch check
  with DC inputs and a running clock: at tt, ss_cold and ff_cold the 5 GHz threshold for 60,
  150 and 300 uA fell within the 10 to 20 mV steps of the DC value; at ss_hot it lay 10 to
  30 % above it).
- Neutralisation: 2 fF cap_cmim from q_p to mp and q_n to mn cancel the slave data pair's Cbc.

## Figures (schematic, ngspice)

Command: `taskset -c 6 signoff sim <dev configuration> slicer --corner C`
(benches/blocks/slicer.sp: 5 GHz clock from 25 ohm legs; PRBS7 at 5 Gb/s through 300 ohm legs,
cm vcc - 0.25 V; each slicer loaded by a real dfe_sum feedback pair with a 1.5 mA tail, a real
cml_demux2 and 10 fF wire per q net; errors over 124 bits).

| figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| errors / bits | 0 / 124 | 0 / 124 | 0 / 124 | 0 / 124 |
| errors_10mv | 0 | 0 | 0 | 0 |
| errors_level | 0 | 0 | 0 | 0 |
| clock-to-q max ps (min) | 16.7 (16.6) | 18.0 (17.9) | 24.4 (24.3) | 12.4 (12.3) |
| clock-to-q at 10 mV, max ps | 23.0 | 24.0 | 39.4 | 15.4 |
| clock-to-q of the level case, max ps | 18.8 | 19.4 | 27.1 | 14.8 |
| other path's summer settles (90 %), ps | 33.3 | 36.0 | 55.6 | 24.4 |
| q swing per side, mV | 311 | 328 | 243 | 349 |
| master swing, mV | 372 | 392 | 284 | 426 |
| idd from vcc, mA | 3.19 | 3.05 | 2.29 | 3.98 |
| Vce min / max, V | 0.399 / 1.143 | 0.342 / 1.160 | 0.366 / 1.174 | 0.426 / 1.176 |
| tails' Vce min, V | 0.604 | 0.342 | 0.717 | 0.583 |
| threshold at +-300 uA, mV | +-116.7 | +-123.1 | +-147.8 | +-98.8 |
| threshold at +60 uA, mV | 23.2 | 24.5 | 28.9 | 19.7 |
| threshold at +390 uA, mV | 152.6 | 160.7 | 196.6 | 128.7 |
| shift per uA, mV/uA | 0.389 | 0.410 | 0.493 | 0.329 |
| tracking gain | 0.598 | 0.615 | 0.525 | 0.645 |
| gain at 150 mV / at 0 | 96.1 % | 97.3 % | 92.0 % | 97.6 % |
| vb, V | 1.024 | 1.098 | 0.903 | 1.093 |


errors: 200 mV differential input; errors_10mv: 10 mV differential (sensitivity); errors_level:
it_p - it_n = +300 uA with +90 mV / +200 mV input. Clock-to-q: 50 % crossing of q_p - q_n from
the clock's crossing at the slicer's pins, every transition of the run. fb settle: the other
path's dfe_sum output reaching 90 % of its step, from the clock's crossing (the loop needs it
within 100 ps). idd excludes the 60 uA of trim sinks. Vce from 2 ns on.

## Design failures
- Stuck at the previous bit with 10 mV in: the slave data pair's Cbc coupled its output move
  into the master during regeneration. Fix: cross-coupled 2 fF cap_cmim neutralisation.
- With the input pair clocked (off in hold) the trim currents acted alone during the clock's
  crossing: the 5 GHz threshold was 1.3 to 2 times the DC one and varied with the corner
  (+300 uA read a +150 mV input as 0 at tt, +220 mV at ss_hot). Fix: always-on input pair and
  a separately switched, stronger hold pair.
- A dump transistor with its collector on vcc would see 1.6 V Vce: a diode-connected npn13G2
  holds its collector one Vbe down.
- A DC sweep after the transient converged to a wrong state: the DC sweeps run first.
- One shared 1 kohm vb line for every tail in the bench dropped vb by 30 mV: each slicer and
  the loads have their own line.
- 0.45 mV/uA with 340 ohm degeneration: cut to 292 ohm for about 0.4 mV/uA.

Not run: mismatch samples (the offset rows), the real trim_dac / lvl_dac / bias blocks, the
10 Gb/s half-rate pattern (a new bit in mid-hold: the 1.3 mA hold tail exceeds the input
pair's whole 0.9 mA plus 0.36 mA of trim, but that margin was not simulated).
