# Recorded sweeps of the lane

Every sweep here ran the transistor lane (schematic netlists, ngspice, one thread a run) through signoff
with `scripts/sweep_lane.sh VAR CORNER BITS VALUE...`, one segment a point (LANE_SEGMENTS=1), so a point
counts fewer than the 500 bits of the specification's rows: enough to choose a code, not to sign off.

The sweeps below ran with the script as it was at their commits (signoff sim with LANE_TAP or
LANE_PHASE_PS in the environment). A signed run now refuses those settings, so the script today runs
benches/lane.py's development mode on a lane run's folder: `scripts/sweep_lane.sh LANE_RUN OPTION BITS
VALUE...` (its header says how); no sweep has been run with it yet.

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
`scripts/sweep_lane.sh LANE_PHASE_PS tt 300 -40 -20 0 20 40` at commit dd0eb74 (CTLE codes 37/37, DACs at
mid-scale, tap code 8): the phase of ck5i against the data (ck5q 50 ps after it), 300 bits simulated a point,
one segment a point.

| ck5i phase | errors / bits | eye height even / odd (mV) | eye width even / odd (UI) | energy (pJ/bit) |
|---|---|---|---|---|
| -40 ps | the run failed: time step collapsed at 15.07 ns on cml2cmos's reference device in the deserialiser's clock converter (xdut.xdes.xcck.xqr), with the trapezoidal method and again with Gear's | | | |
| -20 ps | the run failed the same way at 12.49 ns, both methods | | | |
| 0 ps | 0 / 128 | 104.0 / 86.6 | 0.724 / 0.730 | 14.04 |
| 20 ps | 0 / 128 | 108.0 / 100.8 | 0.797 / 0.812 | 14.04 |
| 40 ps | 0 / 128 | 77.1 / 76.9 | 0.658 / 0.677 | 14.04 |

The lane's phase is 20 ps (CK_PHASE_PS in benches/lane.py): the widest and tallest eyes at both summers of
the five points. The two failed points are in docs/failures.md. A finer sweep (10, 30 ps) was not run.

## Development deck
`benches/dev/` (behavioural stand-ins of every leaf block, XSPICE latches and flip-flops, the real channel
and parents), tt, 300 bits simulated, lane script of commit c3063cb: errors 0 of 192 bits compared, latency 57.7 bits,
eye height 78 / 79 mV at the even / odd summer (with the aligned cml_demux2 that was committed later,
in d8dcf96): the half-rate direct-feedback loop within its 1 UI, the
error slicer, the dividers, the aligned 1:2 tree, the 1:4 demultiplexers and the bit order of q[31:0]
carried the PRBS7 on behavioural blocks before the transistor blocks were joined.
