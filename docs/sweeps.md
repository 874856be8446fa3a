# Recorded sweeps of the lane

Every sweep here ran the transistor lane (schematic netlists, ngspice, one thread a run) through signoff
with `scripts/sweep_lane.sh VAR CORNER BITS VALUE...`, one segment a point (LANE_SEGMENTS=1), so a point
counts fewer than the 500 bits of the specification's rows: enough to choose a code, not to sign off.

## Tap code (h1), tt
`scripts/sweep_lane.sh LANE_TAP tt 300 8 24 40` at commit f39164e (CTLE codes 37/37, DACs at mid-scale,
ck5i phase 0 ps): 300 bits simulated a point.

| tap code | h1 current | errors / bits | eye height even / odd (mV) | eye width even / odd (UI) | energy (pJ/bit) |
|---|---|---|---|---|---|
| 8 | 0.19 mA | 0 / 128 | 104.0 / 86.6 | 0.724 / 0.730 | 14.04 |
| 24 | 0.57 mA | no alignment: 26 errors in 128 bits | not measured (the run failed) | | |
| 40 | 0.95 mA | no alignment (offsets 28, 30, 32 tie with 54 errors) | not measured | | |

An earlier sweep over 0, 16, 32 and 48 (commit d8dcf96, before the lane's CMOS deserialiser was made
cheaper) did not finish within signoff's 45-minute limit at any point: no figure. The tap code of the lane
is 8. A finer sweep around 8 (4, 12, 16) was not run.

## Clock phase, tt
Not swept as a separate run. In the tap-code run above (tap 8, phase 0 ps) the eyes at both summers were
0.72 UI wide around the slicers' clock edges; the phase of ck5i against the data stays 0 ps. With tap 24
the best sampling offset of the even summer was +20 ps (agreement with the PRBS 94.5 %, eye closed), read
from the same run's waveform, not from a sweep of the clock.

## Development deck
`benches/dev/` (behavioural stand-ins of every leaf block, XSPICE latches and flip-flops, the real channel
and parents), tt, 300 bits simulated, lane script of commit c3063cb: errors 0 of 192 bits compared, latency 57.7 bits,
eye height 78 / 79 mV at the even / odd summer (with the aligned cml_demux2 that was committed later,
in d8dcf96): the half-rate direct-feedback loop within its 1 UI, the
error slicer, the dividers, the aligned 1:2 tree, the 1:4 demultiplexers and the bit order of q[31:0]
carried the PRBS7 on behavioural blocks before the transistor blocks were joined.
