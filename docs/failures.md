# Design failures

Each failure met while designing, with its cause and its fix. Figures name the run that showed them. Each note is at
most ten lines: what was seen, the cause, the fix or why it was withdrawn, and its run (command, corner, commit) where
the entry names one; an attempt at a row that is not met keeps its number and figures. Where an entry's analysis was
longer (its measurements, tables, every variant tried), the whole text is in docs/notes/failures-lane.md,
failures-characterisation.md, failures-offset.md, failures-blocks.md, failures-logic.md, failures-measurement.md or
failures-cost.md, under the entry's own heading, and the note says which.

## Benches and flow
- **A block bench included itself.** A bench at `benches/blocks/dfe_sum.sp` included `../blocks/dfe_sum.sp`,
  which from that folder is the bench itself; signoff recursed until the file name was too long.
  Cause: the include path was written relative to `benches/`, not `benches/blocks/`. Fix: block benches
  include `../../blocks/NAME.sp`.

- **The sign-off run failed in CI on the channel rows.** The CI run of commit 8cf62ab ended in make's
  error after 3223 s; `signoff run` (with a stand-in lane command, in a scratch copy, to find it quickly)
  printed "error channel_loss: the deck of bench channel never uses {vdd}, which this row or its corners
  set" and the same for channel_fext. Cause: signoff asks every deck to be fed from the corner's {vdd}, and
  the channel is a board model with no supply; the locked rows carry no reason to say so. Fix: the channel
  bench is a command (benches/channel.sh, running the same deck benches/channel.sp) with no_corners and its
  reason, which signoff accepts for a bench that no corner bears on; a pytest runs the script and makes it
  fail on a garbled or missing stripline.

## Integration of the lane
- **The lane's DC operating point does not converge.** With every leaf block as transistors (and also with
  the front end alone as transistors and the rest behavioural), ngspice's operating point failed: Newton
  iteration, dynamic and true gmin stepping, source stepping and its transient operating point ("optran")
  all failed or ran past 10 minutes; the VBIC self-heating reported NaN while iterating. The same failure
  remained with self-heating off, with the CMOS deserialiser left out, and with the bias block replaced by
  ideal sources, so it is not one block's. Fix: the lane starts from all nodes at 0 V (`uic`) with vcc, vddl
  and the reference current ramped from 0 over 1 ns, and the data start after the slice has settled.
- **Charged coupling capacitors stopped the start.** The first fix gave the bench's 10 nF coupling
  capacitors an initial voltage (the pads' common mode); the channel's capacitors start at 0 V, so the two
  conflicted at the first time point ("timestep too small" at 10 ps). Fix: the transmitters' EMFs ride on a
  common-mode source that ramps with vcc to 0.86 vcc, so the coupling capacitors start and stay near 0 V.
- **vb took 95 ns to settle after power-up.** The bias block's 100 uA reference charged its 5 pF
  compensation capacitor at 20 mV/ns, and vcm settled through 1.2 kohm into 30 pF (36 ns). Fix: cc 0.5 pF and
  vb's decoupling 2.2 pF (the two poles keep their ratio, the step response stays settled), vcm divider
  350 ohm / 2.15 kohm into 3.7 pF: vb at 90 % in 9.9 ns. Cost: 0.75 mA more from vcc for the divider.
- **Half a 1.25 GHz period of hold at the CMOS sampler.** Found on paper before the first lane run: with
  1:2 demultiplexers whose b output changes at the falling edge, the eight 1.25 Gb/s streams change at four
  phases, 200 ps apart, each 30 ps after a 1.25 GHz clock edge, and every clock edge available to the CMOS
  1:4 lies 30 ps before one of them. Fix: cml_demux2 moves b on at the next rising edge (a fifth latch), so
  a and b change together, all eight streams change together, and the CMOS samples 400 ps from them.
- **The behavioural-to-transistor swap did not run block by block.** The mixed deck (front end as
  transistors, the rest behavioural) did not converge either (above); the swap was then made for all blocks
  at once, with the start from ramped supplies.
- **The lane ran past 45 minutes.** The first whole-lane runs (82 ns, tt) had not finished after signoff's
  45-minute limit: about 0.2 s a time point with a 2 ps step limit, most of it in the nine standard-cell
  CMOS 1:4 demultiplexers (2,376 transistors of the lane's ~3,000 MOS). Fix: cmos_demux4 redrawn with C2MOS
  flip-flops (88 transistors each), a 5 ps step limit, and the lane split into two concurrent runs
  (segments) of 420 bits, whose errors and bits add up.
- **The tap code 24 closed the eye.** The first whole-lane run at tt with tap code 24 (0.57 mA, h1 about
  114 mV) aligned with 51 errors in 256 bits; the summers' samples agreed with the PRBS only 79 % of the
  time. Cause: h1 far larger than the first post-cursor left by the CTLE at code 37. Fix: the tap code of
  the recorded sweep, 8 (docs/sweeps.md): 0 errors, eyes of 104 / 87 mV in that sweep's run.
- **A time step collapsed on a low-current npn13G2.** One lane segment (tt, tap 24) stopped at 35.3 ns with
  "timestep too small" on the os_dac's LSB sink (1.5 uA), and a test run with a 10 ps step limit stopped
  the same way on cml2cmos's 10 uA reference device. Fix in the bench: a segment whose step collapses runs
  again, whole, with Gear's method and gmin = 1e-10 (the log names it); not seen in the runs that count.
- **The time step collapsed at two points of the phase sweep.** `scripts/sweep_lane.sh LANE_PHASE_PS tt 300
  -40 -20 0 20 40` at dd0eb74: at -40 and -20 ps the runs (and their Gear retries) stopped on the os_dac's
  1.5 uA LSB sink and on cml2cmos's 10 uA reference. Cause: the os_dac's sinks were saturated, their cascode
  base vcas at 0.86 V instead of 1.75 V (next entry). Fix: the DACs' fast cascode base (4ec9777), with which
  ss_hot, ss_cold and ff_cold ran through without a retry; the clean-clone .ci/run at 5df1b72 had met the same
  at ff_cold. Analysis: docs/notes/failures-lane.md, under this title.
- **The DACs' cascode base took 52 ns a time constant to come up.** os_dac, trim_dac and lvl_dac set vcas
  (0.70 vcc) by a 75 k / 175 k rhigh divider into 1 pF: 52.5 kohm x 1 pF. The block benches start from the
  DC operating point and never saw it; in the lane (55 ns from power-up) vcas was still at half its value,
  so the DACs' sinks were saturated for the whole run (at mid-scale codes their net current stays near
  zero, so the lane's figures moved little, but no DAC worked as drawn). Fix: a 7.5 k / 17.5 k rppd divider
  (100 uA, both rppd so the ratio tracks) into 0.25 pF: 1.3 ns; the DAC benches measure it from power-up
  (vcas_settle_ns 5.0 to 7.6 ns over the four corners, `signoff sim benches/blocks.toml blk_os_dac
  blk_trim_dac blk_lvl_dac --corner CORNER` at commit 5e9ae8e). Cost: 90 uA more from vcc a DAC, five DACs,
  1.1 mW.
- **The lane at tt stops in its second segment (fixed later: the two entries below).** `signoff sim
  signoff/ilinkctlerx.toml lane --corner tt` at 4ec9777: segment 1 stopped at 46.9 ns (its Gear retry at
  15.4 ns) on cml2cmos's reference npn13G2 in the deserialiser's clock converter; segment 0 ran through.
  Cause of the start-up state: cml2cmos's level-shifted nodes had no path below vddl while its reference (on
  vb, up only at 11 ns) was off, putting 1.3 to 1.6 V on lv PMOS gates; the stop at 46.9 ns was not read
  further. Fix: cml2cmos redrawn (next entry); the tt rows stayed pending then. Analysis:
  docs/notes/failures-lane.md, under this title.
- **cml2cmos: a reference at a forward-biased base-collector junction, lv gates above vddl at power-up.**
  Cause: the sinks were biased through an npn13G2 on vb (Vbc up to 0.51 V at ss_cold), and lp/ln had no path
  to vss but those sinks, so they sat at 1.5 to 2.0 V on 1.32 V lv gates until vb came up. Fix (8173322): sinks
  biased from vddl alone (rppd into an lv NMOS diode) and an rppd from each of lp/ln to vss, holding them at
  0.6 of the emitters (at most 1.10 V). Run: `signoff sim benches/blocks.toml blk_cml2cmos --corner
  tt,ss_hot,ss_cold,ff_cold -j 4` at 8173322: lp_off_max_v 0.96 to 1.10 V, 0 errors in 127 bits at each corner
  (docs/notes/cml2cmos.md). Analysis: docs/notes/failures-lane.md, under this title.
- **The tt lane still stopped at the same instants with the new cml2cmos: a NaN accepted at one time
  point.** Clean-clone .ci/run at a8c8ce1: tt segment 1 stopped at 46.93 ns (Gear retry 15.43 ns), the other
  corners through. Cause: one time point accepted with a NaN in its solution ("The temperature limiting
  function received NaN"), after which every step fails; its source was not found. Fix: a 4 ps step limit and
  KLU, the retry at Gear's method and 3.5 ps. Runs: `signoff sim signoff/ilinkctlerx.toml lane --corner tt` at
  4 ps in a copy at a8c8ce1 (0 errors in 704 bits); the clean-clone .ci/run at 940c2ba (4 ps, KLU): all eight
  segments through, no retry, 5.25 CPU s a bit at tt. Analysis: docs/notes/failures-lane.md, under this title.
- **A clean-clone .ci/run failed the lock.** The run at commit 8173322 ended `LOCK FAIL`: the shared lock had
  gained the drawn CTLE stage 1's locked limits (signoff/ctle1.limits.toml) and the project had not copied
  the lock again. Fix (commit a8c8ce1): `rsync -rl --exclude pending ../shared/lock/ .`; `signoff lock`
  passes. That run was stopped and started again at a8c8ce1.
- **ss_hot compared 480 bits, under the 500 of its row.** The ss_hot lane's latency put the word boundary
  so that each 420-bit segment counted 7.5 words (480 bits at ss_hot, 448 at ss_cold in the sign-off run at
  225241a). Fix: segments of 470 bits (+5 ns, about 1.6 words): `signoff sim signoff/ilinkctlerx.toml lane
  --corner ss_cold` at commit ae65a9d compared 512 bits, and at ss_hot at commit d2308b6 (phase 20 ps) 576.

## Measurement code (design review of the first lane)
- **The lane's own measurement had no test.** Four slips of benches/lane.py's own measurement (the even eye
  on the falling edge, vddl left out of the energy, the eye height halved at print, the compare without its
  start) passed every test. Cause: the tests covered the library functions, not the lane's use of them. Fix:
  the measurement is py/ilink/lanemeas.py, each function tested with a known answer that one of those slips
  changes; NaN raises. Run: `.venv/bin/python -m pytest -q tests/test_lanemeas.py tests/test_lanefig.py
  tests/test_eye.py` (27 passed) on the uncommitted tree on top of c8d8db9. Analysis:
  docs/notes/failures-measurement.md, under this title.
- **A test asserted the locked channel limits, and the pulse test's tolerances were loose.**
  tests/test_channel.py held the 5 GHz loss and crosstalk to the locked rows (signoff judges those), and
  its transient-against-IFFT tolerances (3 % peak, 2 % RMS) were about 100 times the agreement measured
  (through: peak 1.0e-5, RMS 1.4e-4; crosstalk: peak 1.4e-3, RMS 5.9e-4), with the RMS term never the one
  that rejected a case. Fix: the limit asserts removed (the smoothness check stays); tolerances 0.5 % peak,
  0.2 % RMS, 3 ps peak time; a 1.5 % echo 1 ns after the pulse (peak unchanged, RMS 3.1e-3) is rejected
  by the RMS term alone.

## The C++ model and the AMI library
- **The statistical eye's DFE cancelled the wrong cursor.** With the stand-in parameter file (a hand-written
  test input) at CTLE codes 36/36, the victim's first post-cursor at the summer is -12.0 mV; a tap of h1 =
  -12 mV closed the eye at 1e-12 instead of opening it. Cause: the cursor of bit k was taken at tau - k UI,
  so k = 1, the bit the DFE feeds back, was the pre-cursor. Fix: c_k = h_v(tau + k UI); the same run gives
  margin_1e12_ui 0.2891 and eye_height_1e12_mv 25.2 against 0.2188 and 17.1 with no tap
  (`model/build/rx_stateye tests/cases/model/standin_tt.params --c1 36 --c2 36 --tap 24`, model, uncommitted
  tree on top of c8d8db9). tests/test_model.py::test_stateye_dfe holds the known answers (no, half, full and
  wrong-signed tap on a 30 % post-cursor).
- **The AMI library crashed its Python host on a garbled parameter file.** AMI_Init segfaulted inside
  std::ostream while it built the error message. Cause: the library linked libstdc++ statically
  (-static-libstdc++) and was loaded into a process that already held the system's libstdc++; the two copies'
  locale facets mixed. Fix: libstdc++ linked dynamically (ami/Makefile); tests/test_ami.py
  (test_garbled_parameter_file_returns_an_error and 15 bad AMI_Init calls) returns errors with messages.

## Front end and bias: device voltages and headers
Runs: schematic, ngspice, uncommitted tree on top of c8d8db9, `taskset -c 3 signoff sim benches/blocks.toml
blk_NAME --corner tt,ss_hot,ss_cold,ff_cold -j 1`. Limits: npn13G2 Vce at most 1.4 V at ff_cold, and out of
saturation: Vbc at least 0.1 V under the kit device's saturation knee at the same corner, which the bias bench
now prints (Vbc where Ic of an Nx=1 device at 1 mA falls 1 % below its active line: 0.64 V tt, 0.51 V ss_hot,
0.72 V ss_cold, 0.72 V ff_cold); sg13_lv MOS at most 1.32 V.
- **bias: the follower q2 at 1.44 V of Vce at ff_cold.** Seen in blk_bias at ff_cold (no load on vb). Cause:
  q2's collector had 1 kohm to vcc and carried only its 0.1 mA bleed, so Vce = vcc - vb - 0.1 V; a larger
  resistor saturates q2 at ss_cold under the 0.5 mA test load. Fix: 500 ohm to vcc plus 8 kohm from q2's
  collector to vss, whose 0.3 mA (drawn beside q2, so its Vbe and the iref node do not move) makes the
  no-load drop 0.2 V while a load adds only 0.5 kohm per mA. blk_bias: q1/q2 Vce 0.80 (ss_cold, 0.5 mA load)
  to 1.34 V (ff_cold), Vbc at most 0.09 V; the block takes 1.49 mA from vcc at tt (was 1.20 mA).
- **bias: the header promised about 0.5 V of headroom for the reference source.** The bench now prints
  vcc - v(iref): 0.35 V at ss_cold, the least (0.5 mA more on vb; 0.40 V without it), 0.64 V at tt. Cause: the
  figure was taken at tt. Fix: the header and note give the four corners' figures from the bench.
- **ugbuf: the tails at 1.47 V of Vce at ff_cold.** Seen in blk_ugbuf at ff_cold. Cause: the tail's collector
  sat on the pair's common node, vcc - 0.25 V - Vbe - Rd*I, so Vce was about vcc - vb - 0.1 V and more at the
  sweep's extremes. Fix: Rt = 100 ohm between each common node and its tail's collector (DC only: the tail is
  a current source). blk_ugbuf: tails at most 1.26 V at ff_cold, buffer Vce 0.44 to 1.26 V, Vbc at most 0.44 V
  (ss_cold), gain, bandwidth and os_dac range within 0.01 dB, 0.02 GHz and 0.05 mV of before.
- **ugbuf: the bench's device sweep was twice what its note said.** The note said +-0.3 V differential, the
  deck swept each leg's EMF by +-0.3 V, +-0.6 V differential (1.17 Vppd, beyond the buffer's 0.75 to 0.9 Vppd
  linear range); there the input devices' Vbc reached 0.58 V at ss_cold and 0.53 V at ss_hot (ss_hot's knee:
  0.51 V). Fix: the device check sweeps +-0.4 V differential (0.78 Vppd, the buffer's linear range, 1.3 times
  the most ctle2 gives it with 0.8 Vppd at the pads) and the note says so.
- **ctle2: its tails at 1.415 V of Vce at ff_cold, unseen.** ctle2 had no block bench, and the ctle bench reads
  Vce only at equal code pairs; the new blk_ctle2 (ctle1 at code 0, ctle2 at 0, 37, 63) read 1.415 V at codes
  0 / 63 at ff_cold. Cause: the tail's collector sat on the emitter at 1.42 V at rest. Fix: Rt = 50 ohm between
  each emitter and its tail's collector: Vce 0.63 to 1.315 V, Vbc at most 0.35 V, the response within 0.063 dB.
  The ctle bench's tail lines still read Rt's drop (1.397 V at ff_cold: they need v(xc2.tp), v(xc2.tn)). Run:
  the section's blk_ctle2 command and `signoff sim signoff/ilinkctlerx.toml ctle --corner
  tt,ss_hot,ss_cold,ff_cold -j 1` on the same tree (rows met). Analysis: docs/notes/failures-blocks.md, under
  this title.
- **ctle1: its input device at 1.395 V of Vce at ff_cold.** Seen by the device check now in blk_ctle1 (code 0,
  0.76 Vppd at the pads): under the 1.4 V limit by 5 mV. Cause: vcc - vcm (0.37 V at ff_cold) + Vbe + the pad's
  swing. Not changed: no size of ctle1 lowers it without moving the response or vcm; written down as a small
  margin in the note.
- **Headers that disagreed with their netlists.** ugbuf's gain formula used re = 1/gm (42 ohm) and gave 1.4,
  against the bench's 1.04: the device's emitter-side resistance is 83 ohm at 0.63 mA (kit emitter resistance
  28.5 ohm at Nx=1, high injection), now printed by the bench as re'/Rd = 0.957 at tt. ctle1's header called
  its rhigh resistors about 20 kohm: they are 26.2 kohm. ctle1's emitters were said to reach about 1.35 V at
  ff_cold: 1.29 V at rest by the bench. Fix: the headers say what the netlists and benches give; every size
  that follows from a formula is a `.param` line with the formula beside it (bias, ugbuf, ctle1, ctle2,
  rx_term).

## Logic: the offset loop's os counter fed by the even and odd decisions together
- Seen: with the even slicer at +10 mV and the odd at -11 mV (summer input), a buffer offset that os_dac could cancel ended with os anywhere in a wide span and a trim railed (logic bench, stand-in parameter set, uncommitted tree on top of c8d8db9).
- Cause: with the two slicers' offsets apart by more than the noise, the sum of their ones is 16 of 32 over the whole span between their two balance points, so the os counter saw "balanced" everywhere there.
- Fix: rx_offset_loop finds the os code that balances the even slicer, then the one that balances the odd slicer, and settles at their midpoint; the trims share the difference. Its limit, written in the module: each data slicer's own total offset must lie within os_dac's range.

## Logic: sign-sign LMS never "settled" with a coarse level DAC
- Seen: training ran into the LMS phase's time-out with the level steady at the data level (logic bench, stand-in parameter set, 4 mV a level step, uncommitted tree on top of c8d8db9).
- Cause: the settling test counted changes of direction; with the data level inside one DAC step the vote sum is a random walk that seldom reaches its threshold, so there were none.
- Fix: the LMS phase runs a fixed number of word clocks (coarse gear first) and ends unless a loop is railed; a railed loop still runs into the time-out and the fail status.

## Logic: gearbox word one word late after alignment; PRBS checker counted the realignment
- Seen: the bench's own comparison of data[63:0] with the PRBS7 found half the bits wrong after alignment, and the checker counted 3 to 5 errors right after it (logic bench, uncommitted tree on top of c8d8db9).
- Cause: the aligned word was cut from the window's next value (one more word shifted in) rather than its present one; the framing change breaks the checker's seven-bit history once.
- Fix: data is taken from the present window; the gearbox flags the first word of a new framing and the checker only refills its history from it (and clears its counters).

## Logic: CTLE codes from a one-dimensional ladder of boost
- Seen: the search along rs = cs on both stages chose codes with a 14 mV eye at 1e-12 where other codes gave 70 mV (rx_stateye on the stand-in parameter set; rx_train, uncommitted tree on top of c8d8db9).
- Cause: the best codes had rs and cs far apart (a low zero with little degeneration), off the ladder; the score's first form (the level's 1/8 quantile with a tap that had not caught up) was also too flat to tell codes apart.
- Fix: a 4 x 4 grid of both stages alike, then coordinate steps of 2 and 1 on each of the four fields; the tap adapts longer before each score, the grid starts at the most boost (the tap grows from 0), and the score is the level's 1/16 quantile.
- **Clocks driven straight from the bench, no wire loads on the slicer outputs, latch outputs and clocks.**
  Cause (design review of the first lane): the parents had no clock buffers and no cw_ capacitors, so the
  bench's 25 ohm sources drove the slicers and the first divider, the divider outputs up to 21 latch clocks.
  Fix: a CML clock buffer leaf, clkbuf (1 mA, 300 ohm, level A), on ck5i, ck5q and the divider outputs that
  drive the deserialiser; estimated cw_ capacitors on every net between blocks; ck5q enters clkgen without the
  inversion. Run: `signoff sim benches/blocks.toml blk_clkbuf --corner tt,ss_hot,ss_cold,ff_cold -j 1`
  (uncommitted tree on top of c8d8db9): 7 to 11 ps into three slicers, 19 to 29 ps into twenty latches, duty 49.9
  to 50.0 % (docs/notes/clkbuf.md). Analysis: docs/notes/failures-blocks.md, under this title.
- **The lane had no DC operating point.** Cause (review): 41 regenerative latches with three solutions each,
  C2MOS slave nodes tri-stated while the clock stands still, dividers with no reset. Fix: the dividers of
  cml_latch_r (a reset branch from rst_n), rst_n through cml_div2, clkgen, rx_slice and cmos_demux4 (its slave
  nodes cleared), .nodeset lines on the 1:2 tree's holding latches. Run: `signoff sim benches/blocks.toml
  blk_cml_latch --corner tt,ss_hot,ss_cold,ff_cold -j 1` (uncommitted tree on top of c8d8db9): the reset
  operating point at the four corners, the dividers running after release. Not met: an operating point of
  clkgen with the whole deser (scratch op runs at tt, every solver option tried); cause not found, open.
  Analysis: docs/notes/failures-blocks.md, under this title.
- **The error path's single latch left the CMOS -1 to +39 ps of setup margin.** Cause: xlx, a latch
  transparent while c125i is high, changed e 400 ps away from the data streams. Fix: two master-slave
  flip-flops of cml_latch on the path of the even stream eaa (c25i, then c125q), so e changes with the
  eight data streams; e_k is the error decision at bit 8k+6 of the word (E = 6, deser's header).
- **cml_latch's header said 667 ohm, the netlist has 651 ohm.** Fix: header and netlist agree (651 ohm,
  a .param with the length formula; the kit's rppd gives 650.7 ohm at w = 1 um, l = 2.26 um).
- **The tails of every CML latch sit at the edge of saturation at ss_cold.** Seen in the cml_latch bench
  with the internal junction voltages printed (uncommitted tree on top of c8d8db9, ss_cold): each latch's
  tail at the clock's crossing: terminal Vce 0.305 V, internal Vce 0.245 V, base-collector 0.64 V
  forward (tt 0.36 V). Cause: vb (1.11 V at -40 C) against the clock pair's common emitter one Vbe
  under the follower's crossing level. Not fixed (it needs vb or the clock pair's level moved).
- **The tap pair saturated at full tap, so the tap range could not be used.** Cause (review): the feedback
  came from the slicer at level A straight onto the tap pair's bases, while the summer's output goes down to
  vcc - 0.65 V at full tap: at ss_hot the on tap device at Vce 0.26 V, base-collector forward by 0.61 V, and the
  tap_dac's sinks at 1.44 to 1.76 V. Fix: the tap bases driven from an emitter follower and a divider to vcc
  (vcc - Vbe/2), tap_dac an lv NMOS DAC under an npn13G2 cascode. Run: `taskset -c 1 signoff sim
  benches/blocks.toml blk_tap_dac --corner tt,ss_hot,ss_cold,ff_cold -j 1`, uncommitted tree on top of c8d8db9,
  schematic. Analysis: docs/notes/failures-blocks.md, under this title.
- **A major-carry step of the tap code glitched 31 LSB.** Cause: binary HBT sinks switched at their bases turn
  on and off at slightly different instants, nothing smoothing the sum (about 150 mV at the summer at 31 -> 32);
  its 1.5 uA sinks were where ngspice's time steps collapsed. Fix: tap_dac a steered lv NMOS binary DAC at 1/12
  scale into a filtered diode, mirrored x12 under one npn13G2 cascode; unit devices with m = 2^k and 4 um
  switches (tried on the way: cells switched off, cells sized by width, 1 um switches). Run: the blk_tap_dac
  command above (glitch_carry_max_lsb, monotonic), uncommitted tree on top of c8d8db9. Analysis:
  docs/notes/failures-blocks.md, under this title.
- **The new tap_dac took over 15 ns to come up after power-up.** Seen in blk_dfe_loop (supplies ramped
  from 0): h1 at 15 ns was 1 mV instead of about 50 mV at code 8. Causes, one after the other: the
  reference's 32 uA charging 1.4 pF of L = 2 um gates (about 17 ns); the output diode's 1 pF charged by
  I_dac alone; the filter capacitor tied to vddl, which rose with vddl, held the pmos diode off and let
  the node come down only by I_dac. Fix: 150 uA reference into 0.6 pF of L = 1 um gates, the output
  mirror at 4 x I_dac with L = 0.25 um, the filter capacitor to vss. Run: `taskset -c 1 signoff sim
  benches/blocks.toml blk_dfe_loop --corner tt` (h1_mv), uncommitted tree on top of c8d8db9.
- **A supposed slip: block benches at the typical supplies (withdrawn).** Seen: a deck's own
  `.param vdd=2.5` and `.param vddl=1.2` come after signoff's header, and in ngspice the last `.param`
  wins (a two-line deck printed 2.5 V with 2.375 V defined first); this was first read as every block
  bench running its corners at 2.5 V and 1.2 V. Checked afterwards: signoff writes the corner's
  `.param vdd` and `.param vddl` once more after the deck's last line (before `.end`; seen in the
  frontend deck at ss_hot of a signoff run, lines 133 and 134), and a three-line deck (2.375, 2.5, 2.375)
  prints 2.375 V. So every deck ran at its corner's supplies; the earlier corner figures stand. The three
  benches of the DFE tap path no longer carry the lines (nothing else changed by it).
- **The DFE loop has no DC operating point.** Seen: op of the dfe parent (or of its loop with the
  slicers) fails through gmin and source stepping and ngspice's transient op ran for minutes without an
  answer; a whole slicer with its clock held made the tap_dac bench's DC sweep fail at ss_hot and
  collapsed its time step at tt. Fix: blk_dfe_loop starts from 0 V with ramped supplies (uic), as the
  lane does, and takes its input levels from calibration copies during the run; the tap_dac and dfe_sum
  benches load the summer with the slicer's input pair. The tap_dac bench needs `.options rshunt=1e9`
  (1 Gohm to ground on every node) for the operating point at code 1, where its mirrors are in weak
  inversion.
- **A slicer resolved a 9 mV decision as the previous bit after a long run of that bit.** Seen in the
  first blk_dfe_loop runs: at tt the odd slicer, at ss_hot the even one, held at +1 for 15 to 18 ns,
  resolved -9 mV at its input as +1 (its master tracked -1.8 mV, then regenerated to +0.2 V); the same
  slicers resolved every later +-9 mV toggle. Cause not found (a slow, history-dependent offset of some
  10 mV in the slicer: its bench's territory). Workaround in the loop bench: the start windows alternate
  +-50 mV, so no 10 mV toggle follows a long run of one bit. Run: `taskset -c 1 signoff sim
  benches/blocks.toml blk_dfe_loop --corner tt` and `--corner ss_hot` on the earlier pattern,
  uncommitted tree on top of c8d8db9 (toggles_ok_o2e = 0 at tt, toggles_ok_e2o = 0 at ss_hot).

## Characterisation: per-code operating points too slow in the whole dfe
- Seen: an operating point of the front end with the whole dfe (three slicers, their DACs, the deserialiser's first stage) took 23 s at tt (7 s without the first stage), and a DC sweep of a DAC code fell back to gmin stepping at nearly every code, about 1 s a point even for a DAC alone (benches/charac.py decks dc_os, dacs, uncommitted tree on top of c8d8db9; 358 s for the four DACs' codes).
- Cause: each code step is a jump of the DAC's switches that Newton's method from the previous point does not follow; the bistable latches make each fresh operating point slow.
- Fix: each DAC alone gives its output current at every code in one transient (code pins stepped through 1 kohm, its outputs held at the voltages of its loads); the real chain gives the figure at three or four codes; each code's figure is interpolated through its current. The CTLE's AC sweep runs on the chain up to both summers (no slicers), 1.4 s a code.

## Characterisation: a code step in a transient collapsed the time step
- Seen: "Timestep too small ... trouble with xbias.xq1" (or xbuf.xq2) at the first code change of a transient of the front end with the dfe, with the trapezoidal rule and with Gear at reltol 1e-3 (benches/charac.py, uncommitted tree on top of c8d8db9); ngspice also prints "The temperature limiting function received NaN" at the operating point.
- Fix: Gear, reltol 1e-4 and gmin 1e-10 in the transients that step codes; not understood further (the VBIC self-heating node is the suspect).

## Characterisation: .nodeset left the held slicer metastable
- Seen: with the odd slicer's master held (static clock) and a .nodeset on its trim nodes for +1 or -1, the operating point (after gmin stepping) had q_p - q_n = 3e-8 V: the balanced, metastable state, and h1 came out zero (benches/charac.py dc_tap_p, uncommitted tree on top of c8d8db9).
- Fix: the odd slicer's own trim DAC at code 0 or 63 tips the held master to one side; the held decision is read at every point (a large tap current can still flip it, which the h1 arithmetic takes into account).

## Characterisation: the DFE loop-time test locked up
- Seen: at tap code 63 with +-0.15 V at the pads the odd decision never changed and no feedback step reached the even summer (benches/charac.py slicer deck, uncommitted tree on top of c8d8db9).
- Cause: h1 (about 0.3 V at code 63) exceeded the main path's swing at the summer, so each path's feedback decided the other's slicer (error propagation), not the input.
- Fix: the loop-time test runs at tap code 32 with +-0.25 V at the pads; it fails with a message when no feedback step is seen.

## Offset, trim and level DACs (design review of the first lane)
- **A major-carry step of os_dac and trim_dac glitched 56 to 130 LSB; the DACs' smallest HBT sinks stalled ngspice.**
  Seen by the review in the old block benches at 5e9ae8e (glitch_mid_lsb up to 130) and in the lane (the step
  collapsed on os_dac's 1.5 uA sink). Cause: each bit switched its own HBT sink's base from a driver sized to the
  bit, so bits turned at different instants; the lowest bits were single HBTs at 1 to 5 uA. Fix: an lv NMOS
  current-steering DAC under one npn13G2 cascode a side, the upper three bits thermometer-decoded, every element
  alike, each gate on a 0.65 ns divider edge. Run: `signoff sim benches/blocks.toml blk_lvl_dac --corner
  tt,ss_hot,ss_cold,ff_cold -j 1` (and blk_os_dac, blk_trim_dac), uncommitted tree on top of c8d8db9: worst glitch
  0.88 to 1.09 (lvl_dac), 0.66 to 1.10 (trim_dac), 2.79 to 3.54 LSB (os_dac), monotonic. Analysis:
  docs/notes/failures-blocks.md, under this title.
- **The DACs' cascodes over 1.4 V of Vce at ff_cold.** Seen by the review: os_dac's cascodes 1.50 V, trim_dac's
  and lvl_dac's 1.55 V at ff_cold with a load node near vcc. Cause: vcas = 0.70 vcc put the emitter nodes
  near 1.0 V. Fix: vcas = 0.787 vcc, the emitter nodes at 1.2 to 1.27 V at ff_cold (just under the lv
  switches' 1.32 V), with 100 kohm bleeds that hold them there while a side carries no current. Shown by
  the same runs: Vce at most 1.29 V (lvl_dac), 1.30 V (trim_dac), 1.18 V (os_dac) at ff_cold; Vbc at most
  -0.27 V at every corner run (forward active at ss_cold); lv MOS at most 1.27 V.
- **Thermometer elements 110 ps late, 4 to 6 LSB at the carries.** In the first lv version (gates driven
  0 to vddl through 10 kohm into 10 fF) the decoder's input inverters drove up to seven gate inputs, and
  the thermometer elements switched about 110 ps after the binary ones (a development copy of the trim
  bench at tt). Fix: larger input inverters on the decoded bits and a slower, matched gate edge.
- **A full-scale step overshot by 25 LSB.** trim_dac at tt, gates swinging to vss: each element's source
  node fell to 0.1 V where its two gates crossed, and the charge that brought it back came through the
  newly-on switch. Fix: each gate is a divider to vddl, swinging vddl/3 to vddl, so the pair crosses near
  2/3 vddl and the source stays in saturation: 3.0 LSB of overshoot on trim_dac at tt, 0.05 on lvl_dac.
- **A low rail for the gate drivers left them off.** A 0.67 V rail (lv NMOS diode) under the drivers' NMOS
  (bulk on vss) gave them too little Vgs: the gates never switched, which showed only as 3 ns of settling
  and glitches of 0 in the trim and lvl benches; a waveform of os_dac (development copy) showed the
  driver's output standing at vddl. Replaced by the divider above.
- **No operating point at ss_hot with the slicer as load.** The trim and lvl benches' DC analyses at ss_hot
  end in "Transient op failed, timestep too small" (the bias block's or the vb stand-in's device named),
  in the same runs; a plain `op` of the same deck converges, and `rshunt`, the conventions' vb stand-in and
  rppd gate dividers did not help (copies of the deck outside the repository). The os_dac bench (ugbuf as
  load) converges at ss_hot. Cause not found; ss_hot has no trim or lvl figure.
- Correction to the cascode entry above: the largest Vbc of those runs is -0.21 V (os_dac at ss_cold), not
  -0.27 V; every cascode stays forward active.
- **A uic start with the clock sources at their full level puts the clkbuf's input pair at 2.2 V of
  forward bias.** Seen in scratch copies of the start-up bench (tt, uncommitted tree on top of c8d8db9):
  with uic, vcc ramped from 0 and the 5 GHz source at vdd - 0.3 .. vdd from t = 0 (as the lane deck
  drives its clocks), the transient stopped at its initial time point ("trouble with xbq.xqi_p"); the
  same with the sources referenced to the vcc ramp (stopped at xbq.xqi_p), and earlier at the vb
  stand-in's diode (xqbr) when its 100 uA started at t = 0. Cause: under uic every node starts at 0 V
  while the sources do not. A lane that keeps uic needs its clock sources to ramp with vcc; the point
  of the reset is to start from the operating point instead (still open, entry above).
- **slicer: a sampled bit lost to the next one during the hold.** Seen (review): at +-0.3 V the master flipped
  to the next bit in 13 of 13 decisions at tt, ss_hot and ff_cold; the error slicer failed 7 of 13 at +-0.2 V.
  Cause: the master's always-on input pair and the trim and level currents (sunk from the master's nodes) pulled
  against a 1.3 mA hold pair capped near 0.3 V; a larger hold tail alone still lost at tt. Fix: a limiting
  stage ahead of the master: an always-on degenerated preamplifier (0.9 mA) carries the trim and level, the
  master's input pair 0.25 mA against a 2.0 mA hold tail (cost 4.4 mA instead of 3.4 at tt). Run: `signoff sim
  benches/blocks.toml blk_slicer --corner tt,ss_hot,ss_cold,ff_cold -j 1`, uncommitted tree on top of c8d8db9: 0
  wrong of 13 in every case at four corners, DFE loop 68 ps at ss_hot. Left: the clocked tails at 0.59 V of
  forward Vbc at ss_cold. Analysis: docs/notes/failures-blocks.md, under this title.
- **slicer bench: a starved bias reference, a stalled DC sweep and a thermal offset.** Cause: an unbuffered diode
  reference lost a third of its 100 uA to nine slicers' bases; a nested DC sweep stalled in gmin stepping at
  ss_hot; thresholds read on a slow triangle carried 8 mV of self-heating history at tt; six tracking slicers on
  one source shifted each other. Fix: a buffered reference; thresholds from short triangles about each threshold
  from an operating point near it (within 1 mV of a DC sweep at tt); each tracking slicer on its own legs. Run:
  as the entry above. Analysis: docs/notes/failures-blocks.md, under this title.

## Logic on the typical-corner parameter set: the level DAC does not reach the data level
- Seen: `bash benches/logic.sh` on tests/cases/logic/tt.params (charac.py's development run at tt, model, uncommitted tree on top of c8d8db9): every case trains (done at 6.5 to 6.9 us) and every link is error-free, but the level ends at code 63 with P(e = 1 | d = 1) = 0.99 to 1.00 in 7 checks (failures = 7).
- Cause: lvl_v reaches +111 mV at code 63, and at the chosen CTLE codes nearly every sample decided 1 lies above that at the even summer. With the level below the whole upper eye the error slicer says 1 whatever the previous bit, so the tap's sign-sign LMS has no gradient (its tap is where the CTLE search left it) and the CTLE score saturates at the top code, so the search cannot tell good codes apart.
- Fix: not made. It needs a level range above the data level (lvl_dac's full scale, or the error slicer's trim added to the level), or a smaller summer swing; the bench's check stays and fails until then.

## DFE loop, odd slicer -> even summer at ss_hot: "not closed" was a slicer decision after a 16 ns run of one bit
- Seen: blk_dfe_loop at ss_hot, uncommitted tree on top of 5d3ea48: toggles_ok_o2e = 0; the first wrong decision
  was the odd slicer's at its first 10 mV toggle, after it had held +1 for 16 ns (its summer settled at -11.2 mV).
- Cause: the slicer's history-dependent offset (the HBTs' self-heating, about 5 ns) toward a bit held for many
  time constants; a 160-bit run is no part of the data. The even summer's settling was not the cause.
- Fix: the bench runs one transient a direction, the toggling slicer on +-50 mV from 1 ns before its 10 mV
  decisions. Run: `taskset -c 1 signoff sim benches/blocks.toml blk_dfe_loop --corner ss_hot`, uncommitted tree
  on top of 6b1c21f (toggles_ok_o2e = 1, margin_ps_o2e 45.8; corrected below). Open for the slicer.
- Analysis: docs/notes/failures-blocks.md, under this title.

## DFE loop at ss_hot: a 70 ps loop figure from the other slicer's output dip, through the tap pair
- Seen: blk_dfe_loop at ss_hot, loop_ps_e2o = 70 ps, while the odd summer's output was within 10 % of its step
  47 ps after the clock edge; 100 ps after the edge it moved again by 4 to 5 mV (the waveforms as above).
- Cause: when the even slicer's slave closes at the next clock edge (100 ps after its decision, the odd slicer's
  sampling instant) its output de dips by 30 to 45 mV. cff passes the dip to the tap base t, which swung only
  0.15 V (k = 0.5): the tap pair's steering moved by 4 % at 125 C, the summer's output by 4 to 5 mV while the odd
  slicer resolved, and the bench's final-value window (125 to 145 ps) fell in the dip.
- Fix: divider ratio k = 0.6 (rd 0.96 kohm, ru 1.44 kohm, the same 2.4 kohm): 0.18 V at t, the pair deeper in
  its limiting range. Run: `taskset -c 1 signoff sim benches/blocks.toml blk_dfe_loop --corner ss_hot`,
  loop_ps_e2o = 53.0, loop_ps_o2e = 54.2, uncommitted tree on top of 6b1c21f. A smaller cff (25 fF at k = 0.5)
  only slowed the loop by 4 ps (a scratch copy of the same deck).

## dfe_sum: follower tails in saturation at ss_cold
- Seen: blk_dfe_sum and blk_dfe_loop at ss_cold (uncommitted tree on top of c8d8db9): the follower tail qse at
  Vbc 0.44 to 0.48 V with its feedback input low.
- Cause: rcs = 560 ohm in its collector took 0.42 V at 0.75 mA; with fb low at vcc - 0.3 V and Vbe at -40 C the
  collector sat under vb.
- Fix: rcs = 330 ohm (0.25 V). 400 ohm still left 0.31 V. Run: `taskset -c 1 signoff sim benches/blocks.toml
  blk_dfe_sum --corner ss_cold,ff_cold -j 1`: Vbc 0.25 V at ss_cold, Vce 1.33 V at ff_cold (the same tail), uncommitted
  tree on top of 6b1c21f.

## tap_dac: h1 at code 63 under 0.23 V at ss_hot
- Seen: blk_tap_dac at ss_hot (uncommitted tree on top of c8d8db9): h1_fs_mv = 227.8, under the +-0.23 V the DFE's
  tap range needs at every corner (the LSB 18.9 uA there against 24.1 uA at tt).
- Cause: the reference is ratiometric to RL (rref and RL are both rppd), but the LSB still falls with vcc - Vgs of
  the reference diode and with the output mirror's bow at ss_hot; rref had been set for 0.3 V at tt alone.
- Fix: rref 13.8 -> 13.1 kohm (LSB 25 uA at tt). Run: `taskset -c 1 signoff sim benches/blocks.toml blk_tap_dac
  --corner tt,ss_hot,ss_cold,ff_cold -j 1`: h1_fs_mv 310.7 / 251.9 / 256.3 / 373.9 (tt / ss_hot / ss_cold / ff_cold),
  uncommitted tree on top of 6b1c21f. The LSB's spread (18.8 to 32.3 uA) is not narrowed.

## Correction to the two DFE loop entries above (odd slicer -> even summer at ss_hot; the 70 ps loop figure)
- Their ss_hot figures (toggles_ok_o2e = 1, margin_ps_o2e = 45.8, loop_ps_e2o = 53.0, loop_ps_o2e = 54.2) came from
  a run with k = 0.6 but rcs = 400 ohm and rref = 13.8 kohm, uncommitted tree on top of 5d3ea48, not 6b1c21f. The
  final design (rcs = 330 ohm, rref = 13.1 kohm) gives at ss_hot margin_ps_e2o = 46.9 and margin_ps_o2e = 45.7
  (`taskset -c 1 signoff sim benches/blocks.toml blk_dfe_loop --corner tt,ss_hot,ss_cold,ff_cold -j 1`, uncommitted
  tree on top of 6b1c21f; the four corners are in the dfe_sum note).

## The lane with today's blocks: the time step collapsed again at 4 ps
- **Both tt segments stopped at 15.55 ns.** Seen in `signoff sim signoff/ilinkctlerx.toml lane --corner tt`
  (fixed codes, the blocks of 6a8a228 to 5d3ea48 with the clock buffers and resettable dividers): "Timestep
  too small; time = 1.5546e-08 ... trouble with xdut.xdes.xcck.xq2" (the follower of the CMOS clock's
  cml2cmos), trapezoidal, 4 ps step limit, in both segments. Copies of segment 0's deck run to 16.5 ns, one
  change each: with reltol 2e-4 it stopped at 16.45 ns at the same device; with a 3 ps step limit it ran
  through. Cause, as before (the first lane's NaN entry above): a bad time point that ngspice accepts at a
  follower's edge, seen only with the larger step limits; not found further. Fix: the lane's step limit is
  3 ps, its retry's 2.5 ps.

## Offset deck (and the noise deck's operating point): no DC operating point at tt and ss_hot
- Seen: the offset deck's netlist cut to one `op` (`signoff sim signoff/ilinkctlerx.toml offset --corner C
  --samples 0`, ngspice-45, schematic, uncommitted trees on top of 6a633fd and 302b4f0): gmin and source stepping
  fail at tt and ss_hot, the transient op does not end in 60 to 90 s; ss_cold and ff_cold converge (13 to 15 s).
  Every solver option and nodeset line tried failed; taking the slicer's two regenerative pairs out (a diagnostic
  copy) made it converge at every corner; no floating node was the cause.
- Fix: none within a block's DC path or the deck's options. An op from a full nodeset of a converged solution
  works at tt in 7.5 s but would need one set a corner (the settling pass of the entries below). Open then.
- Analysis: docs/notes/failures-blocks.md, under this title.

## lvl_dac: level range +-110 mV, short of the data level
- Seen: the model with the typical corner's characterised parameters railed the error slicer's level at code 63 (+111 mV at tt) with 99 to 100 % of the decided 1s above it: sign-sign LMS got no information. The DAC steered 300 uA (0.38 mV/uA through the slicer's preamplifier).
- Cause: the range was held at 300 uA for an input-tail budget (0.36 mA) of the slicer before its degenerated preamplifier existed; the preamplifier steers up to its 0.9 mA tail. Its reference (rppd from vcc) also moved the current 1.55 times from ss_cold to ff_cold.
- Fix: 64 units of 10.94 uA (0.70 mA steered, three quarters of the preamplifier's tail); reference copied from the slicer's tails (npn13G2 on vb, rppd emitter resistor, hv PMOS mirror), so the current tracks the preamplifier's tail over the corners. Slicer unchanged.
- Run: `signoff sim benches/blocks.toml blk_lvl_dac --corner tt,ss_hot,ss_cold,ff_cold -j 1`, uncommitted tree on top of ab65f88 (figures in the lvl_dac notes).

## lvl_dac: hv PMOS reference mirror too small
- Seen: first try, 482 uA instead of 700 uA steered; the PMOS diode sat at 2.1 V of Vsg and left qref saturated (Vce 0.01 V).
- Cause: sg13_hv_pmos w = 4u l = 2u is far too weak for 87.5 uA.
- Fix: w = 40u (ng = 4), l = 1u: Vsg about 1.0 V at tt.
- Run: probe op at code 63, tt, uncommitted tree on top of ab65f88.

## lvl_dac bench: servo sweep settled one code with a bit at the wrong level
- Seen: with the threshold servo on, a DC sweep over the codes at ff_cold gave code 2 the level of code 0 (a -9 mV step, then +27 mV), though the servo's residual was 0.03 mV.
- Cause: at that swept point the DAC's d1 input (bench bit source with floor()) settled low; the DAC current equalled code 0's.
- Fix (bench): the servo sweep runs up and down and each code takes the sweep whose DAC current matches the plain transfer's; level_bad_codes counts codes where neither does. A fresh op at each code instead did not converge (no operating point without the sweep's continuation).
- Run: stand-alone ngspice of the bench's DC part at ff_cold, uncommitted tree on top of ab65f88.

## lvl_dac bench: still no DC operating point at ss_hot
- Seen: "Transient op failed, timestep too small" on the first DC analysis at ss_hot, with `.options rshunt=1e9` as well (gmin and source stepping fail first).
- Cause: not found in the time; a plain op of the same circuit (code 63, no servo) converged at ss_hot in a stand-alone run.
- Fix: none yet; next to try: a .nodeset of the slave's outputs, or the transfer from a short transient from ramped supplies.
- Run: `signoff sim benches/blocks.toml blk_lvl_dac --corner tt,ss_hot,ss_cold,ff_cold -j 1`, uncommitted tree on top of ab65f88 (the ss_hot ngspice process was stopped after its first DC analysis failed).

## lvl_dac bench: transient finds no start after the servo was added
- Seen: with bench sources on the summer's legs (the differential input split evenly, plus a threshold servo that is off outside its sweeps), the step transient stops at 63 ps ("Timestep too small", in the slicer's clock follower or the bias block's reference) at tt, with or without `.options rshunt=1e9`, with the servo sweeps before or after it, and with a `reset` before it; the step figures then read 0.
- Cause: not found in the time. The bench before the servo (plain voltage sources on the legs) ran the same transient (worst one-LSB glitch 1.08 LSB at tt).
- Fix: none yet; the DC figures (transfer, level, headroom) are valid. Next to try: plain voltage sources on the legs for the transient (the servo in a second deck), or the servo's B-sources removed before the transient.
- Run: `signoff sim benches/blocks.toml blk_lvl_dac --corner tt`, uncommitted tree on top of ab65f88.

## Characterisation: an operating point of the whole dfe from a settling pass (the noise, static and slicer decks)
- Seen: the noise deck, the code sweeps and the slicer deck's operating point (benches/charac.py, the whole dfe,
  clocks held) found no DC operating point at tt; settling passes (uic, written by wrnodev as a .nodeset) of 4, 8,
  30 ns, with and without an iref kick, left the bias not up or every latch metastable (tt, uncommitted tree on
  top of f66581a).
- Fix: the settling pass kicks iref 1 mA from 0.2 to 0.6 ns, holds the pads at a tip level with one clock pulse,
  runs 25 ns: every latch holds a decision and the decks converge by plain Newton (noise deck 38 s); the nodeset is
  the corner's own first pass. A code sweep from it still fell into gmin stepping, so h1 and thresholds come from
  one transient (the static deck).
- Analysis: docs/notes/failures-characterisation.md, under this title.

## tap_dac in the dfe: a code step takes several ns (found by the characterisation)
- Seen: in the static deck (tt, uncommitted tree on top of f66581a) after 1 ns at code 0 the even summer showed no
  h1 at all within 3 ns at codes 21, 42 and 63 (itap node unmoved at 1.435 V); from code 1 in 1.5 ns steps to 21, 42,
  63 the summer's output still moved by 10 to 20 % of h1 over each step's last 0.45 ns (h1 at code 63 reached 0.14 V
  of its 0.3 V); from 63 back to 1 the same slow tail; in the slicer deck a step 0 -> 32 at 2.55 ns gave no feedback
  step at all by 3.9 ns, so the loop-time test failed ("loop: no feedback step").
- Cause: not analysed here (the tap DAC's block bench owns it): the output mirror's gates (pf, gno) charge from the
  code's own current, and from code 0 none flows (its header: "slower at the lowest codes").
- Workaround in the characterisation: h1 at one code (32) held from the deck's start (the settling pass brings the DAC
  up), tap_v per code scaled by the DAC's current per code; the loop-time test in its own deck at tap code 32 from the
  start. Open for tap_dac: the logic changes the tap code by one LSB a step, which this does not exercise.

## Offset bench: a full .nodeset gives the operating point at mid codes, not after a code step
- Seen (tt sample 1, scratch decks on the offset bench's netlist, uncommitted tree on top of f66581a): a full
  .nodeset from a 20 ns transient gives the op at mid codes by plain Newton, but after one code step Newton, gmin
  and source stepping fail; a code homotopy fails where two bits switch together.
- Cause: a code step is a jump of DAC sinks that Newton does not follow; self-heating makes a transient slow to DC.
- Fix: benches/offset.sh, three runs of benches/offset.sp a sample: settle 20 ns and write every node, the op at
  mid codes (gains, pretrim), the loop on one transient (alter, resume 3 ns), settle and the op at the codes found.
  Run: `taskset -c 4 bash benches/offset.sh` on signoff's tt_sample_1 header and netlist, uncommitted tree on top
  of f66581a, schematic: trimmed_mv 1.062 (DC). Seen with it: sample 1 pretrim 108.4 mV, os_dac railed.
- Analysis: docs/notes/failures-offset.md, under this title.

## Characterisation: the DACs deck at ss_cold, and a tap sweep run downwards
- Seen: `taskset -c 1 signoff sim signoff/ilinkctlerx.toml model --corner ss_cold`, uncommitted tree on top of
  f66581a: the dacs deck stopped (the level DAC's carries still moving 1.7 to 2.3 LSB at the slot's end); the tap
  DAC swept downwards read 7 % of full scale at code 0, a false tap_v[0] of 22 mV that failed the logic's offset phase.
- Fix: 2.8 ns slots, two for each tap, trim and level code, every DAC swept upwards from code 0.
- Then (`signoff sim ... model --corner tt` and `--corner ss_cold`, uncommitted tree on top of d0a137b): the tap
  DAC still moved 0.79 / 0.73 LSB at codes 7 / 8 over a slot's last 30 % (0.5 allowed): the characterisation stops.
  Open then: the tap DAC's current per code from a DC sweep of the DAC alone (done later, below).
- Analysis: docs/notes/failures-characterisation.md, under this title.

## The lane after the repairs
- **Energy over the specification's 18 pJ/bit at tt.** The tt lane with today's blocks (fixed codes, 704
  bits compared, 0 errors; `benches/lane.py --fixed-codes` with signoff's tt header and netlist of the
  tree at f66581a, two segments) drew 71.9 mA from vcc and 3.0 mA from vddl: 18.35 pJ/bit, where the
  first lane drew 56.6 mA and 2.1 mA (14.41 pJ/bit). Cause: the repairs added current: three slicer
  preamplifiers (about 1 mA each more), four feedback followers (0.75 mA each), five clock buffers
  (about 1 mA each), the DACs' references. Not yet fixed: the row is pending. Where to win it back,
  not run: the 20 latches of the 1:2 tree's second stage run at 2.5 Gb/s and could run at a lower
  current with larger loads (about 0.3 mA each, 6 mA in all), and the clock buffer of ck5q drives two
  latches only.
- **The model bench in the lane.** The lane was written to take its codes from the model bench
  (characterise, train, statistical eye) and to compare the AMI model's eyes with its own on each
  segment's pad waveform. The model bench did not run through in time: its noise deck found no DC
  operating point (the dfe's latches are bistable at DC with static clocks); the two-pass operating point
  (a settling transient's every node as the .nodeset) fixed that, and the characterisation then ran
  through at tt in 626 s, but the tap DAC's slow code steps failed the DAC deck's settling check at tt
  and ss_cold. So the lane runs on FIXED_CODES (CODES_FROM_MODEL = False in benches/lane.py), the model
  bench is not declared in the sign-off configuration, and training_time and ami_agreement stay pending.

## Offset over mismatch: the first 30-sample run
- **Attempt 1: one sample of 30 left 7.27 mV after trim.** Run: the clean-clone `.ci/run` at 4b8cca5 (`signoff
  run`, offset bench, 30 fixed-seed mismatch samples at tt, schematic): 28 samples 0.40 to 2.69 mV, sample 3 no
  value (its transient aborted, next entry), sample 15 7.27 mV (odd slicer), over the 6 mV; pretrim 18 to 139 mV
  at the pads; os and the odd trim railed at code 0. Cause not yet separated then (the DACs or the CTLE's low DC
  gain; found in attempt 2 below). Analysis: docs/notes/failures-offset.md, under this title.

## Offset bench: sample 3's settling transient aborted
- Seen: `signoff sim signoff/ilinkctlerx.toml offset --corner tt --samples 3 -j 2` (schematic, uncommitted tree
  on top of 015dded): sample 3's settling pass stopped at 8.53 ns on lvl_dac's reference HBT after a NaN.
- Cause: numerical: the same deck ran through with any one of the sparse solver, 20 or 50 ps, trapezoidal, gmin 1e-10.
- Fix: benches/offset.sh reruns a pass that says "timestep too small" once, whole, with -D offset_robust=1 (20 ps,
  the sparse solver on pass 1); offset_retries counts it; the figures come from DC points, so unchanged. Run:
  benches/offset.sh by hand on sample 3's files, core 2, the same tree: retried, trimmed 0.41 mV.
- Analysis: docs/notes/failures-offset.md, under this title.

## Offset over mismatch: attempt 2 (offset_trimmed row), the DACs' ranges
- **Where the pretrim offset comes from**: the kit's HBT area mismatch (10 % of Is a device) in the CTLE stages,
  ugbuf, the summers and the slicers (scratch copies, mismatch in one block at a time, tt), not the lv NMOS DACs.
- **What each DAC must cover**: os_dac 53.5 mV rms, 113 mV at most at the pads, against +-84 mV; each trim 16.5 to
  20.6 mV rms against +-44 mV.
- Fix (attempt 2): os_dac 400 uA (+-168 mV at the pads), trim_dac 90 uA (+-65 mV); 0.09 pJ/bit. Result: `signoff sim
  signoff/ilinkctlerx.toml offset --corner tt --samples 30 -j 2`, uncommitted tree on top of 9bbc3dc, schematic:
  trimmed 0.58 to 2.26 mV, pretrim 17.7 to 139.8 mV, no DAC railed.
- **Not in the figure: the master latch**: the bench decided on the preamplifier's output; the tracking masters'
  thresholds lay 16.7 / 14.6 mV rms from the trimmed figure, 33 mV at most (repaired in the entry below).
- Analysis: docs/notes/failures-offset.md, under this title.

## Characterisation: the tap DAC's transient read no current at codes 1 to 6; its current per code now from a DC sweep
- Seen: `taskset -c 0 signoff sim signoff/ilinkctlerx.toml model --corner tt`, uncommitted tree on top of 015dded,
  schematic: the dacs deck's tap transient stopped at code 7, and against a DC sweep codes 1 to 6 read the code-0
  leak (1.6 to 7.9 LSB low): a check of the last 30 % of a slot cannot see a DAC that has not started.
- Cause: from code 0 the tap DAC's mirror gates charge from the code's own current, not within 5.6 ns at codes 1 to 6.
- Fix (benches/charac.py): the tap DAC's current per code from a DC sweep of the DAC alone (deck dc_tap), tap_v =
  h1 at code 32 times I(code) / I(32); the other DACs keep the transient. Then `taskset -c 0,1 signoff sim ...
  model --corner tt` on the tree on top of 9bbc3dc (with others' uncommitted edits) ran through (train_us 7.245,
  then 6.496 with the final characterisation). Open for tap_dac: the INL at low codes, the slow start from code 0.
- Analysis: docs/notes/failures-characterisation.md, under this title.

## Characterisation at the other corners: no operating point from the settling pass's nodeset (static at ss_hot, slicer_sens at ss_cold)
- Seen: `taskset -c 0 signoff sim signoff/ilinkctlerx.toml model --corner ss_hot` and `taskset -c 1 ... --corner
  ss_cold`, uncommitted tree on top of 9bbc3dc, schematic: no operating point from the settling pass's nodeset
  (static at ss_hot, slicer_sens at ss_cold: the HBT's NaN, then every fallback failed, 111 to 290 CPU s).
- Tried: .ic without uic from the pass's end state: ss_hot's step collapsed, ss_cold's slicer input drifted 7 mV.
- Fix (static deck only): from the pass's end state with uic, its first slot 15 ns later (at tt within 0.13 mV of
  h1, 2.4 mV of the trim thresholds); the slicer decks stop with the operating point's message. Then ss_hot and
  ss_cold still stopped at slicer_sens. Open: the operating point at ss_hot and ss_cold (`gminsteps=0 srcsteps=0`
  a candidate, taken in the entry "Characterisation at ss_hot and ss_cold: the thermal nodes in the nodeset").
- Analysis: docs/notes/failures-characterisation.md, under this title.

## Characterisation at ss_hot: the level threshold at code 63 beyond the summer's swing
- Seen: the static deck at ss_hot (`charac.py --only codes --start ic` on the header and netlist of the ss_hot run
  above): "lvl code 63: zero crossing: y changes sign 0 times": with +-0.45 V at the pads the even summer's output
  spanned -0.30 to +0.26 V (tt: -0.37 to +0.34 V) and the error slicer's threshold at level code 63 lay beyond it.
- Cause: the level DAC's range (about +-0.28 V at the summer at tt) reaches past the summer's output swing at
  ss_hot: at the top level codes the error slicer cannot trip at ss_hot (a design figure for lvl_dac and dfe_sum,
  not changed here).
- Fix (benches/charac.py): the level thresholds are run at codes 8, 32 and 56 (within the swing), the other codes
  through the DAC's current as before.

## The lane's energy and cost: attempt 1 after the repairs
- **Attempt 1 of the energy row after the repairs: 18.35 pJ/bit at tt (71.9 mA from vcc, 3.0 mA from
  vddl), over the 18 pJ/bit of the specification.** Cause (the entry "The lane after the repairs"): the
  repairs' current, with all 34 cml_latch of the deserialiser at 0.745 mA, also the 22 that run at
  2.5 Gb/s on the 1.25 GHz c125q. Fix: cml_latch takes instance parameters (itail, ifol, vsw; the
  defaults are the old latch), and deser runs stage 2 (xs2ea, xs2eb, xs2oa, xs2ob) and the error
  path's xxx3/xxx4 at 0.2 mA tail, 0.1 mA followers, 0.28 V swing: 0.411 mA a latch against 0.745 mA
  (op at tt), 7.3 mA less from vcc. Shown by the lane at tt with the tree's blocks and the lane settings below (`benches/lane.py --fixed-codes`,
  two segments of 390 bits, signoff's tt header and netlist of the uncommitted tree on top of 015dded,
  schematic): 0 errors in 576 bits, eyes 80.09 / 75.76 mV and 0.762 / 0.743 UI, 64.97 mA from vcc and
  3.02 mA from vddl: 16.61 pJ/bit (was 18.35; the eyes were 79.82 / 77.05 mV, 0.763 / 0.743 UI).
- **The lane's CPU: 28 % of its time points were breakpoints of the clock sources.** The step sizes of
  a tt segment of the clean-clone .ci/run at 4b8cca5 (28,118 time points in 55 ns): 13,544 steps at
  the 3 ps limit (74 % of the time), 14,574 shorter ones, 8,313 of them under 1 ps. ngspice makes
  every corner of a pulse source a breakpoint and restarts its step there small and at first order:
  the two 5 GHz clocks put 40 breakpoints in each ns. The same 20 ns of the lane (tt, one segment,
  --bits 120, a development copy of the lane script outside the repository, one core each): pulse
  clocks 9,910 time points and 1,050 CPU s; 5 GHz sine sources (the same levels, source impedance and
  crossing instants) 7,173 points and 818 CPU s, 95 % of the time at the step limit; the summers'
  eyes over 13 to 19 ns 100.3 / 114.4 mV (pulse) against 99.7 / 113.9 mV (sine). Fix: the lane's
  clocks are sines (the clock buffers square them).
- **A larger step limit met the NaN again.** With the sine clocks (tt, 33 ns, same copy): 5 ps stopped
  at 12.95 ns (trapezoidal) and, with Gear's method, at 11.75 ns, both "timestep too small" on
  xdut.xdes.xcck.xq2 after "The temperature limiting function received NaN", the device of the
  earlier entries; 4 ps ran through (9,422 points, 1,307 CPU s for 33 ns: 39.6 s a ns against about
  41 s at 3 ps, the Newton iterations grow with the step); ss_hot at 5 ps ran through (31.5 s a ns).
  reltol = 2e-3 changed the CPU by 1 % (828 against 835 s, 20 ns). Not fixed: the NaN's source; the
  lane stays at 3 ps, its retry at 2.5 ps with Gear's method.
- **Short development runs gave no figures.** A segment of 120 bits (t_stop 20 ns) holds two word-clock
  edges after the reset release, under the six the analysis needs ("only 2 word-clock edges"); the
  first 33 ns runs stopped in the analysis on "window ... is outside the data": t_stop = (80 + 250) *
  100 ps came out a rounding error past the deck's %.4e stop time. Fix: write_deck returns the
  stop time as the deck writes it; a development run needs 250 bits or more.
- **The start-up is set by the bias.** vb rises from 5 ns and reaches 0.94 V at 10 ns and 1.02 V at
  12 ns at tt (the bias block's 100 uA charging its iref node); with the reset released at 6 ns
  instead of 10 ns the first word-clock edge came at 14.3 ns instead of 15.1 ns and its word held 4
  wrong bits. The first word after the release held 3 to 7 wrong bits at tt, ss_hot and ff_cold in
  both segments of the clean-clone .ci/run at 4b8cca5 (none at ss_cold); the second was right at
  all four corners in both segments, and in the runs above. Fix: SETTLE_WORDS 1 (was 2), the reset
  release stays at 10 ns; SEG_BITS 390 (was 470): t_stop 47 ns, nine words a segment from the second
  word (18.1 ns at ff_cold to 20.1 ns at ss_cold), 576 bits compared at each corner. Shown by the same tt run: 4,069 CPU s for 780 bits simulated (5.22 CPU s a bit; 7.1 a bit compared),
  wall 2,043 s, no retry; the run at 4b8cca5 took 6,163 CPU s (6.56 a bit, 8.75 a bit compared) and
  3,638 s. Not met: the 3 CPU s a bit aimed at (see "what remains" below).
- **ss_hot with the same settings (two segments, the same tree):** 0 errors in 576 bits, eyes 61.64 /
  57.73 mV and 0.752 / 0.742 UI (were 61.22 / 59.01 mV, 0.747 / 0.745 UI), 60.29 mA from vcc (66.85 at
  4b8cca5) and 2.56 mA from vddl: 14.61 pJ/bit; 4,189 CPU s (5.37 a bit), wall 2,101 s, no retry.
  The tree of these runs also carried other uncommitted changes (os_dac, trim_dac); the lane figures
  are the whole tree's.
- **Wall and CPU a corner, not yet at the aim.** ss_cold, segment 0 alone (`--segments 1`, the same
  settings and tree): 0 errors in 288 bits (nine words, as planned), eyes 139.4 / 129.2 mV and 0.784 /
  0.810 UI, 63.25 mA from vcc (70.13 at 4b8cca5), 2,396 CPU s and 2,403 s wall for the segment (6.14
  CPU s a bit), so about 40 minutes a corner there, over the 35 asked; tt took 34 minutes. What
  remains, by size: the bias start (vb settles about 12 ns after power-up, so each 47 ns segment
  spends 18 to 20 ns before its first counted word; a faster start of the bias block would let the
  reset release move earlier); the NaN at step limits over 4 ps (5 ps would save about a quarter);
  the CMOS 1:4 (882 of the lane's about 1,900 MOS). Three segments of 293 bits would bring the wall
  under 35 minutes at every corner for about 19 % more CPU; not chosen, the CPU is the CI's limit.
- Correction to the step-size count above: the 28,118 time points in 55 ns are those of a tt segment of
  the lane run at f66581a quoted in "The lane after the repairs" (the 18.35 pJ/bit run), not of the
  clean-clone .ci/run at 4b8cca5.

## Characterisation at ss_hot and ss_cold: the thermal nodes in the nodeset; ss_hot's slicer decks still without an operating point
- Seen: `signoff sim signoff/ilinkctlerx.toml model --corner ss_hot` and `--corner ss_cold`, uncommitted tree on
  top of 9bbc3dc, schematic: slicer_sens at ss_cold and the static and slicer decks at ss_hot, no operating point.
- Cause, ss_cold: the nodeset pinned the devices' thermal nodes (632 of 1849) while the HBTs' internal nodes start
  at zero; without them plain Newton converged in 11 s.
- Fix (py/ilink/charac.py thermal_nodes): the nodeset leaves out thermal nodes, `gminsteps=0 srcsteps=0`. Runs
  `taskset -c 1 signoff sim ... model --corner tt` and `--corner ss_cold`, uncommitted tree on top of 660986b:
  tt unchanged (slicer_sens within 1e-4), ss_cold ran through (train_us 7.194).
- Not fixed, ss_hot (`taskset -c 0 ... --corner ss_hot`, same tree): the NaN stays; a uic start of the slicer decks
  left the input 25 mV off and was withdrawn. Analysis: docs/notes/failures-characterisation.md, under this title.

## Offset bench: the figure was the preamplifier's, not the slicer's decision
- Seen: the bench decided on the preamplifier's outputs; the masters' thresholds lay 16.7 / 14.6 mV rms from the
  trimmed figure, and the odd slicer's master (holding under the static clock) was not measured at all.
- Cause: the bench's design, not the circuit. Fix (benches/offset.sp, offset.sh): each threshold is the pad input
  at which the TRACKING master's m crosses 0, its clock held at its tracking level, each level from its own
  settling pass (seven ngspice runs a sample); the loop's counters on the masters' signs; every missing figure
  exits 1 (the reader's command substitutions now end in `|| exit 1`, checked with a stand-in ngspice).
- Seen with it: at a change of clock level the loop lost its step at lvl_dac's reference (samples 2, 3, 15; the
  retry ran them through). Result (partial): `signoff sim signoff/ilinkctlerx.toml offset --corner tt --samples
  30 -j 2`, uncommitted tree on top of 9bbc3dc: 15 samples, trimmed 0.59 to 2.03 mV; samples 8, 14, 17 no figure.
- Analysis: docs/notes/failures-offset.md, under this title.

## The lane on the logic's codes at tt: the error-slicer check stopped the bench (3 of 24 decisions)
- Seen: the clean-clone `.ci/run` at 06b9058 (lane at tt, schematic): the bench exited 1 on segment 0, "the error
  slicer's decisions do not follow the summer (best agreement 0.88)": 3 of 24 clear decisions disagreed with the
  model's threshold (180.4 mV); the segment's other figures, read again by a script outside the project, 0 errors
  in 288 bits, eyes 252.2 / 233.9 mV. A threshold 15 mV lower gives 1 of 24.
- Cause: not separated then (the level's threshold interpolated from three codes; few clear decisions a segment).
- Not fixed in that run: the tt lane rows pending. Next: the level's threshold measured at every code, more
  decisions a run (the entries below).
- Analysis: docs/notes/failures-lane.md, under this title.

## Characterisation at ss_hot: the slicer decks start from .ic with the tap DACs' filter nodes left to the operating point
- Seen: at ss_hot the slicer decks found no operating point from the nodeset, and the uic start left the even
  slicer's input 25 mV off. Runs: `taskset -c 0 signoff sim signoff/ilinkctlerx.toml model --corner ss_hot`,
  committed tree 9ddd172, schematic, and single decks by hand from that run's files.
- Measured: the NaN message is not the failure; the settling pass has not settled by 25 ns at ss_hot (self-heating
  about 10 ns; each tap DAC's pf and gno at code 0 still moving at 120 ns); .ic of every node but the tap DACs'
  six filter nodes gave right decisions down to 3 mV. Cause of the residual: the tap DACs left far from their DC.
- Tried in a copy, not taken: IC_FREE (the slicer decks from .ic with the tap DACs' nodes freed). Run: the same
  command on the tree on top of 9ddd172: both slicer decks ran (sensitivity about 2.8 mV against 1.09 at tt), then
  the noise deck found no operating point (stopped by hand). Open: the noise deck's operating point at ss_hot.
- Analysis: docs/notes/failures-characterisation.md, under this title.

## The lane on the logic's codes at ss_cold: the same error-slicer check (agreement 0.83)
- Seen: the same clean-clone `.ci/run` at 06b9058, lane at ss_cold (codes found: CTLE stage 1 56, stage 2
  48, os 64, tap 2, trims 33/32/32, lvl 57): segment 0 stopped the bench, "best agreement 0.83". Read
  again from its own waveforms as at tt: both segments 0 errors in 288 bits; eyes 281.9 / 276.5 mV and
  269.1 / 278.5 mV, widths 0.780 / 0.771 and 0.788 / 0.773 UI; 15.23 pJ/bit; ami_eye_error_pct 6.8 and
  8.2. Segment 0's error decisions disagree on 3 to 4 of about 25 clear ones at every threshold from
  -25 mV to +5 mV around the model's 212.8 mV, segment 1's on 0 of 26 at -15 mV: not a threshold offset
  alone, so some error decisions (or their bit positions) are wrong. Not analysed yet; same next steps.

## Offset bench in the sign-off run: retried samples counted as giving no value
- Seen: the clean-clone `.ci/run` at 06b9058 (`signoff run`, offset, 30 tt samples, schematic): signoff
  reported "10 of 30 runs gave no value", naming sample 3, whose output holds its figures (pretrim 21.7
  mV, trimmed 1.00 mV, offset_retries = 1) and also the message of its first pass ("doAnalyses: TRAN:
  Timestep too small ... xdfe.xlvl.xqref"), which the bench prints before it reruns that pass. Six
  samples (8, 14, 17, 21, 22, 28) gave no figure at all: their retry collapsed too.
- Cause: the time step collapses at lvl_dac's reference HBT (a NaN in its self-heating) when the loop's
  transient changes the clock level; signoff takes a simulator failure printed by the command as the
  run's failure, whatever follows it.
- Not fixed in this session: the collapse itself is the thing to remove (a gentler clock-level change, or
  one transient per clock level, as the bench's entry above proposes), so that no pass needs its retry.

- **clkbuf: 0.25 V a side at ss_hot was the bench's bias stand-in, not the buffer.** Seen: the
  1.25 GHz buffer's bench read 0.71 mA of tail and 0.25 V a side at ss_hot, with 20 full-speed latches
  as its load where c125q drives 22 low-current latches and a cml2cmos. Run: `signoff sim
  benches/blocks.toml blk_clkbuf --corner C` at the four corners, uncommitted tree on top of 5195792,
  schematic. Cause: the bench's vb stand-in (an ideal 0.25 V over a diode at 100 uA) does not follow
  the wcs rppd of the tail's 160 ohm, while the bias block's r1 is rppd. Fix: the bench takes vb from
  the real bias block and carries the real load (22 cml_latch at itail 0.2 mA, the CMOS clock's
  cml2cmos with its ten inverters); it reads 0.97 mA and 321 mV a side at ss_hot, 294 to 352 mV at the
  four corners, and splits a load latch's clock pair by at least 8.9 Vt; the buffer is unchanged.

## The lane's error-slicer check: a stop of the bench, now the figure of its own row
- Seen: in the clean-clone `.ci/run` at 06b9058 error_check raised under an agreement of 0.9, so 3 disagreeing
  of 24 clear decisions stopped the tt and ss_cold lanes and took their data figures (0 errors) with them.
- Cause: a measurement of the error slicer written as a gate of the whole bench.
- Fix: error_check returns the agreement; the lane prints e_agree_pct (the row error_slicer_agreement), e_errors,
  e_checked; it still raises on NaN, garbled e bits, no instant, fewer than 20 clear decisions (tests in
  tests/test_lanemeas.py). Uncommitted tree on top of fc3e3a3, then 7e4bac8.
- Left then: the e bits' alignment was still searched (fixed in "The lane's error check found its alignment by
  search"). Analysis: docs/notes/failures-lane.md, under this title.

## The lane bench's own code: slips that no test saw
- Seen: eleven slips in benches/lane.py (the trim's sign, MSB first, the summers swapped, a failed training
  accepted, ...) and py/ilink/lanemeas.py left the project's tests passing.
- Cause: the lane's plan and its segment analysis lived in benches/lane.py, which no test loaded; lanemeas'
  compare was tested at one latency only.
- Fix: py/ilink/lanebench.py holds the plan, the threshold, the waveforms, the analysis and the refusals;
  tests/test_lanebench.py loads benches/lane.py, with new cases in test_lanemeas, test_lanefig, test_model and
  test_ami. Each of 38 slips, applied one at a time in a copy of the tree (a script outside the project, tree of
  0b3cda5), made a test fail. Analysis (the 38 slips): docs/notes/failures-lane.md, under this title.

## Development settings could change a signed lane run
- Seen: LANE_TAP, LANE_PHASE_PS, LANE_BITS and LANE_SEGMENTS in the environment, and --extra-include,
  --fixed-codes and --model-dir on the command line, changed what `signoff sim ... lane` (SIGNOFF_DIR set)
  ran: a signed figure could come from another tap, phase, length, netlist or model.
- Fix: with SIGNOFF_DIR set, benches/lane.py refuses (exit 2, naming them) each of those environment names
  (even empty) and each development option (--dev-dir, --bits, --segments, --phase-ps, --tap, --fixed-codes,
  --model-dir, --extra-include); a development run has SIGNOFF_DIR unset and names its folder with --dev-dir
  (SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_VDD, SIGNOFF_VDDL, SIGNOFF_CORNER set by hand). scripts/sweep_lane.sh,
  which sets LANE_* under `signoff sim`, is refused by it now. tests/test_lanebench.py::
  test_a_signed_run_refuses_the_development_settings.

## The lane's clocks at a fixed phase, the model at each code's pulse peak
- Seen: the lane's ck5i sat at CK_PHASE_PS = 20 ps (a sweep at fixed codes 37/37) whatever codes the training
  found; the model and the AMI sampled at the pulse's peak. With the clock path measured (benches/lane.py's
  run_segment, tt, 40 bits, from `signoff sim ... lane --corner tt`'s header and netlist on the uncommitted tree on
  top of fc3e3a3, `taskset -c 6`) the tt even instants lay 2.9 ps after the model's centre of opening.
- Fix: rx_stateye prints sample_phase_ps (the centre of the opening common to both paths at the worst aggressor
  alignment); the model bench prints it, GetWave samples there, the lane sets its ck5i delay from it with
  CK_PATH_PS (10.4 ps, tt) and prints ck_path_ps, lane_phase_ps, lane_phase_error_ps (tests in test_model,
  test_ami, test_lanebench). Not done then: rx_run's training at the pulse peak; CK_PATH_PS the tt figure at every
  corner (fixed in "The lane's clock path at each corner"). Analysis: docs/notes/failures-lane.md, under this title.

## The statistical eye without the slicer's own noise
- Seen: the statistical eye and the AMI counted the noise at the summer's input, not the slicers' own
  input-referred noise; the jitter 0.3 ps rms is an assumption of the parameter file.
- Fix: the optional key slicer_noise_v_rms, added in quadrature by the statistical eye and the AMI, drawn a
  decision by the time-domain model; rx_stateye and the model bench print what they assumed and counted
  (tests/test_model.py: sqrt(2) and sqrt(5) mV heights). Not done then: benches/charac.py did not measure it
  (done in "Error slicer: the level's threshold at every code measured ..., and the slicers' own noise").
- Analysis: docs/notes/failures-measurement.md, under this title.

- **cml2cmos: the input pair's tail PMOS was a resistor at the slow corners.** Seen: 0.039 V of Vsd at ss_cold
  (24 uA instead of about 50). Cause: lp's common mode at 0.43 to 0.53 V left the tail too little of vddl at the
  slow corners. Fix (after sinks 3.5:1 and mn1 1.4 um were tried): sinks 4:1 and mn1 1.2 um: tail Vsd at least
  0.21 V at every corner, duty 46.0 to 52.5 %, 45 uA more an instance. Run: `signoff sim benches/blocks.toml
  blk_cml2cmos --corner C` at the four corners and op decks, uncommitted tree on top of 57ba750, schematic.
  Analysis: docs/notes/failures-blocks.md, under this title.

- **dfe_sum at full tap: the main pair 0.2 V beyond its Vbc limit.** Seen with tap_dac K = 12: internal Vbc 0.606 to
  0.713 V at code 63 against the knee rule's 0.41 to 0.62 V. Cause: the main device's collector at vcc - RL (1.74
  mA + itap) with its base at the input's top; h1 adds about 1.2 V per V. Fix: the tap range, tap_dac K 12 -> 2 (h1
  at code 63 0.31 V -> 53 mV at tt), its cascode Nx=1: Vbc at most 0.399 / 0.393 / 0.434 / 0.402 V. Run: `signoff
  sim benches/blocks.toml blk_dfe_sum --corner C` at the four corners, uncommitted tree on top of 57ba750,
  schematic. Open: the conventions' 0.3 V, not met even at code 0 (0.34 to 0.39 V). Analysis:
  docs/notes/failures-blocks.md, under this title.

- **cml_latch: the clocked tail's base-collector junction forward by 0.54 V at ss_cold with the clocks
  static (not repaired).** Seen: op runs of single cml_latch copies with each corner's header, uncommitted tree on
  top of 0b45a2c, schematic: qt's internal Vbc 0.540 / 0.483 V (full speed / low current) at ss_cold, under the knee
  rule's 0.62 V, over the conventions' 0.3 V. Cause: three HBT levels under a level-A input at 2.375 V and -40 C;
  no lower vb reaches 0.3 V. Next: a tail that needs no Vbe, or one level fewer. Analysis:
  docs/notes/failures-blocks.md, under this title.

## Characterisation without the whole-circuit nodeset, and at ss_hot: attempt 3 of the ss_hot model bench (not met)
- Aim: no deck depending on a whole-circuit .nodeset, and the model bench through at ss_hot. Runs: single decks by
  hand (benches/charac.py's deck functions at fc3e3a3, the netlist of `signoff sim signoff/ilinkctlerx.toml model
  --corner tt` at fc3e3a3 with its header set to each corner), cores 2 and 3, schematic.
- Seen: a .nodeset on a latch's outputs alone lands ngspice 45 on the latch's balanced point; at ss_hot plain Newton
  fails as soon as os_dac sits at ugbuf's outputs; a holding latch stops gmin stepping at every corner.
- Cause: at 125 C Newton meets a NaN in the HBTs' self-heating from any start, and gmin stepping, the only way
  left, is stopped by a holding latch, so .noise has no operating point at ss_hot by any start tried.
- Not fixed: attempt 3 of the ss_hot model bench (after 660986b and 9ddd172) not met; the decks keep the settling
  pass. Analysis: docs/notes/failures-characterisation.md, under this title.

## Characterisation: the loop-time deck after the tap range went to 50 mV
- Seen: `taskset -c 2,3 signoff sim signoff/ilinkctlerx.toml model --corner ss_cold` (a clone of 58b7e61 with the
  characterisation's changes of this entry on top, uncommitted, schematic): "loop: no feedback step after the input
  change at 1.450e-09 s". The summer's step at each loop event was 47 mV (2 h1 at tap code 32, since tap_dac's K
  went from 12 to 2 at 0b45a2c), under the 50 mV floor of the step search; at tt it was 59 mV (passed).
- Tried: tap code 63 from the deck's start (step about 100 mV): the ss_cold loop deck then found no operating point
  from its settling pass's nodeset ("Transient op failed, timestep too small", the same tree and command).
- Fix (benches/charac.py): the loop deck stays at tap code 32 and the step search's floor is LOOP_STEP_MIN = 30 mV.
  The same command then ran through: charac_cpu_s 241.3, train_us 5.888 (done), margin_1e12_ui 0.5859 (model).

## The lane at tt on the model's sampling phase: the error slicer's row missed, the AMI further off
- Run: `taskset -c 6 signoff sim signoff/ilinkctlerx.toml lane --corner tt --out RUNFOLDER` from an export of
  0b3cda5, schematic (3.4 CPU s a bit): even instants 0.15 ps after the model's phase, 0 errors in 576 bits, eyes
  221.35 / 232.69 mV; e_agree_pct 88.0 (3 of 25 disagree): error_slicer_agreement missed at tt; AMI 12.42 %.
- Cause of the AMI's larger error: the model's chain had less delay than the transistors' (the fits take the
  magnitude only), so the transistors' eye is centred later than the model's.
- Not fixed then: the 3 disagreements; the model's excess delay (fixed in "The model's sampling phase without the
  stages' excess delay"). Also: lanebench.error_threshold now takes trimx_v and off_err_v as the model does
  (150eff4); four more slips made tests fail (42 in all). Analysis: docs/notes/failures-lane.md, under this title.

## Error slicer: the level's threshold near the summer's limit at ss_hot, its steps growing at the ends
- Seen (a scratch deck outside the repository, stand-alone ngspice, uncommitted tree on top of fc3e3a3,
  schematic): the error slicer with the data slicer's sizes, the real DACs on it, reached +349.3 / -365.4 mV of
  threshold at ss_hot at the end codes (the summer's swing is +-0.35 V), 65 to 88 mV per 7 codes there.
- Cause: up to 0.82 mV of level plus trim current balanced by a 0.9 mA preamplifier: near the end codes the weak
  side is nearly off.
- Fix: the error slicer's preamplifier 1.6 mA, 300 ohm a side, 120 ohm loads (instance parameters in
  parents/dfe.sp), after two other sizes tried in the same deck: +304.5 / -314.8 mV at ss_hot. Cost 0.65 mA at tt
  and 1.6 mA for its dummy (epre_dummy). Analysis: docs/notes/failures-blocks.md, under this title.

## Slicer bench: the real trim and level DACs on the slicers' nodes leave the deck without an operating point
- Seen: `signoff sim benches/blocks.toml blk_slicer --corner tt`, uncommitted tree on top of fc3e3a3, schematic,
  with real trim and level DACs on the slicers' nodes: no operating point (every fallback failed; op-only copies
  narrowed it to the DACs with the deck's CML latches under gmin stepping).
- Cause: not found in the time.
- Fix (bench): ideal sinks at today's DAC currents at their end codes at ff_cold (harder than the real DACs at
  the other corners); the error slicer's threshold on the real DACs moved to the lvl_dac bench.
- Analysis: docs/notes/failures-blocks.md, under this title.

## Slicer bench: vector(n) is 0 .. n-1, not zeros
- Seen: the first run of the new op table (`signoff sim benches/blocks.toml blk_slicer --corner tt`,
  uncommitted tree on top of fc3e3a3) printed err_vce_max = 21 and err_vbc_max = 12.
- Cause: ngspice's vector(26) holds 0, 1, .. 25; the table's running maxima started from those.
- Fix: 0*vector(22) (and +9 / -9 for the minima and the Vbc maxima).

## Fault patch dfe_trime_outputs_crossed: a zero-context hunk
- Seen: `git apply --check tests/faults/dfe_trime_outputs_crossed.patch` refused its "@@ -25,1 +25,1 @@"
  hunk (no context lines).
- Fix: regenerated with three lines of context against the final parents/dfe.sp (the error slicer's
  parameters and the odd summer's dummy sit just above the crossed line); `git apply --check` passes in
  a fresh clone carrying that parents/dfe.sp.
- The three disagreeing decisions of that tt run (segment 0; "The lane at tt on the model's sampling phase"), read
  again from its waveforms by a script outside the project: each an e = 1 with the even summer 32 to 49 mV under the
  model's threshold after a kept 1; not run down then. Analysis: docs/notes/failures-lane.md, under this title.

- **Start-up bench: no figures (no operating point), then no tail current at the first release.**
  Seen: blk_startup as committed tried the DC operating point of clkgen with the whole deser, which
  ngspice does not find, so it printed nothing; a first version started from 0 V (uic) with the
  conventions' vb stand-in and released rst_n at 3 ns: the dividers' outputs stood at vcc on both sides
  and ckw never toggled (224 failed measurements), because the stand-in's 1 kohm into 10 pF charges vb
  over tens of ns. Run: `signoff sim benches/blocks.toml blk_startup --corner tt`, uncommitted tree on
  top of 0b45a2c, schematic (545 CPU s). Fix: vb from the real bias block with its reference ramped with
  the supplies, the first release at 10 ns as in the lane; the odd stream inverted so that each bit of
  the word is told apart; figures bit_order_s, e_pos_s and the three dividers' start phases. tt: bit
  order and e_pos = 6 from both starts (the cml_latch note).
- **clkbuf's tail over 1.4 V of Vce while the bias starts up.** Seen in that run: 1.62 V on the tail of
  clkgen's c25q buffer at 9.0 ns (vb 0.94 V at 9.9 ns). Cause: rh's headroom drop follows the tail
  current, which is low while vb rises; a DC sweep puts the crossing of 1.4 V at vb = 0.92 V (tt) and
  0.98 V (ff_cold). Not repaired (a diode for rh puts the tail's Vbc over its limit at ss_cold); the
  clkbuf note.
- **DFE loop bench at ff_cold, tap code 63: the time step collapsed in both transients** (17.1 ns,
  in the calibration copy's tap_dac diode xqr; 11.5 ns, in the bias block's q1). Run: `signoff sim
  benches/blocks.toml blk_dfe_loop --corner ff_cold`, uncommitted tree on top of 0b45a2c, schematic.
  Fix in the bench: a transient that stops short is rerun once at a 2.5 ps step limit with gmin 1e-10
  (retry_cN_dir = 1); both reruns at ff_cold finished (other_min_mv 9.07 and 9.09 mV at code 63).
- **DFE loop bench's loop figure at small h1.** With the 4.2 uA LSB, code 8 is h1 = 7 to 10 mV; the
  bench's loop_ps (within 10 % of the 2 h1 step) read 116 ps at ss_hot and 125 ps at ss_cold (o2e),
  margin below zero, while the other summer's value at the other slicer's sampling instant kept the
  right sign (+5.4 mV of a 7.2 mV decision at ss_hot, a residual of 2.5 mV). The tap pair switches more
  slowly at 34 uA than at the old code 8's 200 uA. The loop is judged by that residual now
  (other_min_mv, other_resid_mv), and loop_a_ps (within a quarter of the decision) is printed beside
  it; both windows run to 145 ps and so include the other slicer's own sampling at 100 ps.
- **DFE loop at ss_hot with the earlier tap range: the wrong sign at code 63.** Seen: the loop deck with tap_dac
  K = 12 put back in a copy (`taskset -c 7 ngspice -b`, ss_hot header, uncommitted tree on top of 1465956,
  schematic): the other summer -7.19 / -6.14 mV where it holds +1, while the old loop figure read 32 ps of margin.
  Cause: the slicer's output dip as its slave closes reaches the other summer through the tap pair in proportion to
  h1. Fix: the tap range (K = 2, h1 45 mV at code 63): +8.8 mV, right sign at every code, corner and direction.
  Analysis: docs/notes/failures-blocks.md, under this title.

## Slicer at ss_cold with the real bias block: the hold and slave pairs at 0.33 V of forward Vbc
- Seen: `signoff sim benches/blocks.toml blk_slicer --corner ss_cold`, blocks and bench of 0b1e209, schematic, vb
  from the real bias block (1.126 V): the hold and slave pairs at 0.31 to 0.33 V of forward Vbc, the clocked
  tails at 0.61 V at the clock's crossing; every decision still right.
- Cause: vb higher than the stand-in's at ss_cold; the held swings are the pairs' Vbc. Not fixed: open for the
  slicer's next revision. Analysis: docs/notes/failures-blocks.md, under this title.

## Model bench at ss_hot: attempt 4 (the slicer decks run; the noise deck finds no operating point)
- Runs: `taskset -c 2,3 signoff sim signoff/ilinkctlerx.toml model --corner ss_hot --out <run folder>` twice, a
  clone of a03dc57 with this entry's changes uncommitted, schematic.
- Seen: every deck but noise ran: the slicer decks from .ic with the tap DACs' nodes free (9ddd172's trial, taken
  in), slicer_sens_v 2.12 mV, dfe_loop_s 48.6 ps; the noise deck found no operating point (its transient op from
  .ic of the holding latches also failed).
- Fix: a run stops at its first failed operating point (py/ilink/charac_ng.py, STOP). Not fixed: the noise deck's
  operating point at ss_hot: the fourth failed attempt (training_time, margin_1e12 and the lane at ss_hot pending).
- Analysis: docs/notes/failures-characterisation.md, under this title.

## Characterisation's CPU at ff_cold: at the 6 CPU minutes (attempt to shorten the static deck withdrawn)
- Seen: `taskset -c 2 signoff sim signoff/ilinkctlerx.toml model --corner ff_cold` (a clean clone of 4681429, one
  ngspice run at a time, the cores shared part of the time with another run of this work): charac_cpu_s 360.4
  (slicer_loop 75 s, static 60 s, slicer_sens 59 s, ac 36 s); train_us 6.950 (done), margin_1e12_ui 0.4297 (model).
  The same bench's CPU moves by a quarter between runs on this shared machine (tt at 3007507: 233 and 310 CPU s).
- Tried: the threshold groups whose thresholds lie near zero (mid codes, trims 16 and 48, the error trim at 1 and 63)
  at 7 pad levels (+-0.15 V) in place of 19 (59 slots in place of 95). At tt (`taskset -c 2,3 signoff sim
  signoff/ilinkctlerx.toml model --corner tt`, a clone of 3007507 with it on top) it failed: "lvl code 32: zero
  crossing: y changes sign 2 times": the group's first level now lies near the threshold, and the level DAC is still
  settling from its step 8 -> 32 there. Withdrawn (a longer settle at each group's start would eat the saving).

## The lane at ss_cold on the model's sampling phase
- Run: `taskset -c 6 signoff sim signoff/ilinkctlerx.toml lane --corner ss_cold --out RUNFOLDER` from an export of
  150eff4, schematic (4.1 CPU s a bit): even instants 1.77 ps late (the clock path 11.69 ps against tt's 10.4 in
  CK_PATH_PS); 0 errors in 576 bits, eyes 287.37 / 291.81 mV; e_agree_pct 88.5: missed at ss_cold too.
- Seen: every disagreement an e = 1 with the sample 21 to 60 mV under the model's threshold, none a 0 over it;
  not run down then (the threshold measured at the trained codes next).
- Also: the model bench at ss_hot again at 3007507 (`taskset -c 2,3 signoff sim ... model --corner ss_hot`, a
  clean clone): stopped at the noise deck after 11 min (was the 30-minute time-out).
- Analysis: docs/notes/failures-lane.md, under this title.

## lvl_dac bench at ss_hot: the servo-off operating points still fail (the servo-on sweeps now run first)
- Seen: `signoff sim benches/blocks.toml blk_lvl_dac --corner ss_hot`, blocks of 999cdd8 with the bench of
  65107d4, schematic: the three level sweeps with the threshold servo on (now the bench's first analyses)
  found every operating point (thr_min_mv -314.8, thr_max_mv +304.5); the following DC analysis with the
  servo off (tracking gain at code 32) failed (gmin and source stepping), and the transfer's operating
  point went to ngspice's transient op; the run was stopped there by hand. A scratch deck of the same
  circuit (bias, lvl_dac, trim_dac, error slicer) behaved the same: servo-on sweeps converge, a
  servo-off op after them does not.
- Cause: not found; with the servo on, the master sits at its balance, which Newton finds; with it off
  at d = 0 the tracking master and the held slave are far from balance at ss_hot.
- Fix: none yet; the ss_hot threshold figures come from the servo-on sweeps.

## Logic bench on the parameter set regenerated at 4681429: the residual check and the tap's end point
- Run: `taskset -c 7 signoff sim signoff/ilinkctlerx.toml logic --out RUNFOLDER` (tt, model) on tests/cases/logic/
  tt.params regenerated by `signoff sim ... model --corner tt` in a clean clone at 4681429, bench of c948e17: 3 of
  45 checks failed.
- Seen 1 and 2: the residual offset check (2.59 against 2.50 mV): the bench ignored the file's slicer offsets and
  own trim tables. Fix (6a2dbfd): the bench reads the file with the model's reader; residuals -1.06 to +1.16 mV.
- Seen 3: the tap check (a probability, +0.481 against 0.3) let a tap at half of h1 pass on the 50 mV range. Fix
  (6a2dbfd): a second tap check against the channel's h1 from the file; then 3 of 53 failed (wall 36 s, core 7).
- Cause (rtl/): LMS_W = 192 words, sized for the old tap step (LMS_W 960 in a diagnostic copy: 0 failures).
  Repaired in the next entry. Analysis: docs/notes/failures-logic.md, under this title.

## The logic's LMS run too short for the 50 mV tap range (logic bench 3 of 53 failed)
- Seen: with the tap range cut to about 50 mV (0b45a2c) and the tt set regenerated (6a2dbfd), `signoff sim
  signoff/ilinkctlerx.toml logic` (tt, model) failed 3 of 53 checks (the taps short of h1: the entry above).
- Cause: rx_train_seq's LMS phase, 32 words coarse and 192 in all, sized for the old 4.8 mV step.
- Fix: LMS_COARSE_W 128, LMS_W 384 words (T_LMS 1024): 0 failed of 53, 2 calibration failures caught, train_us
  6.39 to 8.68 us (`taskset -c 5 signoff sim signoff/ilinkctlerx.toml logic`, uncommitted tree on top of 01256c8);
  the SS-LMS sign fault fails 16 of 53. Analysis: docs/notes/failures-logic.md, under this title.

## Offset bench: the loop as DC operating points (attempt), then the loop in three transients at one clock level each
- Asked: the offset bench in 60 CPU s a sample, 30 of 30 with a value, from DC operating points only.
- Tried (attempt; scratch decks on signoff's tt sample 2 header and offset netlist, tree on top of fc3e3a3, one
  core, schematic): one paused `dc` sweep gives every point from the previous one (0.37 CPU s a pause), and the
  supplies' rise reached the thresholds of the bench (20.73 / 28.29 mV), but a code step does not follow by
  continuation and the rise is not reliable at ck 1 (12 of 15 rises failed at ck 0 over 15 os codes).
- Cause: the held latches are bistable; a DC continuation through their pitchfork or a DAC's switching fails.
- Fix taken instead (a03dc57, 6607e87, 32a50d9): the loop in three transients, each at one clock level, the
  counters as rtl/rx_updn.sv; tests/test_offset_bench.py on a stand-in ngspice. Result (benches/offset.sh by hand,
  32a50d9's bench, seeds 1 to 26, core 4): 24 of 26 with a value, trimmed 0.86 to 2.78 mV, 126 CPU s a sample
  mean; sample 7 no operating point. Analysis: docs/notes/failures-offset.md, under this title.

## The lane's step limit: 5, 6 and 8 ps still stop at tt; the HBT named is not the cause
- Seen: the tt segment 0 by `benches/lane.py --segments 1 --model-dir MODEL_RUN` through a development runner
  setting TMAX (signoff's tt header and netlist of the model bench at fc3e3a3, schematic, cores 0 and 1): 3 ps ran
  (1,131 CPU s, 2.90 a bit), 5, 6 and 8 ps stopped between 9.7 and 13.6 ns ("timestep too small" after the NaN).
- The HBT named is not the source: with self-heating off block group by block group, the named device is always the
  netlist's last self-heating npn13G2, where the NaN (every node NaN from the first failed iteration) is read.
  Not removed by the sparse solver, rshunt, itl4, linear resistors; every stop falls 45 to 49 ps after a 100 ps
  multiple, as ck5i crosses at the slicers (reading, not proven: a long step across a regenerating pair).
- Fix: none for the step; the lane keeps 3 ps (retry 2.5 ps, Gear). Other corners at 3 ps: ss_cold and ss_hot
  through, ff_cold stopped at 46.72 ns on ctle1's code pin c1rs1 (no NaN), its retry deck through.
- Cost at 3 ps: about 2.46 CPU s a bit of data at that load. Analysis: docs/notes/failures-lane.md, this title.

## Model bench at ss_hot: attempt 5 (the noise deck without a latch; the bench runs through)
- Cause met in attempt 4: `.noise` needed an operating point of the whole dfe with three latches held.
- Fix (benches/charac.py, df56143): the noise deck's circuit "preamps": the chain, both summers with their tap DACs,
  each feedback input held at +1 through 320 ohm, and four epre_dummy as the slicers' input stages: no latch, no
  nodeset; dynamic gmin stepping finds it at every corner. By hand at tt against the whole dfe: noise_in_v_rms the
  same to 6 digits, the summer's pole 2.1 % higher.
- Runs: `taskset -c 2,3 signoff sim signoff/ilinkctlerx.toml model --corner C --out RUNFOLDER` in a clone of
  df56143, schematic: attempt 5 ran through at ss_hot (charac_cpu_s 791.2, train_us 5.882, margin_1e12_ui 0.5391),
  and at tt, ss_cold, ff_cold. Against e01405d at tt: eye_height_1e12_mv 128.02 -> 136.30 from a tap code 35 ->
  37 and the aggressor's 16-step grid, not the deck.
- Analysis: docs/notes/failures-characterisation.md, under this title.

## The clean-clone run at 40214a4: the lane met at four corners; the error slicer's agreement and the offset row not
- Run: `.ci/run` on a fresh clone of 40214a4 (`signoff run -j 8 signoff/ilinkctlerx.toml`, schematic; 55.1 min
  wall, 352 CPU min): the lane met at four corners on the logic's codes and the model's phase (0 errors in 576 /
  640 bits, eyes 174.8 to 292.7 mV, 17.32 pJ/bit at tt, AMI 6.0 to 14.5 %); the three faults caught.
- Seen, error_slicer_agreement: 91.7 / 87.5 / 84.0 / 90.0 % (tt / ss_hot / ss_cold / ff_cold): every disagreement
  an e = 1 21 to 60 mV under the model's threshold, as before the larger preamplifier. Cause not separated then.
- Seen, offset_trimmed: attempt 3 of the row, not met: 29 of 30 gave figures, signoff counted 2 as none (sample 7
  no operating point; sample 23's rerun printed its first try's message); samples 19 and 28 at 20.8 and 12.0 mV,
  the error slicer's trim railed (its 1.6 mA preamplifier needs more trim current).
- Analysis: docs/notes/failures-lane.md, under this title.

## The error slicer's disagreements at the lane's start, not its sampling instant
- Read: the saved waveforms of the clean-clone run at 9b2d03f (four corners, schematic) by the bench's own readers
  in a script outside the project, read-only.
- Seen: the summers' centre of open width 5.7 to 9.8 ps after the model's phase, not 15 to 25; 13 of 14
  disagreements are e = 1 with the summer 20 to 58 mV under the threshold, which it never reaches within +-40 ps:
  the error slicer's sampling instant is not the cause.
- Seen, the signature: 12 of the 14 lie between 14.4 and 24.9 ns: the error slicer's threshold settles after the
  start; from 27 ns (tt 24 ns) the model's threshold holds within about 20 mV, and the agreement meets 90 %.
- Not found here: what settles (found in "The error slicer's threshold at the lane's start: the level DAC's
  reference"). Analysis: docs/notes/failures-lane.md, under this title.

## The model's sampling phase without the stages' excess delay
- Seen: the CTLE, ugbuf and summer fits take the AC magnitude only, so the model's chain lacked the transistors'
  delay beyond their minimum phase (the AC of the clean-clone run at 9b2d03f: 3.04 ps in all at tt, 2.36 to 3.21 ps
  at the other corners; the summers open 5.7 to 9.8 ps after the model's phase).
- Fix: py/ilink/chaindelay.py measures each stage's excess delay in the characterisation; the parameter file
  carries ctle1_delay_s, ctle2_delay_s, buf_delay_s, sum_delay_s; the model's Chain (training, rx_stateye, AMI)
  delays the main path by their sum; the model bench prints chain_delay_ps (tests/test_chaindelay.py,
  test_modelbench.py, model selftest). Run: `taskset -c 5,6 signoff sim signoff/ilinkctlerx.toml model --corner tt
  --out RUNFOLDER` from an export of 04c3b03, schematic: chain_delay_ps 2.731, sample_phase_ps 346.09.
- The height's fall (136.71 -> 81.50 mV) is the 16-edge aggressor grid's, not the delay's (next entry but one).
  Analysis: docs/notes/failures-measurement.md, under this title.

## The lane at ss_cold on the delayed model's sampling phase
- Run: `taskset -c 5,6 signoff sim signoff/ilinkctlerx.toml lane --corner ss_cold --out RUNFOLDER` from an export
  of 04c3b03 (the delayed model), schematic (4.14 CPU s a bit): chain_delay_ps 2.192, 0 errors in 576 bits, eyes
  295.97 / 298.93 mV, e_agree_pct 92.0 (84.0 at 9b2d03f), AMI 5.92 %.
- Seen: the eye's centre about 3 ps nearer the lane's instants; the 1.8 ps of CK_PATH_PS's tt figure stays. The
  three disagreements lie before 26 ns (the start-up signature): met here by 3 of 50, not repaired.
- Analysis: docs/notes/failures-lane.md, under this title.

## The statistical eye's aggressor edge on a 16-step grid moves the sampling phase
- Seen: rx_stateye swept the aggressor's edge in 16 steps; the margin ties on its 1/128 UI grid, so the worst edge
  and the sampling phase jump between neighbours (tt file of 04c3b03 without its delay keys, `rx_stateye PARAMS
  --c1 56 --c2 56 --tap 36 --lvl 57 --os 63 --trime 31 --trimo 31 --trimx 32 --edges N`, model: 130.48 mV at 16
  edges, 82.92 at 64).
- Fix: the model bench runs rx_stateye with --edges 64 (benches/model.py AGG_EDGES). Run: `taskset -c 5,6 signoff
  sim signoff/ilinkctlerx.toml model --corner tt --out RUNFOLDER` from an export of 2f6a057, schematic:
  margin_1e12_ui 0.4922, eye_height_1e12_mv 73.91, sample_phase_ps 346.09.
- Analysis: docs/notes/failures-measurement.md, under this title.

## The lane at ss_hot on the delayed model
- Run: `taskset -c 5,6 signoff sim signoff/ilinkctlerx.toml lane --corner ss_hot --out RUNFOLDER` from an export of
  04c3b03 (16 edges), schematic: signoff exit 1 (error_slicer_agreement missed, 87.0 %); 0 errors in 576 bits,
  eyes 209.79 / 216.99 mV, AMI 5.41 %, lane_phase_error_ps 3.31.
- Seen: the four disagreements at 13.7 to 21.7 ns, none after 26 ns: the error slicer's start-up, as at ss_cold.
- Analysis: docs/notes/failures-lane.md, under this title.

## Error slicer: the level's threshold at every code measured (not the agreement's cause), and the slicers' own noise
- Seen before: lvl_v and trimx_v interpolated from three codes; the agreement missed at ss_cold and ss_hot.
- Attempt 1 (not kept): the real error and even slicers in the preamps circuit: no operating point at tt, ss_hot.
  Attempt 2 (not kept): the DACs' code pins swept in DC: nearly every step to gmin stepping, 2 to 5 s a point.
- Fix (deck_errthr, eff24fa, 0a2b629): the preamps circuit with the real level and error trim DACs at mid code and
  each code's current from the dacs transient, a bench servo holding the stage's outputs equal, DC sweeps of the
  codes. Measured (`taskset -c 0,1 signoff sim signoff/ilinkctlerx.toml model --corner C --out RUNFOLDER` on exports
  of 0a2b629 and 9d3ab93): near the logic's codes the measured threshold 1 to 5 mV under the interpolated one, not
  20 to 60: not the agreement's cause.
- Also: slicer_noise_v_rms written (0.987 to 1.520 mV rms at d) and counted; at tt eye_height_1e12_mv 73.91.
- Analysis: docs/notes/failures-characterisation.md, under this title.

## Characterisation at ss_cold: the static deck's transient from its operating point stopped at 0.33 ns
- Seen: `taskset -c 0,1 signoff sim signoff/ilinkctlerx.toml model --corner ss_cold --out RUNFOLDER` at eff24fa
  (working tree, then an export), schematic: the static deck's transient from its operating point collapsed its
  step at 0.327 ns at lvl_dac's reference HBT.
- Fix (run_settled, 48f1239, 9d3ab93, 104b922): a deck with a start from the settling pass's end state takes it
  also after a collapsed step; the note names the time and device, not ngspice's message (which signoff read as a
  failure). Run at 9d3ab93 (an export): train_us 6.483, margin_1e12_ui 0.5859.
- Analysis: docs/notes/failures-characterisation.md, under this title.

## Offset bench: the error slicer's trim range (samples 19 and 28 railed); its trim DAC at 160 uA
- Seen: the clean-clone runs at 40214a4 and 9b2d03f: samples 19 and 28 trimmed to 20.8 and 12.0 mV, the error
  slicer's trim railed. From the printed figures of 9b2d03f: its trim must take -82.0 to +73.6 mV (sigma 33.2)
  against +-64 mV.
- Cause: the error slicer's 1.6 mA preamplifier turns 90 uA into about +-34 mV; its offset spread is larger.
- Fix (e87dfc1): trim_dac's ifs instance parameter, 160 uA on the error slicer. Runs: `taskset -c 2 signoff sim
  benches/blocks.toml blk_trim_dac --corner C --out <run folder>` at the four corners, the tree just before
  e87dfc1, schematic: -61.0 / +57.3 mV at tt. Samples 19 and 28 by hand (e87dfc1's offset.sh): 2.13 and 2.87 mV.
- Analysis: docs/notes/failures-offset.md, under this title.

## Offset bench: a rerun pass printed its first try's message (sample 23 counted as giving no value)
- Seen: the clean-clone runs at 40214a4 and 9b2d03f: sample 23's rerun pass gave figures, but the bench printed
  the first try's "Timestep too small" line, which signoff takes as the run's failure.
- Fix (e87dfc1, benches/offset.sh): a rerun pass prints only its own outcome; the first try's messages go to a trap
  file, printed only when both fail (tests/test_offset_bench.py). Result: in the 30-sample run below sample 20's
  rerun was counted.
- Analysis: docs/notes/failures-offset.md, under this title.

## Offset bench: sample 7's trimmed pass at ck 1 (no operating point): localised to os_dac's code at ck 1, not fixed
- Seen: sample 7 gives no value since the loop's three transients: its ck 1 trimmed pass finds no operating point
  (the NaN at Newton's first step). By hand with the 160 uA error trim (seed 7, core 2): final1 fails.
- Measured (one-operating-point scratch decks on that sample's files, core 2): from every start tried, at ck 1 Newton
  fails once os_dac is at code 90; at ck 0 the same code converges, at ck 1 mid code converges.
- Cause: not found (not tried: codes 89 and 91, a newer ngspice). Not fixed: no limit or setting eased.
- Analysis: docs/notes/failures-offset.md, under this title.

## Offset row with the error slicer's 160 uA trim: the 30-sample run (29 of 30 give a value)
- Run: `taskset -c 2 signoff sim signoff/ilinkctlerx.toml offset --corner tt --out <run folder>`, committed tree at
  e87dfc1, schematic, core 2: 4014 s wall, 3978 CPU s.
- Seen: 29 of 30 counted (sample 7 no value); trimmed 1.04 to 3.89 mV (worst sample 29, error slicer), samples 19
  and 28 at 2.13 and 2.87 mV; no counter railed; 103 to 168 CPU s a sample.
- Open: sample 7; the CPU a sample. Analysis: docs/notes/failures-offset.md, under this title.

## The lane's cost: attempt 3 (the bias's start kicked, a shorter start, no breakpoints at the transmitters, a 4 ps step)
- Aim: at most 2.5 CPU s a bit simulated at every corner, the same figures, at least 500 bits a corner (before:
  4.01 to 4.88 in the clean-clone .ci/run at 9b2d03f). A saved tt segment with `rusage all` (core 4): 82 % the
  devices' load; saved vectors and tolerances no lever. Gear and larger steps stop at the slicers' clock crossing.
- Changes (a061e9e): the reference kicked 1 mA from 0.2 to 1.0 ns, data from 3 ns, release at 4.5 ns, SEG_BITS 375,
  the transmitters' EMFs as behavioural sources (no breakpoints), words counted inside the error check's window:
  16 % less CPU a segment. 4 ps against 3 ps side by side: eyes within 0.22 mV, 20.5 % less CPU: TMAX 4 ps (33fd749).
- Runs: `taskset -c 3,4 signoff sim signoff/ilinkctlerx.toml lane --corner tt --out RUNFOLDER` at a061e9e (3 ps,
  committed tree): cpu_s_per_bit 3.263; from an export of 33fd749 (4 ps): 2.825, every lane row met.
- Not met (attempt 3): 2.5 CPU s a bit with the model bench (2.825 at tt; 2.32 without it). Analysis (the
  tables): docs/notes/failures-lane.md, under this title.

## The slicer's threshold after a run of one bit: the HBTs' self-heating, the hold pair's above all
- Seen: after a run of one bit the data slicer's tracking threshold moves toward it (1.96 / 6.80 mV after 3 / 20 ns
  at ss_hot, 2.34 / 8.12 at tt), the clocked decision further (8.7 / 19.2 mV at ss_hot, 8.7 / 20.9 at tt). Run:
  `taskset -c 7 signoff sim benches/blocks.toml blk_slicer --corner tt --out RUNFOLDER` (uncommitted tree on top of
  33153ef) and `--corner ss_hot` (on top of 2eac70a), schematic; the other corners from stand-alone decks.
- Cause: each npn13G2's own thermal node: the conducting device of a switched pair runs hotter; clocked, the hold
  pair above all (its held device carries the 2 mA hold tail).
- Fix: the hold pair qh Nx=4 (no current added): clocked shift after 3 ns 8.7 -> 5.2 mV, after 20 ns 20.9 -> 14.0
  (tt); clock-to-q 0.2 to 2.3 ps longer. Tried, not taken: the preamplifier and master pairs at Nx=2.
- Open: the remaining tracking shift (2 to 2.6 mV after 3 ns, 7 to 9 mV after 20 ns), the error slicer unmeasured.
- Analysis: docs/notes/failures-blocks.md, under this title.

## The error slicer's threshold at the lane's start: the level DAC's reference, started late by the bias
- Seen: until about 24 to 27 ns of the lane the error slicer's threshold lay up to 58 mV under the model's.
- Run: the saved ss_hot segment-0 deck of the clean-clone lane at 9b2d03f, the first 35 ns, more nodes saved,
  ngspice alone, one core: the threshold -162 mV off at 13 ns, -24 at 25, -2 at 33 ns; with the error slicer's
  self-heating off (a diagnosis copy) the same within 1.5 mV: not thermal.
- Cause: the level DAC's 87.5 uA reference charges its mirror gate only once vb comes up (8 to 16 ns).
- Fix: the level DAC's reference at 350 uA (qref Nx=4; 0436334) and the bias block's start-up pair (646293e,
  withdrawn later: next entry but one); with both, the lane's ss_hot deck gave the threshold within 4 mV from 13 ns.
  Cost: the level DAC 0.80 mA from vcc instead of 0.28 (tt). Not mended: the trim DACs' references settle slowly.
- Analysis: docs/notes/failures-blocks.md, under this title.

## Offset bench: sample 7's trimmed pass at ck 1 gives its figure from a second start (pass 5); the cause narrowed
- Seen: tt sample 7's ck 1 trimmed pass found no operating point from the loop's node set (30-sample run at e87dfc1).
- Runs (scratch decks on sample 7's files, cores 2 and 3, schematic): any os change from another code's node set
  fails at ck 1 (not code 90 itself); a transient 60 ns further on at the same codes, then pass 4 from its node set,
  converges (trimmed odd 1.380 mV). Not found: why this sample's ck 1 has the narrower basin.
- Fix (e659af2): a trimmed pass that fails runs pass 5 (60 ns from the loop's end state, every node written), then
  pass 4 again unchanged from that node set; counted in offset_retries (tests/test_offset_bench.py).
- Result: benches/offset.sh of e659af2 by hand on sample 7, core 2: trimmed_mv 2.557, offset_retries 1; samples 1, 19
  and 28 through pass 5 give their first figures to 1e-6 mV. Analysis: docs/notes/failures-offset.md, under this title.

## The lane's 4 ps step at the cold corners (continues "The lane's cost: attempt 3")
- **4 ps at the cold corners (the margin read in that entry as smallest there):** one segment each through
  benches/lane.py's development mode from the export of 33fd749, on the clean-clone run's header, netlist and
  model bench of the corner (its codes; that netlist's trim_dac has no ifs parameter, so dfe's ifs = 160u is
  ignored there), one core each. ff_cold (core 4): ran through, no retry, 10,308 points, 62,660 iterations,
  1,075 CPU s; 0 errors in 256 bits (8 words: the words fall later there, as SEG_BITS's comment allows), eyes
  217.09 / 205.48 mV and 0.803 / 0.753 UI, 19.71 pJ/bit (the energy row is tt's), e 100 % (0 of 28), aligned
  0.36 UI. ss_cold (core 3, shared with another run): no stop within its first 854 CPU s (the stops over 4 ps
  came within 6.3 ns, under 170 s), stopped by hand at the end of the session, so no figures. ss_hot not run
  (5 ps ran through there in the entry "The lane's energy and cost: attempt 1"). So 4 ps has not been seen to
  stop at tt or ff_cold on today's blocks; its margin is not measured, and the retry remains the fallback.

## The bias block's start-up pair (the entry above): withdrawn, the ss_hot DC sweep of the level DAC's bench
- Run: `signoff sim benches/blocks.toml blk_lvl_dac --corner ss_hot`, core 6, 758 s CPU, 0436334's blocks with the
  bias block's start-up pair of 646293e, schematic: the transfer's DC sweep stopped at code 61 (i_codemax_ua 597
  wrong); without the pair (ngspice alone) it passes.
- Cause: not found (the pair adds a second loop around the reference for every DC analysis).
- Fix: the pair reverted (a4ce02c), the level DAC's faster reference (0436334) kept: the level settles about 1.6 ns
  after vb; vb within 1 mV 12 to 18 ns after the supplies (scratch start-up deck). Open: a start-up for the bias
  block that leaves every bench's DC analyses converging.
- Analysis: docs/notes/failures-blocks.md, under this title.

## Error slicer's threshold at every code: the real DACs' code pins stepped in a transient (no bench current source)
- Seen before: deck errthr added each code's current from a bench current source (an ideal stand-in for the DACs'
  code steps); against single operating points of the real code pins it lay off by up to 1.25 mV at ss_hot.
- Attempt 1 (not kept): the real code pins stepped in one transient, 3 ns a code: off by up to 3.2 mV (a slow tail
  of about 15 ns after each jump that the settling check did not see).
- Fix (deck_errthr, errthr_schedule, hold_tables; 61a1996): 20 ns a code, 80 ns after each jump, the mean of a
  hold's last 10 %, a settling check and the mid code read twice: within 0.031 mV of the operating points at tt.
- Runs: `taskset -c 0,1 signoff sim signoff/ilinkctlerx.toml model --corner C --out RUNFOLDER`, schematic: tt
  (uncommitted on 646293e), ss_hot (61a1996), ss_cold (97be06c), ff_cold (dffbb21): met, errthr 51 to 60 CPU s.
- Analysis: docs/notes/failures-characterisation.md, under this title.

## The lane's error check found its alignment by search: at ss_hot 24 UI off the structure's
- Seen: the clean-clone `.ci/run` at 2ec66e9 (schematic): at ss_hot the error check agreed 100 % aligned -23.51 and
  -15.51 UI off the deserialiser's structure (e bits of 0 or 1 ones in 32: any alignment under the threshold agrees).
- Cause: the check took the alignment of best agreement, so e bits that follow nothing could agree by chance.
- Fix (b69bcfc): the lane judges the e bits at the structure's alignment only (lanebench.e_structure_j0) and
  searches none. The same run's files read again: 100 % at tt (28 and 25 clear decisions), ss_hot (21 and 22),
  ss_cold (26 and 28). Tests in tests/test_lanemeas.py and test_lanebench.py.
- Analysis: docs/notes/failures-lane.md, under this title.

## The lane's shorter start withdrawn (ff_cold's time step, ss_cold's eye)
- Seen: the clean-clone `.ci/run` at 2ec66e9 (the lane with the 1 mA kick, release at 4.5 ns, window from 8 ns,
  TMAX 4 ps): at ff_cold both segments and a retry collapsed their step (no figure); at ss_cold the summers had not
  settled by 8 ns (eye 215.9 mV against the AMI's 332.1, 56.5 %).
- Runs of segment 1's deck at ff_cold to 14 ns (that run's files, one core, ngspice alone): 4 ps with the kick
  stops at 8.656 ns, also with the reset at 10 ns; without the kick, or at 3 ps, through.
- Cause: with the kick the ff_cold deck meets the NaN at 4 ps and 2.5 ps Gear; the shorter start opened the window
  too early at ss_cold. Fix: the start as before (reset at 10 ns, window from 13 ns, 390 bits) and TMAX 3 ps; kept:
  the behavioural EMFs and the words counted inside the error window. The 2.5 CPU s a bit stays unmet (attempt 3).
- Analysis: docs/notes/failures-lane.md, under this title.

## error_slicer_agreement at ss_hot: too few clear decisions at the structure's alignment
- Seen: the clean-clone `.ci/run` at 910272e (schematic): at ss_hot segment 1 had 18 clear error decisions (20
  needed), so its check raised and the whole ss_hot lane exited 1 (no lane row at ss_hot); its data, read again with
  cc4afe4's code, 0 errors in 576 bits.
- Cause: the LMS sets the level at the +1 data level, so only the -1 decisions are clear: 18 to 21 of 36 a segment.
- Fix of the bench (cc4afe4): too few clear decisions leave the agreement unprinted (the row has no value) and the
  other figures stand. Not fixed: the row at ss_hot, attempt 5 (attempts 1 to 4: the larger preamplifier, the
  threshold at every code, the chain's delay, the level DAC's reference), pending.
- Analysis: docs/notes/failures-lane.md, under this title.

## ctle1's layout (layout/ctle1.py): DRC and LVS problems met, and the emitter capacitance over its estimate
- **The schematic's rppd lengths are off the kit's 5 nm grid.** blocks/ctle1.sp asks l = 2.276, 4.436, 2.083
  and 0.907 um (from R and the rppd fit); the PCell draws a length as given, off the grid. Fix: the layout
  draws 2.275, 4.435, 2.085 and 0.905 um (at most 0.25 % of a length, inside LVS's 1 %); the schematic keeps
  its sizes, and the extracted netlist, which the checks simulate, has the drawn ones.
- **LVS refused the schematic's wire loads** (`signoff run -j 3 signoff/ctle1.toml --only drc,lvs`, cores 0-2,
  uncommitted tree on top of a87bba6): "the schematic holds ideal elements, which can't be drawn: cw_outp,
  cw_outn, cw_ep, cw_en". Fix: the estimates left blocks/ctle1.sp (its header keeps them); the extracted
  layout stands for them.
- **First DRC of the drawing, four rules** (same run): NW.e1, an ntap1 inside ThickGateOx needs 0.62 um of
  NWell round it and the PCell draws 0.24 (fix: the hv pmos's n-well and thick oxide drawn 0.62 um round its
  tie); M1.d, the gate bar of the 2-finger nmos with one contact was 0.07 um2 (fix: the bar's Metal1 spans the
  poly bar); M1.b, a Metal1 strap narrower than RE's head left notches (fix: the strap takes the head's width);
  M2.b, separate via stacks at 0.7 um pitch under the tail's emitter strap left 0.05 um notches (fix: one
  stack of six cuts). After these, drc and lvs passed.
- **The emitter nodes came out at 22.4 fF of wiring, against the 4 fF estimated** (signoff extract
  signoff/ctle1.toml ctle1 and scripts/ctle1_caps.py, at e8ca266). Cause: a 77 um ep bus carrying the pair's current
  to a tail at the bottom, long rs0 wires; a wire's fringe counts by length. Fix (ab37e21): the pair on its tail,
  the bus 7 um from the axis with no bias current, the branches on it: 17.6 fF, still 4.4 times the estimate (the
  MIMs' top plates' edges, 55 um of bus). The return loss on the extracted stage is met (-12.79 dB at ss_hot).
  Analysis: docs/notes/failures-blocks.md, under this title.
- **pSD.b and EXTB.c after the second floor plan** (`signoff run ... --only drc,lvs`, uncommitted tree on top
  of 24d3627): the tail's substrate tie lay 0.28 um from RE's pSD and EXTBlock (0.31 needed). Fix: the tie
  0.3 um higher.

## The lane's clock path at each corner; error_slicer_agreement at ss_hot: attempt 6 (not met)
- Seen before: CK_PATH_PS held tt's 10.4 ps at every corner (instants 3.3 ps late at ss_hot, 1.8 at ss_cold).
- Fix (9a17efc): CK_PATH_PS each corner's path (tt 10.1, ss_cold 11.7, ss_hot 13.2, ff_cold 8.2 ps: the lane's own
  ck_path_ps at the clean-clone run of 9b2d03f, schematic); a corner without a figure refused.
- Run: `taskset -c 5,6 signoff sim signoff/ilinkctlerx.toml lane --corner ss_hot` on an export of 9a17efc,
  schematic: instants 0.5 ps from the phase (was 3.3); 0 errors in 576 bits, every lane row met but
  error_slicer_agreement: no value (19 and 18 clear decisions, 20 needed): attempt 6 of the row, not met.
- Analysis: docs/notes/failures-lane.md, under this title.

## The AMI package from its own defaults and on bad inputs
Found by loading `ami/build` in pyibis-ami 10.1 and calling AMI_Init and AMI_GetWave through ctypes (library of
8beda61, `make -C ami`; stand-in parameter file tests/cases/model/standin_tt.params and the model bench's tt
params.txt of the clean-clone run of b100dcb, model).
- **The defaults did not run.** The .ami's default `params_file` (ilinkctlerx_tt.params) was shipped nowhere, so
  AMI_Init returned 0; pyibis-ami ignores the return code and went on with the channel unequalised. The default
  tap code 32 was called "zero" (offset-binary), but the tap DAC is unipolar: code 0 is no tap and 32 is 28 mV of
  h1 in that tt file, the default CTLE codes 36/36 were mid-scale, not the trained ones. Fix: one parameter file a
  corner in ami/ (scripts/ami_params.py copies the model bench's params.txt of a sign-off run after a header
  naming the run's command, corner, commit and trained codes), found beside the library; the .ami's defaults
  are the codes the logic trained at tt; a failed call zeroes the host's buffer, puts the reason in
  AMI_parameters_out and on stderr. tests/test_ami_package.py::test_defaults_open_the_eye.
- **Bad inputs crashed or ran without bound.** Seen: a sample interval of 1e-30 s died of SIGFPE, 1e308 in the
  impulse returned a NaN eye, /dev/zero as the parameter file was still read after 10 s, a large impulse took 11.3
  CPU s. Fix: the sample interval bounded to UI/1024 .. UI/2, the impulse finite and bounded, the work at most 1e6,
  model/params.cpp reads at most 4 MiB (the model's results on good input unchanged, byte-identical against
  8beda61's). tests/test_ami_package.py::test_bad_input_fails_quickly_with_a_message (25 cases, each under a
  second). Analysis: docs/notes/failures-measurement.md, under this title.
- **The odd slicer's threshold in Init and GetWave took the even slicer's trim transfer** (trim_v for both), while
  the time-domain model and rx_stateye take trimo_v. Fix: trimo_v. The slicers' measured offsets (off_even_v,
  off_odd_v) were already in. tests/test_ami_package.py::test_slicers_trim_and_offsets_reach_their_own_path.
- **Init's eye took the host's aggressor alignment only**, while the model bench sweeps 64 edge offsets (16 missed
  the worst edge by up to 50 mV, see the model bench's entries). Fix: `agg_edges` (default 64 in the .ami; 1
  absent from the string, as a direct caller had it).
- **The .ibs held an unterminated input** (zero-current clamps: pyibis-ami reads zin 5 Mohm, an open input) with C_comp 0.2 pF, while
  rx_term is 50 ohm a leg to vcm (100 ohm differential) with 200 fF of pad and two ESD diodes a leg. Fix: the
  GND clamp table is the 50 ohm line to 2.15 V (min/max: rppd +-10 % and vcm at vcc 2.375 / 2.625 V), C_comp 0.26
  pF; pyibis-ami reads 50.0 ohm (tests/test_ami.py::test_ibs_file_parses_without_message).

## Logic: functional repairs of rtl/ with the directed cases that guard them
- Run: `taskset -c 7 obj/rx_logic tests/cases/logic/*.case` (Verilator, tt.params) and `vvp -n tb_units.vvp` with
  c5a8c50's case runner on 8beda61's logic (before: 160 checks, 37 failed; units 5 of 5 failed) and on c5a8c50
  (after, `taskset -c 7 bash benches/logic.sh`: 21 cases, 174 checks, 0 failures, cal_fail_caught 2).
- Repairs, each with its directed case: a start in any phase begins a new run (restart_offset, restart_rerun); no
  PRBS lock on all-zero words (dead_input); quiet_req 1 at reset in both modules; the 32-bit counters read whole
  (snapshot); the framing re-checked (four misses re-align); a reachable e_pos time-out; T_CTLE 3072; ptime's width
  from the longest time-out; the rail counts at RAILN; os in the rerun's fine gear; a hold set during the run taken.
- The training moved by the quiet_req repair alone (tt.params: 6.394 -> 8.480 us; ss_cold's codes). Mutations and
  the SS-LMS sign fault caught (failures 44 of 168).
- Analysis (each repair's cause and figures): docs/notes/failures-logic.md, under this title.

## Logic timing at 312.5 MHz: one-cycle paths shortened without changing the training (estimate, not closed)
- Seen: the stock flow placed rx_digital (2f8bee9) at -4.16 ns of setup at the slow corner; the estimate of
  8beda61's rtl/ (`yosys` read_slang, synth, dfflibmap, abc onto the slow Liberty, -D 3200, stime; core 7): 8.05 ns.
- Cause: one-cycle chains of adds (counts of ones, vote sums, e_pos argmax, marker search, 32-bit counters).
- Fix (84d758d, abff962, 6b2e990): counts and votes a cycle ahead (rtl/rx_wordstat.sv) as balanced trees, the PRBS
  checker pipelined, the marker search a two-level encoder; rx_train's traces identical word for word. Estimate
  after about 3.1 ns; logic bench 174 checks, 0 failures.
- Not closed: above the 2.6 to 2.8 ns that 3.2 ns leaves; the placed figure needs the flow.
- Analysis: docs/notes/failures-logic.md, under this title.

## The logic's stock OpenROAD flow (flow/, benches/flow.sh)
- **Setup missed at the slow corner at 8beda61.** Seen: setup slack -3.587 ns at the slow Liberty (1.08 V,
  125 C) on the routed design, u_gb.data[0] to u_prbs.err_cnt[9], 31 cells deep (the PRBS checker's error
  count of a 64-bit word in one cycle); also -3.52 ns q_r to u_off.u_os.settled, -3.02 ns q_r to
  u_lms.lvl, -2.85 ns u_seq.epos to u_lms.a_lvl, -1.99 ns within u_seq. Run: `taskset -c 4,5 make -f
  flow/Makefile WORK_HOME=<run folder> NUM_CORES=2` on the tree of c24a870 (rtl/ of 8beda61), then
  flow/sta.tcl at each corner. Cause: one-cycle paths in rtl/ longer than 3.2 ns. Fix: in rtl/ (pipelined
  at 551db78); after it, -0.449 ns (below).
- **Global routing's timing repair crashed.** Seen: at 84d758d's rtl/ the repair after global routing
  cycled for minutes at one WNS (-2.115 ns, u_prbs.nerr2[5], iterations 460 to 540 with the same figures),
  then stopped the flow with `[ERROR DRT-9419] Inst place3551 not found in insts_set_`. Run: `taskset -c
  4,5 signoff sim signoff/ilinkctlerx.toml flow` in an export of c24a870. Cause: the incremental global
  route's parasitics after the repair's own insertions (the flow as installed). Fix: SKIP_INCREMENTAL_REPAIR
  = 1 (no repair after global routing) and HOLD_SLACK_MARGIN 0.1 instead of 0.05, so the clock tree's repair
  leaves room for the routed wires (f3baea0): hold at the fast corner 0.093 ns routed.
- **One thread under signoff.** Seen: the bench ran the flow with NUM_CORES=1; its 30 minutes would not have
  covered it (stopped by hand during detailed routing). Run: signoff sim in an export of f3baea0. Cause:
  signoff sets OMP_NUM_THREADS to the one core it allots a command bench, and nproc follows it. Fix: the
  bench keeps that thread (FLOW_CORES sets others in direct runs) and has 60 minutes (16434fa); it took
  36.0 minutes there (35.7 CPU minutes), 13.0 minutes on 4 threads with the same results.
- **Unannotated drivers.** Seen: 93 drivers without parasitics after reading 6_final.spef (the first form of
  the bench's check, r1 above, failed on it). Cause: three unused register-port inputs (reg_wdata 7, 14,
  15) and 90 dummy loads of the clock tree drive nothing. Fix: flow/sta.tcl counts only drivers with loads
  (none).
- **Reset recovery chased in the floorplan.** Seen: the floorplan's setup repair resized 338 cells for
  -8.13 ns of recovery on the unbuffered reset (fanout about 810) at 8beda61. Cause: the reset is buffered
  only in placement's repair_design (fanout 8). Not changed: 26 s; routed, the reset's recovery slack is
  +0.73 ns (8beda61) and +0.78 ns (551db78) at the slow corner.
- **Detailed routing is most of the time.** Seen: 3,119 markers after the first pass (Metal2 shorts and
  spacing), about 1,000 through two passes, 0 after the seventh; 2 antenna violations then repaired with
  diodes and routed again: 29.6 of 36.0 minutes on one thread (551db78). Tried: CORE_UTILIZATION 40 and
  PLACE_DENSITY 0.5 (2,636 markers after the first pass, 904 after the third: no faster; stopped),
  vias in Metal1 pins (VIA_IN_PIN_MIN/MAX_LAYER Metal1: DRT-0073, no access point for sg13g2_nand4_1 A).
  Kept: 50% utilization, the tracks on the cells' grid and the layer adjustment of 0.3.
- **Setup still missed at 551db78, by 0.449 ns at the slow corner.** Seen (routed, one corner a session):
  reg_addr[2] to u_regs.reg_rdata[6] -0.449 ns, 11 cells deep (the read multiplexer from the port, whose
  input delay is 1.0 ns); u_seq.agree[20] to u_seq.fail_phase[2] -0.365 ns, 15 cells; q[31] to
  u_ws.d_odd[4] -0.318 ns, 13 cells (from the port, input delay 0.45 ns); u_ws.v_lvl[0] to u_lms.lvl[2]
  -0.248 ns; u_off.u_te.d_acc[1] to u_off.u_te.code[5] -0.183 ns; u_ws.d_even[2] to u_off.u_te.code[4]
  -0.171 ns; u_lms.lvl[1] to u_seq.c_improved -0.074 ns. The rest met: hold 0.303 ns (slow) and 0.093 ns
  (fast), setup 1.104 ns (fast), 0 route violations. Run: `taskset -c 4,5 signoff sim
  signoff/ilinkctlerx.toml flow --out <run folder>` in an export of 16434fa (rtl/ of 551db78). Cause:
  one-cycle paths in rtl/, two of them from ports. Not fixed here (rtl/).

## Logic timing at 312.5 MHz: the decisions left one add in their cycle, shortened (estimate; the placed figure is the flow's)
- Seen: the estimate at 869592f's rtl/ 3.18 ns at the 3.2 ns target (2.99 for the least delay). Run (core 7):
  `yosys` with read_slang, synth, dfflibmap, abc -liberty on the kit's slow Liberty with a liberty script ending in
  stime (yosys does not substitute {D} in a -script file).
- Cause: an add, its compare and the registers' muxes in one cycle (the LMS level, rx_updn's window sum, the CTLE
  score, the e_pos test, the PRBS counters, rx_wordstat's counts).
- Fix (0d422ee, 04d5f44, ed0d6be): each register's next value formed for each outcome and taken by the compare
  last, carry select, a carry-save tree of full adders; traces identical word for word, the PRBS checker identical
  to 869592f's on 400,000 cycles (Icarus); logic bench 174 checks, 0 failures. Estimate after: 2.59 ns (2.57 at
  4c6394f). Tried, not kept: the level's compare formed in rx_wordstat. Not closed: the flow's slack counts.
- Analysis: docs/notes/failures-logic.md, under this title.
- **Metal2 holds the detailed router's markers.** Seen: the markers after each pass stand on Metal2 (shorts
  and spacing, about 1,000 through the second and third passes), while global routing filled Metal2 to 46%
  and Metal4 to 5%. Fix: FastRoute's layer adjustment 0.5 on Metal2 (0.3 on the others; 367c7c8): at
  0d422ee's rtl/ the first three passes left 2,406, 762 and 611 markers instead of 2,992, 1,011 and 1,026,
  and detailed routing took 975 CPU s instead of 1,476 (4 threads, direct runs); setup at the slow corner
  -0.492 ns instead of -0.467 ns, the same paths. At a053b10's rtl/ (`taskset -c 0 signoff sim
  signoff/ilinkctlerx.toml flow` in an export of 367c7c8): 24.8 minutes on one thread, detailed routing 19.1
  of them; setup -0.195 ns at the slow corner (reg_addr[4] to u_regs.reg_rdata[10], 10 cells deep, from the
  port), hold 0.029 ns at the fast corner, the rest met.

## The lane's AMI comparison at ss_hot on the codes trained after the logic's repairs: no value (not fixed)
- Seen: in the clean-clone `.ci/run` at 0ac77a2 (ctle1 extracted) the lane at ss_hot ran on new codes (tap 18) with
  0 errors in 576 bits but no ami_eye_error_pct ("the AMI's samples (parity 1) do not follow the PRBS (best
  agreement 0.76)"): ami_agreement had no value at ss_hot.
- Localised (that run's saved segment 0, the lane's own analyse_segment from a script outside the project, core 7):
  8beda61's library fails alike; tap 0, 9 or 27 or os 63 run (3.6 to 6.3 %); the AMI's odd samples follow neither
  neighbouring bit alone.
- Not fixed in that session (pending then); the cause is the next entry but one ("ami_agreement at ss_hot: the
  comparison's rounding at exactly half a UI"). Analysis: docs/notes/failures-measurement.md, under this title.

## The logic bench missed three slips planted in a copy (restart, zero words, a code register's fields)
- Seen: three slips planted in an export of 8255698 passed the logic bench (core 7): the restart without the offset
  loop's start pulse, the PRBS checker locking on all-zero words, CODE_TAPLVL's fields crossed in rx_regs.
- Fix: a `registers` case (every override distinct, every register read once), unit checks 5 (the restart's start
  pulse within two cycles) and 6 (60 zero words after lock); each fails with its slip. The bench on the tree
  (`bash benches/logic.sh`, core 7): 201 checks, 0 failures, 2 calibration cases caught, 0 unknown outputs.
- Analysis: docs/notes/failures-logic.md, under this title.

## ami_agreement at ss_hot: the comparison's rounding at exactly half a UI (fixed)
- Cause: at ss_hot's trained codes AMI_Init's eye centre lands on exactly 350.000 ps (a UI/64 grid), half a UI
  after the bit boundaries, so amicmp's `np.round` gave each instant either neighbour by its time's rounding noise;
  lanemeas.summer_eye rounded the same way.
- Fix (8255698): lanemeas.bit_index takes the instants' common phase out before rounding (tests at exactly half a
  UI with 1e-22 s of noise of either sign).
- Run: `taskset -c 6,7 signoff sim signoff/ilinkctlerx.toml lane --corner ss_hot` at 8255698 (ctle1 extracted):
  the same codes and lane figures as at 0ac77a2, **ami_eye_error_pct 6.09 %**; the row left the pending list.
- Analysis: docs/notes/failures-measurement.md, under this title.

## The model bench's cost: where its CPU goes (tt, ss_hot)
- Runs: `taskset -c 4 env CHARAC_JOBS=1 signoff sim signoff/ilinkctlerx.toml model --corner ss_hot --out RUNFOLDER`
  and the same at tt on core 5, side by side, at 54a147c (committed tree, ctle1 extracted).
- tt: 891 CPU s (charac 819; static 116, errthr 132, slicer_sens 120, slicer_loop 113, ac 84, ...). ss_hot: stopped
  by signoff at its 30 minutes before ac and noise; the failed starts 61 + 111 + 106 s, the .ic starts 335 and 319.
- Found: a failed start's CPU is ngspice's transient operating point after Newton's NaN; at ss_hot the settling
  pass leaves every latch symmetric (its tip at 2.5 ns comes while vb is 0.63 V).
- Analysis: docs/notes/failures-characterisation.md, under this title.

## The decks' one start at every corner: three attempts, withdrawn (the start stays as it was)
- Aim: the static and slicer decks each from one stated start at every corner. Trials by hand on the ss_hot and tt
  files of the runs above, then a tt model bench, at 54a147c with the change on top (schematic).
- Attempt 1: a .nodeset on the holding latches' outputs alone: every step failed (static, ss_hot).
- Attempt 2: the tip at 6.0 ns, the deserialiser clocked twice: every latch decided, Newton still met the NaN; the
  pass needs reltol 1e-4, 50 ps steps.
- Attempt 3 (ad4c28a, 8d0daf6): every deck from .ic of its tipped pass: ss_hot ran (slicer_sens 456 CPU s), at tt
  (`taskset -c 4 env CHARAC_JOBS=1 signoff sim ... model --corner tt`, 8d0daf6) slicer_sens collapsed at 3.61 ns.
- Withdrawn (25c39b7): the decks start as before. Not met: one start at every corner.
- Analysis: docs/notes/failures-characterisation.md, under this title.

## The model bench's CPU: what was tried besides the start
- noopiter taken (25c39b7): the latch-free decks go straight to gmin stepping; the ac deck at tt by hand (`ngspice
  -b ac.sp` with `option noopiter`, core 4): 55.5 CPU s against 84, responses within 3e-9.
- Not taken: errthr with 10 ns holds (108 against 132 CPU s; its settling check failed); the os DAC in a DC sweep
  (75 against 28 CPU s). Not reached: the slicer decks' 2 ps step, the static deck's 19 levels, the builds.
- Analysis: docs/notes/failures-characterisation.md, under this title.

## The characterisation's own clock and its sign tests (fixed)
- Seen: py/ilink/charac_ng.py ended an ngspice run after 1500 s of wall clock (and the model bench's steps after
  1200 / 900 / 900 s); slicer_figures accepted any tau > 0, so flat clock-to-q rows (a slope of 1.05e-27 s) passed
  and a test failed on one machine.
- Fix (74bce55): no clock of the project's own ends a run; tau refused under TAU_FLOOR_S (0.27 ps), the other fits
  that decide a figure refused under stated physical floors; tests at and either side of each floor.
- Analysis: docs/notes/failures-characterisation.md, under this title.

## The ctle fits at one code move with the data's last bits (found with noopiter)
- Seen: with noopiter the ac deck's responses at tt differ from the run without it by at most 1.6e-9 (relative),
  yet fit.fit_ctle at ctle1 code 17 returns another solution: z 5.974 -> 6.034 GHz, p1 12.60 -> 12.85 GHz,
  k 0.78986 -> 0.79004, worst error 0.2275 -> 0.2294 dB (and ctle1_delay_s 0.94 -> 1.01 ps there); at ss_hot
  ctle2 code 16 likewise (z 5.682 -> 5.666 GHz, p1 10.62 -> 10.57 GHz, 0.1459 -> 0.1455 dB). Every other figure
  of both files is the same to its last digit; the codes trained are the same (tt: train_us 6.342, margin 0.4922
  UI, both files). Runs: the model bench at tt and ss_hot, 25c39b7 and 54a147c / 8beda61 (`.ci/run`, the ami
  files), schematic.
- Cause: z and p1 trade against each other at these codes (both solutions fit within 0.002 dB), so the fit picks
  one of two nearly equal minima by rounding. Not fixed here (py/ilink/fit.py is not this change's): a fit that
  decides a figure by the last bits of its input, as the slope of flat rows did.

## The model bench at the four corners on 25c39b7 (after the changes above)
- Runs: `taskset -c 4,5 signoff sim signoff/ilinkctlerx.toml model --corner C --out RUNFOLDER`, two at a time,
  25c39b7 (committed tree, ctle1 extracted), machine load about 10.
- Wall / CPU: tt 1058 / 896 s, ss_hot 1687 / 2036, ss_cold 1004 / 996, ff_cold 1128 / 1063 s; the same deck's CPU
  moved by up to 40 % between runs: the 3 CPU minutes a corner not met, by a factor of 5 to 11.
- Figures: every key the same to its last digit but one ctle fit a corner (the entry above); training: tt the same
  (train_us 6.342), ss_hot the codes of the run at 0ac77a2 (train_us 6.394).
- Analysis: docs/notes/failures-characterisation.md, under this title.

## Offset bench: CPU a sample, where it goes; the loop on large time steps (attempt, withdrawn)
- Measured (baseline 54a147c, `taskset -c 0,1 signoff sim signoff/ilinkctlerx.toml offset --corner tt --samples 2
  -j 2`, schematic): cpu_s 285 and 288; by `rusage` and `perf` on scratch decks (core 0): about 5.5 s a parse, an
  operating point from the full node set about 2.2 s (the node-set rows' clearing), 0.5 to 0.9 s a resume.
- Tried (attempt, withdrawn; scratch decks on sample 1 at 54a147c): the loop's steps as quasi-DC points of one
  transient with steps up to 1 us: right without code steps, but after a code step "timestep too small" within
  3 to 30 ns at every setting; so the loop stays a transient at small steps.
- Floor this sets: some 38 s of parsing, 40 s of operating points, 20 to 35 s of resumes: 60 CPU s a sample out of
  reach with these passes on this ngspice. Analysis: docs/notes/failures-offset.md, under this title.

## Offset bench: CPU a sample, attempt 1: the pretrim in the loop runs, the gains from one DC sweep, fewer resumes
- Change (749db79): each level's pretrim at the start of its first loop run (seven runs a sample, not nine), the
  gains from one DC sweep, fewer resumes (tests/test_offset_bench.py follows the order); a "timestep too small" in
  the pretrim now reruns the whole run once.
- Result (benches/offset.sh by hand on the baseline's samples 1 and 2, cores 0 and 1 side by side, schematic):
  cpu_s 252 and 249 (285 and 288 before); codes the same, figures the same to the printed digits but a last digit.
- Analysis: docs/notes/failures-offset.md, under this title.

## Offset bench: CPU a sample, attempt 2: the loop at a 300 ps step limit, the zero thermal nodes out of the node sets
- Change (0d11e76): the loop's transients at a 300 ps largest step; the resistors' thermal nodes (369 of 1516) out
  of the node sets. By hand as for attempt 1: cpu_s 206 and 208, every code and figure the same.
- The 30-sample run (`taskset -c 0,1 signoff sim signoff/ilinkctlerx.toml offset --corner tt --samples 30 -j 2`
  at 0d11e76, ctle1 extracted; 57 min): 30 of 30, offset_trimmed 1.064 to 4.310 mV (sample 17), pretrim 26.49 to
  161.0 mV; sample 28's odd trim one LSB off by a 0.46 uV tie; cpu_s mean 212.
- Side by side (54a147c's bench on core 0, 956b414's on core 1, samples 1 and 28 by hand): 290 against 175 and 260
  against 173 CPU s.
- Open (attempt 2): 60 CPU s a sample (160 to 233 s here). Analysis: docs/notes/failures-offset.md, under this title.

## The flow's port budgets from the registers' mean clock arrival, and the slow corner on max RC (flow/, benches/flow.sh)
- **The register port's hold padding.** Seen at a053b10 (`taskset -c 0 signoff sim signoff/ilinkctlerx.toml flow`
  in an export of 367c7c8, routed): reg_addr padded by two delay gates, setup -0.195 ns at the slow corner. Cause:
  the port's window counted from the ckw port's edge while its registers see the clock 0.73 to 1.04 ns later. Fix
  (f7a7b90): the register port and ckw outputs count from the registers' mean clock arrival, the SDC read again
  after the tree (flow/post_cts.tcl); the bench times the slow corner on max RC, the fast on min RC. Analysis:
  docs/notes/failures-logic.md, under this title.
- **Attempt 1 (f7a7b90): setup margin 0.15 ns.** After the tree (`taskset -c 2,3 make -f flow/Makefile
  WORK_HOME=<run folder> NUM_CORES=2 cts`, the flow's placement estimates, nominal RC, both corners in one
  session): 76 hold buffers (no delay gate left on reg_addr's paths), setup -0.169 ns. The setup repair
  inserted 181 buffers, in chains of 11 to 16 sg13g2_buf_1 in series on critical paths (u_seq.adiff[18] to
  u_seq.epos[1], 11 of them; u_ws.agree[10] to u_seq.adiff[28], 16), through which the fast corner's hold
  slack is 0.98 ns: no hold need. With margin 0 from the same placement: 58 buffers, -0.094 ns. The routed
  run (`taskset -c 2 signoff sim signoff/ilinkctlerx.toml flow --out <run folder>`) was stopped after 2
  minutes. Not kept: the margin.
- **Repair settings tried after the tree** (the same placement, one openroad session a variant, core 2 or 3):
  setup, hold, setup again -0.07 ns; the other variants -0.085 to -0.374 ns; with the bench's max RC in the
  repair's estimates -0.14 ns. Cause of what stays: 12- to 15-cell paths in rx_seq, rx_sslms and rx_offset, with
  most of IHP's complex cells in one drive strength, and the clock's 5 % derate. Analysis:
  docs/notes/failures-logic.md, under this title.
- **Registered read address, tried and not kept.** rx_regs with the read address registered at the port
  (reg_rdata two cycles after the address; uncommitted tree on top of 4dfc008; `taskset -c 3 signoff sim
  signoff/ilinkctlerx.toml logic --out <run folder>`): every first training identical to 54a147c's, but
  the counters case failed its count of reads (1,100 reads in 4,400 words against more than 1,466: the bench
  asks for one-cycle reads), the rerun and restart_rerun cases retrained from other words (the bench's reads
  one word longer) to other trims (all passing), and the port's write paths (trimx_ovr) stood as near the
  limit as its reads. Not kept: the protocol stays one cycle; the port counts from the mean arrival instead.
- **Attempt 2 (4dfc008): the repair's estimates at max and min RC, setup, hold, setup, margin 0.** After the tree
  setup -0.343 ns (a chain of 20 sg13g2_buf_1 the repair's figure did not show). Run: `taskset -c 2 signoff sim
  signoff/ilinkctlerx.toml flow --out <run folder>`, stopped by mistake in detailed routing: no routed figures.
  Beside it (core 3, SKIP_INCREMENTAL_REPAIR = 0): the repair after global routing ended at -0.366 ns. Not kept.
  Analysis: docs/notes/failures-logic.md, under this title.
- **Attempt 3 (ae5b732): a setup pass after legalisation.** After the tree: -0.343 ns before the extra pass,
  -0.258 ns after it (the same chain on u_off.u_os.d_acc[1]; the repair's own figure -0.127 ns). Run:
  `taskset -c 3 signoff sim signoff/ilinkctlerx.toml flow --out <run folder>`; stopped in detailed routing
  for the run below and a same-load run of the previous flow (the machine ran about twice as slow as at
  a053b10: synthesis 43.8 s against 22 s, global routing 8.3 minutes against 2.4, pin access 415 s of it).
- **Attempt 4 (an export of ae5b732 with the setup passes' moves of 75d9bcb: no buffering move).** After the tree
  setup -0.167 ns, hold +0.100. Run: `taskset -c 2 signoff sim signoff/ilinkctlerx.toml flow --out <run folder>`
  beside the flow of 54a147c (core 3); global-routing parasitics in an openroad session outside the project: setup
  slow -0.504 ns (old flow -0.548). Signoff ended the run at the bench's 60 minutes in detailed routing (the old
  flow's stopped by hand): no routed figure. Not met: setup at the slow corner. Next: shorten the 12- to 15-cell
  paths in rtl/. Analysis: docs/notes/failures-logic.md, under this title.
- **Withdrawn from the sign-off tree (the merge of these attempts, then the flow of 54a147c restored):** no
  routed run of attempts 1 to 4 finished, so none is known to route within the bench's minutes or to give
  0 violations; the flow, its constraints, benches/flow.sh and rtl/README.md stay those of 54a147c (routed in
  the clean-clone run at 0ac77a2: 0 violations, setup -0.195 ns at the slow corner on one nominal SPEF, 23.4
  minutes on one thread). The attempts stay in the history (f7a7b90, 4dfc008, ae5b732, 75d9bcb) for the next
  try, which starts from the logic's 12- to 15-cell paths in rx_sslms and rx_train_seq.

## The current budget at four corners: generated, complete at no corner yet (run time-outs)
- Seen: the datasheet's budget was typed by hand at tt from older benches, missing five clkbuf, epre_dummy and the
  level DAC's reference; no other corner had one.
- Fix (b00ae4f, c8529af, e2f0586, e348df2, ef735ec): scripts/budget.py counts every leaf of rx_slice (81) from the
  parents and takes each row from a named block-bench figure; a missing figure fails the corner (tests/test_budget.py).
- Run: `taskset -c 6,7 signoff sim benches/blocks.toml BENCH... --corner tt,ss_hot,ss_cold,ff_cold -j 2` in four runs
  (e2f0586, e348df2), schematics: the slicer bench finished at tt only (signoff's 30 minutes), lvl_dac unfinished:
  no corner complete; tt's finished rows 17.09 pJ/bit (17.48 with lvl_dac's printed currents; the lane 17.51 at
  0ac77a2). Open then: `make blocks` with 60 minutes for those benches.
- Analysis: docs/notes/failures-cost.md, under this title.

## The clean-clone run at 0567099 over CI's 120 minutes on this machine (its scheduling repaired, not rerun whole)
- Seen: `.ci/run` on a fresh clone of 0567099 (8 cores, block benches at nice 19 beside it): SIGNOFF OPEN (25 of 26),
  but signoff's rows took 109 minutes and the run over 120: the flow (one thread) began 48 minutes in, last in the
  rows' order, then the trim fault's four model benches ran two at a time.
- Fix (scheduling only): the flow on up to 4 cores (82850a8: the same routed design, 1,301 s against 3,275, `taskset
  -c 4-7 signoff sim signoff/ilinkctlerx.toml flow`) at nice -10, the lane at nice -5, twice as many slots as cores,
  four characterisation runs at once (1cd2289, `taskset -c 0-3 signoff sim ... model --corner tt`: 370 s against 866),
  longer bench minutes. Not shown: the whole run with them (its wall an estimate); the CPU not reduced.
- Analysis: docs/notes/failures-cost.md, under this title.

## The characterisation twice a corner in one sign-off run: a shared result tried, and withdrawn
- Seen: in the clean-clone run at 0567099 the model bench and the lane's model step each ran benches/charac.py at each
  corner on the same inputs: one computation done twice.
- Tried (b43b04d, its own branch, not merged): py/ilink/charcache.py, a keyed, locked entry in the run's folder read
  by the second bench (tests/test_charcache.py). Run: `taskset -c 2,3 signoff sim signoff/ilinkctlerx.toml model lane
  --corner tt -j 2 --out RUNFOLDER` at b43b04d: the lane read the model bench's file (the same byte for byte); the lane
  then stopped by hand, so no reused file was judged.
- Saving: about 70 CPU minutes of the run's 692 (the model folders of the run at 0567099).
- Withdrawn: the project's conventions say benches share no results and write no cache.
- Analysis: docs/notes/failures-characterisation.md, under this title.

## The characterisation's CPU at tt: where it goes, and three trials not taken (the aim of 3 CPU minutes not met)
- Before: `taskset -c 2,3 signoff sim signoff/ilinkctlerx.toml model --corner tt --out RUNFOLDER` at 5e5c7f0 (ctle1
  extracted): charac_cpu_s 664.3; slicer_sens by hand (`taskset -c 3 ngspice -b`, `rusage all`, perf): 60 of 86 s in
  the devices' load, about 800 of the deck's 850 MOS in the DACs holding static codes.
- Trial 1: slicer_sens at a 5 ps step, 12 % less for moved figures: not taken. Trial 2: slicer_sens from .ic at tt:
  more CPU, other figures: not taken. Trial 3 (uncommitted on 81f3fd5, `... benches/charac.py --only slicer --dev-dir
  RUNFOLDER`): the slicer decks on parts of the dfe: about half the CPU, but the odd and error slicers are loads of
  the measured slicer (slicer_sens_v 0.716 / 1.049 against 0.907 mV): withdrawn.
- Not met: 3 CPU minutes a corner. Analysis: docs/notes/failures-characterisation.md, under this title.

## The start's failed attempts: the transient operating point off (81f3fd5), and why Newton fails from the nodeset
- Seen: in the clean-clone run at 0567099 ngspice's transient operating point after a failed Newton never found one
  (80 to 133 CPU s at ss_hot, 41 at ss_cold).
- Fix (81f3fd5): `optran 1 0 0 0 1e-6 0` first in the nodeset deck's control section (the transient op off); tests in
  tests/test_charac_errthr.py. Runs: `taskset -c 2,3 signoff sim signoff/ilinkctlerx.toml model --corner tt --out
  RUNFOLDER` at 01cc944 and `--corner ss_hot` at 81f3fd5 and d7aa4b5: the same parameter files key by key, the failed
  attempts 51.8 / 85.2 / 98.6 CPU s at d7aa4b5.
- Why Newton fails from the nodeset (by hand, `op` alone): at ss_cold the decks' reltol 1e-4 (27 iterations at the
  default 1e-3); at ss_hot something else, not found. Not met: one start at every corner, 3 CPU minutes a corner.
- Analysis: docs/notes/failures-characterisation.md, under this title.

## The lane's NaN at larger step limits: its source found (the odd slicer's hold and slave pairs, Newton at a 5 ps step)
- Runs: copies of the tt segment-0 deck of the clean-clone `.ci/run` at 0567099 (only `tran` changed, `rusage all`),
  ngspice alone, one core each: at 3 ps 83 % of a segment's CPU is the devices' load, about 60 % the 2,048 PSP
  MOSFETs (perf).
- The first non-finite value (5 ps, FE traps under gdb): pow of a negative number in VBIC's self-heating of the odd
  slicer's clock follower, at an absurd iterate (Vbc +644 V).
- Where it comes from: at 15.55994 ns, a 5 ps step after the odd slicer's clock crossing, Newton runs 24 iterations
  while the internal collector nodes of its hold and slave pairs swing with growing alternating sign, then NaN.
- Reading: the pairs regenerate with forward Vbc; a step across the regeneration starts Newton too far, VBIC does not
  limit Vrci, self-heating turns it into the NaN. The step bound is the slicer's regeneration.
- Analysis: docs/notes/failures-lane.md, under this title.

## The lane's step limit by corner: 5 ps at ss_hot (taken), 4 ps at tt (not taken)
- Runs: whole segments of the clean-clone `.ci/run` at 0567099 with only the step limit changed, ngspice alone, one
  core each, analysed by benches/lane.py's own analyse_segment against the same run's 3 ps segments.
- tt, 4 ps: through, eyes -0.97 / -0.91 mV; not taken (within 3 % of twice tt's slicer_tau_s).
- ss_hot, 5 ps (slicer_tau_s 12.1 ps): both segments through, eyes within 0.40 mV, the same bits and energy, 30 % less
  CPU side by side. Taken: TMAX_CORNER 5 ps at ss_hot, 3 ps elsewhere, the retry at 2.5 ps Gear.
- Not run: the whole lane bench with it. Not met: 2.5 CPU s a bit.
- Analysis: docs/notes/failures-lane.md, under this title.

## Offset bench: the loop's steps as DC points, each from the solution before (attempt, not usable)
- Asked: 60 CPU s a sample; the idea: the loop's steps as DC points, each from the solution before, no transient.
- Runs (attempt, not usable): scratch decks on the clean-clone run's tt sample 1 at 0567099, offset.sp's circuit at
  5e5c7f0, core 4: only a `dc` sweep starts from the point before; each pause and resume cost 0.75 to 1.0 s; a code
  step inside a sweep diverged at once (NaN) at every setting tried; the transient op from a settled state diverged.
- Cause: a code step is a jump of the DACs' CMOS nodes and switches that Newton does not follow.
- Result: not adopted; the loop stays a transient (about 3 s a decision). Open: node sets a DAC state, or another
  simulator. Analysis: docs/notes/failures-offset.md, under this title.

## Offset bench: a failed operating point ends its DC pass at once (the retried samples' CPU)
- Seen: in the clean-clone run at 0567099 samples 7, 14 and 17 took 292 to 341 CPU s: their ck 1 trimmed pass ran
  through all 12 secant steps after its first failed op before the retry.
- Fix (4f8cca1): a DC pass ends at its first failed op (quit 1); (62cc6b0) the trimmed passes' ops without the
  transient op (`optran 1 0 0 0 1e-12 0`).
- Runs: benches/offset.sh of 4f8cca1 by hand on samples 7, 14, 17, 1, 2 (core 4): every figure the same, cpu_s 231,
  228, 283 for the retried three (326, 341, 292 there); `taskset -c 4 signoff sim signoff/ilinkctlerx.toml offset
  --corner tt --samples 7 -j 1` at 4f8cca1: 7 of 7, figures the same; sample 17 at 62cc6b0: final1 72 s (179 there).
- Open: 60 CPU s a sample. Analysis: docs/notes/failures-offset.md, under this title.

## flow_setup_slow: the port budgets from the mean clock arrival routed, a second setup pass, the e_pos test a cycle ahead
- **Before** (the clean-clone run at 0567099, rtl/ of 54a147c, `signoff sim signoff/ilinkctlerx.toml flow`, 1
  thread): 0 violations, setup slow -0.195 ns (reg_addr[4] to u_regs.reg_rdata[10] through two delay gates of
  the hold repair, 1.42 ns), hold slow +0.115, setup fast +1.216, hold fast +0.029; 9,126 cells. The same
  routed design with its SPEF's capacitance x1.12 (max RC; flow/sta.tcl by hand, one corner, core 6): setup
  slow -0.284 ns.
- **Attempt 5 (93e42e5): the port budgets of f7a7b90 without its max/min RC or setup margin.** The register port
  and ckw outputs from the registers' mean clock arrival, the SDC read again after the tree, the nominal SPEF. Run:
  `taskset -c 5,6 signoff sim signoff/ilinkctlerx.toml flow --out <run folder>` at 93e42e5 (rtl/ of 54a147c): 0
  violations, setup slow -0.078 ns, hold slow +0.280, setup fast +1.256, hold fast +0.085; no delay gate left on
  reg_addr; worst u_seq.f_idx[2] to u_seq.cur1[5]; at max RC -0.174 ns. Not met. Analysis:
  docs/notes/failures-logic.md, under this title.
- **Repair after the tree, tried from attempt 5's placement** (`make -f flow/Makefile cts` in copies of its work
  folder with POST_CTS_TCL set to each variant, core 5 or 6; the repair's own figure): variants -0.070 to -0.121 ns
  (one with hold -0.010; removing the chained buffers -19.8 ns). Kept (91d392f): the flow's repair, then setup to
  0.1 ns without the buffering move, then hold: -0.072 / +0.101, the worst then the e_pos window's test. Analysis:
  docs/notes/failures-logic.md, under this title.
- **The e_pos test a cycle ahead (9eddbeb).** The window test formed on the counts with this word added and
  registered, the same decisions in the same cycles: logic bench (`taskset -c 5,6 signoff sim signoff/ilinkctlerx.toml
  logic --out <run folder>` at 9eddbeb) identical to the run at 0567099's; old and new side by side in Icarus on
  300,000 and 200,000 random cycles, no output differing. Flow bench at 9eddbeb: the registered test itself the
  worst path (-0.253 ns after hold and legalisation against -0.072): withdrawn (e5d8c43). Analysis:
  docs/notes/failures-logic.md, under this title.
- **After (e5d8c43, the tree of 91d392f: the port budgets and the second setup pass, rtl/ of 54a147c).** Run:
  `taskset -c 5,6 signoff sim signoff/ilinkctlerx.toml flow --out <run folder>`, 2 threads: 0 violations, setup
  slow -0.075 ns, hold slow +0.285, setup fast +1.255, hold fast +0.086; 9,065 cells, 144,980 um2; 33.6 min
  wall, 59.7 CPU min (flow stages). Worst paths at the slow corner: q[3] to u_ws.v_tap[2] (-0.075 ns, 14 cells,
  two delay gates of q's real hold repair, 1.41 ns), u_seq.sc_rel[0] to u_seq.best_thr[4] (-0.068 ns, 11
  cells), u_lms.a_tap[0] to u_lms.tap[1] (-0.011 ns); the register port +0.002 ns; the e_pos test's paths no
  longer among them. Max RC (the check above): -0.149 ns. Not met.
- **Open.** q's hold padding (q changes 0.15 ns after the ckw port's edge, the registers see the clock about
  1 ns later, and the unregistered word feeds rx_wordstat's counts, so the hold repair's delay gates sit on
  paths of 14 cells); the CTLE score's compare into best_thr; the setup repair's chained buffers on
  u_lms.tap. Next: q registered before rx_wordstat counts it (a word later for every loop: the training
  moves, the model bench at four corners must show it), or the e_pos and score tests formed side by side
  as above; the max-RC figure, if the row is to be timed there, is 0.07 ns further off.

## The sign-off run's cost at 0cb8f09: shorter, not cheaper
- Seen: the clean-clone `.ci/run` at 0cb8f09 (`/usr/bin/time -v` around it): 108.1 minutes, 756.6 CPU minutes, exit
  0, every row met but the pending flow_setup_slow; at 0567099 137.7 minutes and 692 CPU minutes.
- Cause: the wall shorter by the flow on 4 threads started beside the lanes; the CPU higher by the load of 20 to 26
  for 80 minutes (16 slots on 8 cores), each bench's CPU growing with it.
- Not fixed: the 60 minutes, the 180 CPU minutes; fewer slots not tried in a whole run.
- Analysis: docs/notes/failures-cost.md, under this title.

## The lane's step: breakpoints at the clock edges and an 8 ps limit (attempt, withdrawn)
- Idea: an isolated pulse source whose corners fall at the clock crossings (breakpoints restart the step small) so
  that the rest of each UI runs at 8 ps.
- Runs (tree of c8ea402, ctle1 extracted, one core each): copies of the tt fixed-code deck to 16 ns: 8 ps with the
  corners 32 % less CPU than 3 ps, through. The whole tt lane on the logic's codes in development mode at 8 ps:
  segment 0 stopped at 18.862 ns (the NaN), the rest stopped by hand: no lane figure (attempt, withdrawn).
- Cause: a breakpoint shortens only the first step after it. Fix: none; the lane keeps 3 ps (5 ps at ss_hot).
- Analysis: docs/notes/failures-lane.md, under this title.

## ctle1's layout: the tail's collector bar fed through 4 Via1 cuts, over the kit's current per cut
- Seen (layout/ctle1.py read against the SG13G2 Process Specification Rev. 1.2, section 2.15 "Maximum Current
  Densities", 105 C: Via1 0.4 mA a cut): the pair's emitter strap reached the tail's collector bar through 4 Via1
  cuts, 0.65 mA a cut; no deck checks current density.
- Cause: the PCell's 0.44 um bar (one row of cuts) under a 2.5 um strap; the header had not read the table.
- Fix: the bar 0.47 um higher, 2 rows of 7 cuts (0.19 mA a cut); the header tables every DC path (highest use 87 %).
  `signoff run -j 2 signoff/ctle1.toml` on top of 6c7d169: SIGNOFF PASS; the Via1 fault patch made again by git diff.
- Analysis: docs/notes/failures-blocks.md, under this title.

## ctle2's input wire: modelled nowhere once ctle1 was drawn
- Seen (a reading of blocks/ctle1.sp, blocks/ctle2.sp and ctle1's extraction): when ctle1 was drawn, its
  schematic's 10 fF a leg of output wire (to ctle2) left with its other estimates, and its extracted netlist
  holds only its own wiring to its edge (3.0 fF a leg): the parent's wire from ctle1 to ctle2 was in no
  netlist.
- Fix: ctle2 carries the estimate at its inputs (cw_inp, cw_inn, 10 fF a leg), said in its header.
  `signoff sim signoff/ilinkctlerx.toml ctle frontend --corner tt` (ctle1 extracted, on top of 4192b19):
  boost 1.105 to 18.709 dB over the codes (1.12 to 18.73 dB at 0cb8f09), return loss -13.58 dB (the same).

## ctle1's layout: the code and bias ports did not reach the block's edge
- Seen (a reading of layout/ctle1.py): rs0..rs2 and cs0..cs2 were labelled on their switches' gate bars (Metal1,
  on the axis, inside the arrays) and vb on the Metal3 line between the tails' bases, so the parent could not
  reach them without drawing into the block.
- Fix: the codes to the bottom edge (rs on Metal3 at x = -3 to -5 um; cs on Metal4 at x = +-3 to +-5 um, both sides
  of the axis), vb on its Metal3 out to the left edge. A first route of cs on one side crossed rs0's Metal1 to the
  en bus alone: en 18.18 fF against ep 17.99 fF; a route upward met the switch-side stacks of the rows above
  (LVS: cs0 shorted to ca/cc). Mirrored, ep / en are 18.33 / 18.19 fF (17.94 / 17.85 before the ports; 17.67 /
  17.57 at 0cb8f09), scripts/ctle1_caps.py on `signoff run -j 2 signoff/ctle1.toml` (SIGNOFF PASS: drc, lvs,
  pex, return_loss at four corners, the Via1 fault caught), on top of 8a6fe2c.

## ctle1's layout: the HBTs' own substrate rings left uncontacted
- Seen (a reading of the drawing): each npn13G2 PCell draws its substrate terminal as a p+ Activ ring in pSD,
  0.5 um wide, and the layout left all four rings without a contact; the block's substrate was tied by 17
  single ptap1 cells only, with the pads and the logic to come beside it.
- Fix: each ring contacted along its outer side (contacts every 0.36 um under Metal1; the pair's ring in two
  pieces round its base bar) and joined to the ties beside the pair and the tail (66 contacts in all).
  `signoff run -j 2 signoff/ctle1.toml` on the changed tree (on top of 2062346): SIGNOFF PASS (drc, lvs, pex,
  return_loss at four corners, the Via1 fault caught); ep / en 18.34 / 18.20 fF of wiring. Not added: a
  separate guard ring round the whole block (its area and the block's edge ports would need a new floor plan).
## Offset bench: the loop's stops (where a resume's CPU goes), the trims side by side, the resettling pass's step
- Asked: the offset row (30 tt samples, seven ngspice runs a sample) in at most 60 CPU s a sample, 30 of 30 with a
  value, each sample's figures unchanged; any large real cut.
- **Where a resume goes.** ngspice-45 re-evaluates every `temper` expression at each job start, a resume included,
  which runs CKTtemp on the whole circuit (the kit's HBT models carry one in tf). Measured (`rusage all` in a scratch
  copy of benches/offset.sp on tt sample 1's loop part 1, a `signoff sim ... --samples 2` run at c8ea402, core 4):
  about 0.8 s a resume, some 25 % of a sample (diagnosed with a scratch copy of the kit, tf at its 27 C value).
  Analysis: docs/notes/failures-offset.md, under this title.
- **Change (fa51018, a4fa937, benches/offset.sp).** Fewer stops (a stop changing no code merged into the next), part
  3's even and error trims side by side as rx_offset_loop runs them; 09cc5da: the resettling pass at the loop's 300
  ps limit (sample 17's pass 5 12.3 CPU s against 22.7, the same figures). Analysis: docs/notes/failures-offset.md,
  under this title.
- **Figures** (benches/offset.sh by hand on that run's header with seeds 1, 2, 7, 14, 17 and its netlist,
  fa51018's offset.sp against c8ea402's (a4fa937's on sample 1: the same output), cores 4 and 5; schematic but
  ctle1 extracted): every printed
  pretrim and trimmed figure, every gain, code, loop_status and offset_retries the same to the last digit
  printed in all five samples (trimmed_mv 1.19865, 2.1912, 2.72569, 2.7057, 4.30951 mV; 0.000 mV change);
  only the loop's own counts moved: loop_steps of part 1 5 fewer, part 3's simulated windows 11 -> 7, 12 -> 8,
  14 -> 9, 10 -> 5, 13 -> 8, the loops' least margins by 0.3 to 6 uV at the pads (tt sample 1's loop B
  0.0811968 -> 0.0809186 mV: the stops' time points).
- **Tried and withdrawn (9199ade, reverted in f03a33f): the settling passes at 200 ps.** Their 20 ns are bound by
  the 100 ps limit (220 time points); at 200 ps tt sample 1's settle0 took 132 time points and 643 iterations
  against 789 (7.2 against 9.6 s), samples 1 and 7 gave the same codes and DC figures within 1.1 uV (sample 7's
  trimmed error 2.72569 -> 2.72464 mV), samples 3 and 20 settled at both levels. In the 30-sample run, sample
  2's settle1 lost its time step at 8.9 ns ("trouble with xdfe.xlvl.xqref", the level DAC's reference HBT, as
  sample 3 once did at 100 ps) and its rerun at 20 ps cost 61 s, more than the change saves in some ten samples:
  the settling passes stay at 100 ps.
- **Result, 30 samples** (`taskset -c 4,5 signoff sim signoff/ilinkctlerx.toml offset --corner tt --samples 30 -j 2
  --out <run folder>` at f03a33f, ctle1 extracted, load about 10; 35.4 min of wall): 30 of 30 with a value,
  offset_trimmed 1.0636 to 4.30951 mV (sample 17), offset_pretrim 26.495 to 161 mV, every figure of the datasheet's
  offset table (the run at 0cb8f09) the same; retries in samples 7, 14, 17; cpu_s 116 to 182 a sample (mean 139).
  Analysis: docs/notes/failures-offset.md, under this title.
- **CPU before and after, side by side** (benches/offset.sh by hand at c8ea402 on core 4 and at f03a33f on core 5,
  at the same time, the same header and netlist; user s of the whole bench, wall s): tt sample 1 147 against 134
  (wall 149 against 139, -9 %), sample 2 158 against 144 (fa51018, -9 %), sample 17 (its retry) 194 against 167
  (wall 201 against 171, -14 %); every printed figure the same.
- Open: 60 CPU s a sample is far off. What remains a sample (tt sample 1, loaded): seven parses (some 23 s), the
  settling transients (some 19 s), the DC operating points from full node sets (some 26 s), about 29 resumes
  (some 23 s of temper re-evaluation) and the loop's transient work (some 30 s). Not tried: the loop's counters
  inside one transient (no resume: the logic as a co-simulated model driving the code pins), both settling
  levels in one run (one parse less, about 3 s), a second trimmed slot started from the first slot's points.
## The characterisation's CPU: attempt 2 (what each deck simulates that no figure uses; the failed start's cost)
- Aim: benches/charac.py at most 3 CPU minutes a corner, one start a deck. Baselines at c8ea402 (ctle1 extracted,
  cores 2 and 3): tt `env SIGNOFF_HEADER=... SIGNOFF_NETLIST=... SIGNOFF_CORNER=tt ... CHARAC_JOBS=2 taskset -c 2,3
  .venv/bin/python benches/charac.py --dev-dir RUNFOLDER` 573 CPU s; ss_hot `taskset -c 2,3 signoff sim -j 2
  signoff/ilinkctlerx.toml model --corner ss_hot --out RUNFOLDER` charac_cpu_s 1410.
- Taken: b388caf (the nodeset deck stopped at Newton's NaN, whose 101 iterations cost 1.3 s each: 7.9 to 12.8 CPU s
  against 36 to 98), d41c167, 8a2a40f, 4237033 (decks shortened where no figure reads). Tried and withdrawn:
  noopiter on the .ic start, slicer decks clocked earlier (79c1f45: figures moved 1.2 %), the ac deck from a nodeset.
- At fa528bb side by side: tt 638 against 655 CPU s, ss_hot 1457 against 1410, the files the same but the pulse
  lists' last digit. Not met (attempt 2): 3 CPU minutes, one start a deck, a large cut. Analysis: under this title
  in docs/notes/failures-characterisation.md.

## flow_setup_slow: q registered at the port, the CTLE score judged a cycle later, the e_pos test registered
- **Before** (e5d8c43, the routed run in "flow_setup_slow: the port budgets ..." above): setup slow -0.075 ns,
  the worst q[3] to u_ws.v_tap[2] (two delay gates of q's hold repair ahead of rx_wordstat's count tree),
  u_seq.sc_rel[0] to u_seq.best_thr[4] (-0.068, the CTLE score's compare), u_lms.a_tap[0] to u_lms.tap[1] (-0.011).
- **Attempt 1 (c4e4286).** q and e registered in rx_digital and rx_wordstat counting the registers (the counts a
  word later), the CTLE candidate judged in a cycle of its own, the settling words one longer. Logic bench (`taskset
  -c 6,7 signoff sim signoff/ilinkctlerx.toml logic --out <run folder>`): 201 checks, 0 failures. Flow (`taskset -c
  6,7 signoff sim signoff/ilinkctlerx.toml flow --out <run folder>`): after the tree -0.163 ns, the worst the e_pos
  window's test; q's and the score's paths no longer among them. Stopped in global routing. Analysis:
  docs/notes/failures-logic.md, under this title.
- **Attempt 2 (cef8279): the e_pos test registered.** e_okc registered every word and read in the word after
  the window's last (the counts stand still from the last word on, so the registered test is the whole
  window's; one word more a window; three windows still fit the time-out: 38 + 33 + 33 words against 128).
  Logic bench: 201 checks, 0 failures. The flow run was stopped in placement for attempt 3 (no figure).
- **Attempt 3 (69c00bd): d_os from its own tree**, the even or odd bits picked by os_odd (a register) before
  the count instead of a mux behind the shared trees; the same counts (logic bench output identical to
  attempt 2's, every case's train_us). After the tree -0.130 ns: u_regs.reg_rdata[2] (-0.13, through 8
  sg13g2_buf_1 of the setup repair's rebuffering in series), u_off.u_os.d_acc[6] (-0.12, 9 of them in series),
  u_lms.lvl_rc[1] (-0.11, 13 cells, no repair cell: a_lvl through the add and the threshold compares to the
  decision's 17 loads), u_lms.lvl[*] and a_lvl (-0.08 to -0.02), u_ws.d_os[3] (-0.01). Routed: run 5 below.
- **Attempt 4 (320ab75, reverted in 0b37c01): the level's compares as signs.** Registers of a_lvl less and
  plus each threshold kept beside a_lvl, so that each compare is one add's sign. The same decisions (logic
  bench identical; a random bench of the old and new rx_sslms side by side in Icarus, 400,000 cycles with
  83,350 level steps, no output differing). After the tree -0.341 ns: u_ws.v_lvl[1] now drives six adders
  (fanout 8), and v_lvl to u_lms.lvl[1] took 13 cells and 3.2 ns. Withdrawn.
- **Run 5 (0b37c01, rtl/*.sv of 69c00bd), routed.** `taskset -c 6,7 signoff sim signoff/ilinkctlerx.toml flow
  --out <run folder>` (2 threads; the model bench beside it on the same two cores): 0 violations, setup slow
  -0.146 ns, hold slow +0.297, setup fast +1.202, hold fast +0.092; 9,074 cells, 145,090 um2; 1,529 s wall,
  39.2 CPU min. q's paths now end in q_r (q_r[16] to u_ws.d_os[3] +0.051 ns), the score's judging and the
  e_pos test are met (+0.114, +0.138). The worst: reg_addr[2] to u_regs.reg_rdata[5] (-0.146, 9 cells), the
  os accumulator u_off.u_os.d_acc[2] to d_acc[6] (-0.131, 18 cells, 9 sg13g2_buf_1 of the setup repair's
  rebuffering in series), u_ws.v_lvl[1] to u_lms.lvl[5] (-0.113), u_lms.a_lvl[1] to u_lms.lvl_rc[1] (-0.095).
  Worse than e5d8c43's -0.075: not met, not for merging as a fix of the row.
- **Model bench at tt** (`taskset -c 6,7 signoff sim signoff/ilinkctlerx.toml model --corner tt --out <run
  folder>`, the working tree's rtl/*.sv those of 69c00bd when it built): training done, train_us 6.634 (main
  6.342); codes c1rs 0, c1cs 7, c2rs 0, c2cs 7, os 63, tap 37, trime 31, trimo 31, trimx 32, lvl 56 (main: the
  same but tap 33, lvl 57); margin_1e12 0.4922 UI (the same figure as main's README). The tap four codes
  higher: its sign-sign loop now a word longer (coarse threshold 2 with votes up to 4 a word); not looked
  into further.
- **Model bench at ss_hot** (`taskset -c 6,7 signoff sim signoff/ilinkctlerx.toml model --corner ss_hot --out
  <run folder>`, rtl/*.sv of 69c00bd): training done, train_us 6.656; codes c1rs 0, c1cs 7, c2rs 0, c2cs 7, os 63,
  tap 18, trime 32, trimo 31, trimx 32, lvl 51; margin_1e12 0.5391 UI. Against the datasheet's ss_hot column
  (the clean-clone run at 0567099, another tree's characterisation, not a same-tree run of main): train_us
  6.394, os 62, tap 18, trime 33, trimo 34, trimx 34, lvl 51, margin 0.531. ss_cold and ff_cold not run.
- **Open.** The register port's read path (reg_addr, 1.0 ns behind the mean arrival, into u_regs.reg_rdata),
  the os accumulator's path where the repair's rebuffering chains buf_1 (a placement of the offset loop's
  accumulator far from its consumers), and rx_sslms's level decision (the add and threshold compares, then
  17 loads). Next: the level's decision with its loads split (one copy of the compare for the code, one for
  the counts and accumulator) rather than more adders on v_lvl (attempt 4); the rebuffering chains as a
  flow matter (the first pass's buffering move, failures above).
- **Not merged.** The commits of these attempts are in the history (merged into main with their tree left out,
  5e16609); main's rtl/ and flow/ stay as they were, with e5d8c43's figure: setup slow -0.075 ns, pending.

## The rows that moved in the run at 432aaac (ctle2's input wire, ctle1's edge ports, rings and via landing)
- Seen: the clean-clone `.ci/run` at 432aaac (8 cores, 16 slots; ctle1 extracted) against the one at 0cb8f09: every
  row met, but the training chose other codes at three corners (ss_hot CTLE 2/7, 2/7 and tap 0; ss_cold stage 2 1/7,
  tap 6; ff_cold tap 55, lvl 63); with them training_time at ff_cold 8.25 us (7.61), margin_1e12 0.375 UI (0.477).
- Cause (read from the changes, not isolated by a run of each): the chain changed (ctle2's 10 fF input wire,
  ctle1's 0.7 fF more at its emitters); the characterisation's own changes gave the same file at tt and ss_hot.
- Fix: none needed for the rows; the level DAC at its top code at ff_cold is in the README's open items.
- Analysis (every row's figure against 0cb8f09's): docs/notes/failures-lane.md, under this title.

## The block benches at four corners: the trim DAC's bench finds no operating point at ss_hot
- Seen: `make blocks J=8` (the 17 benches that print a supply current, four corners) at ce4f521, this machine alone,
  29 minutes: every bench ran but blk_trim_dac at ss_hot, whose first DC sweep found no operating point (every
  fallback failed, "trouble with xbias.xq1"): signoff sim exited 1.
- Effect: scripts/budget.py refuses a corner with a missing figure, so the datasheet's budget holds tt, ss_cold and
  ff_cold (`make datasheet BUDGET=1 BUDGET_CORNERS=tt,ss_cold,ff_cold`): the blocks within 1.0 % of the lane's vcc.
- Not fixed: the bench's start at ss_hot (a .nodeset from a settling transient, not tried).
- Analysis: docs/notes/failures-cost.md, under this title.

## The characterisation's clock-to-q: 0 ps for a decision that never crossed (a stand-in in the tau fit)
- Seen: ss_hot's parameter file of the clean-clone run at 432aaac gives slicer_tau_s 12.09 ps; its own note lists
  the first decision's clock-to-q as 0.0 ps (q already on the right side at the edge) and the 1 mV amplitude failed,
  so the fit's three smallest passing amplitudes took that 0 ps in.
- Cause: py/ilink/charac.py returned ckq = 0.0 when q never crossed, a stand-in for a figure not measured.
- Fix: such a decision is untimed (None); refused at the sensitivity's amplitude, left out of the slope's fit
  (605bcc7, with tests). `signoff sim signoff/ilinkctlerx.toml model --corner ss_hot` at 605bcc7: slicer_tau_s
  4.59 ps; every other figure of that bench as in the run at 432aaac (training 7.123 us, margin 0.6016 UI, codes).
- Effect: the lane's step rule (tau / 2 within 3 to 5 ps) now gives 3 ps at ss_hot too; its 5 ps had been chosen
  on "six times slower" regeneration, which came from the 0 ps row.

## The lane's clock path and step at corners outside the four: the characterisation stops at tt_hot and ff_hot
- Tried: benches/charac.py's slicer decks at tt_hot (tt, 2.5 V, 125 C) and ff_hot (ff, 2.625 V, 125 C), two corners
  of the specification's range that no configuration names, in a scratch configuration at 0983268 (core 7).
- Seen: tt_hot's slicer_sens ran (tau 5.48 ps) but slicer_loop_settle's time step collapsed twice at 2.93 ns
  ("trouble with xlx.xqf_n"); at ff_hot slicer_sens_settle collapsed at 2.07 ns on the same device.
- Cause: not looked into (ss_hot, also at 125 C, runs). Not fixed: the model bench, and with it the lane, stops at
  those two corners before its step rule is used; the clock-path deck ran there (11.32 and 9.64 ps).

## Logic bench: the CTLE search's replay counted an override's word as a candidate
- Seen: the bench's first replay of the CTLE search (tb/rx_logic.cpp, every case) failed in the three cases that
  override the CTLE codes, on an uncommitted tree on top of 776a86c (case runner only, tt parameter set).
- Cause: the one word of CTLE phase under the override was recorded as a candidate of the search.
- Fix: no candidate is recorded while the override is set (c7fb480); the bench then gave 0 failed of 310 checks.

## DFE tap range: the held slicer's output dip, series resistors in the master's clock bases (attempt, withdrawn)
- Tried: 300 ohm and 1 kohm in series with the master's hold and dump clock bases, in a scratch copy of the slicer,
  on the dfe parent's loop bench at tt, tap code 63 (an uncommitted tree on top of 776a86c, schematic).
- Seen: the held slicer's output dip grew from 54 to 80 / 121 mV and the summers' ripple from 5 to 12 / 25 mV.
- Cause: the slave opens onto a master that is still tracking. Withdrawn: the dip is measured by the loop bench
  (benches/dfe_loop.sp: 49 to 70 mV peak to peak, its effect on the sampled summer 2.2 to 8.1 mV) and not reduced.

## DFE tap range: the loop bench's first drafts on the dfe parent
- Seen (runs l1 to l3 at tt, an uncommitted tree on top of 776a86c): stepping the tap code within one transient
  failed, the tap DAC's filter settling large steps over about 2 ns; a sharp ISI step half-way between instants,
  with a 0.5 ns servo, locked the slicers into error propagation.
- Fix: one transient a code from power-up; a 50 ps servo, the ISI step 30 ps after the previous instant and the
  bits 1 1 1 0 0 1 0 0 (benches/dfe_loop.sp at 97a4af0).

## DFE loop bench: the bias start and the time step at -40 C
- Seen: `.ic` on the reference node with a supply step at t = 0 collapsed the time step in xbias.xq1; at ss_cold and
  ff_cold (runs l4 to l9, uncommitted trees on top of 776a86c) the step collapsed on the calibration copies' tap_dac
  diode xqr after "temperature limiting function received NaN": Gear at 4 ps (reltol 1e-3, 5e-4), trap, KLU,
  gmin 1e-10, rshunt 1e9, a second servo copy and reordered copies all failed.
- Fix: the bench's reference source adds up to 0.9 mA below 1.6 V in the first 3 ns only; Gear at a 2 ps step ran
  clean at the four corners (97a4af0).

## DFE tap range: K = 7 on the tap DAC's old reference, under 150 mV at ss_hot
- Seen: h1 at code 63 of 148.5 mV at ss_hot in the tap DAC's block bench and 137 to 140 mV on the parent; the spread
  148 to 210 mV over the corners used up the summer's Vbc room at ff_cold (uncommitted tree on top of 776a86c).
- Cause: the reference (vcc - Vgs) / rref followed vcc and the MOS corner.
- Fix: the reference from vb through an npn13G2 and an hv PMOS mirror: h1 a ratio of rppd resistors, 156 to 176 mV
  on the parent (`signoff sim signoff/ilinkctlerx.toml dfe_loop --corner tt,ss_hot,ss_cold,ff_cold` at 29cdda7).

## dfe_sum: the shifter at k = 0.55 and the follower tails' 270 ohm at ss_cold
- Seen: the loop bench at four corners on 97a4af0: at ss_cold the tap pair's off device reached 1.408 V of Vce and
  the follower tail's internal Vbc 0.330 V; in the block bench at RE 340 ohm (rer 1.76 kohm) the main pair's Vbc
  was 0.305 V at ss_cold.
- Fix: k = 0.5 (rd = ru = 1.2 kohm), rcs 230 ohm, RE 350 ohm with rer 1.80 kohm (29cdda7): Vce at most 1.352 V,
  internal Vbc at most 0.291 V in the loop bench, 0.296 V in the block bench, at four corners.

## Characterisation at ss_hot: the level code 56's threshold beyond the summer's swing
- Seen: `signoff sim signoff/ilinkctlerx.toml model --corner ss_hot` on 29cdda7 failed: "static: lvl code 56: zero
  crossing": with the summer's gain 2 dB lower, no pad level crossed that threshold.
- Fix: the static deck's level codes 12, 32, 52 (51c5b7f); the model bench then met its rows at four corners.

## Offset: one sample beyond the os DAC's range after the summer's gain fell
- Seen: the clean-clone `.ci/run` at 13f942a (tt, 30 mismatch samples, schematic with ctle1 extracted): 29 samples
  trimmed to 1.84 to 5.11 mV, sample 11 to 348.5 mV: its even path 172.0 mV off at the pads (error slicer -168.5,
  odd -61.9 mV), the loop's even os phase railed at the top, flipped its direction as the logic does after a first
  rail, and railed at code 0 (loop_status 1).
- Cause: the os DAC's range (about +-168 mV at the pads at tt, os_dac's header) was sized for the mean of the two
  paths, but the loop's even phase targets the even path alone; the summer's gain, 2 dB lower since 29cdda7, refers
  the slicers' offsets 25 % larger to the os node. In the run at 432aaac the worst pretrim was 161.0 mV.
- Fix (attempt 1, 2d4a67c): the os DAC's range 1.28 times (iu 4.0 uA, about +-215 mV at the pads at tt), sized
  for the even path's whole offset. `signoff sim signoff/ilinkctlerx.toml offset --samples 30 -j 7` at cb0fdf8: 30
  of 30 within 1.44 to 5.74 mV (sample 11 among them); `signoff sim benches/blocks.toml blk_os_dac --corner
  tt,ss_hot,ss_cold,ff_cold` there: Vce at most 1.18 V, Vbc at most -0.17 V, DNL at most 0.35 LSB.

## The clean-clone run at 13f942a: offset_trimmed and the bench-time table
- Seen: `.ci/run` on a clean clone at 13f942a (8 cores, CI=true, empty HOME; 57.1 minutes, 24,728 CPU s) ended
  non-zero: ilinkctlerx SIGNOFF FAIL, 29 of 31 spec items met, offset_trimmed missed (sample 11, the entry "Offset:
  one sample beyond the os DAC's range") beside the pending flow_setup_slow; the three faults caught; and
  scripts/bench_times.py refused the new DFE loop deck's log ("tck printed twice").
- Cause of the second: the deck's measurements in its control loop print their names once an iteration, and the
  table read every `name = value` of a log.
- Fix: the os DAC's range (2d4a67c); bench_times reads the bench's own cpu_s line alone, with a test (0ff9243).

## Error slicer agreement at ss_hot: 19 clear decisions a segment
- Seen: the clean-clone `.ci/run` at 9b48150: the lane at ss_hot printed no e_agree_pct ("at most 19 error
  decisions lie more than 20 mV from the threshold in the window; 20 are needed"), so error_slicer_agreement had no
  figure there; tt 95.5 %, ss_cold 95.7 %, ff_cold 100.0 % (43 to 65 clear decisions).
- Cause: the count had little room already (20 and 21 a segment in the run at 432aaac); with the os DAC's wider
  range (2d4a67c) ss_hot trained another level code (45) and fewer decisions lie clear of the threshold.
- Not fixed: pending; next, longer segments at ss_hot or the window judged over both segments together.

## Offset bench: never run at the slow corners (the typical supplies at every corner, DC points that fail there)
- Seen: with the lock's offset rows at tt, ss_hot and ss_cold, `signoff sim signoff/ilinkctlerx.toml offset --corner
  ss_hot` and `--corner ss_cold` (30 samples each, f6d5940, schematic, ctle1 extracted): no sample gave a figure
  (ss_cold: "singular matrix" in DC points that then converged, 4 of 10 "gmin stepping failed"; ss_hot: every DC
  point by gmin stepping, minutes each). The deck's own `.param vdd=2.5` and `vddl=1.2` followed signoff's header
  (ngspice keeps the last) and its ramps and code pins were typed as 2.5 V and 1.2 V: every corner ran at tt's.
- Cause: the bench, not the circuit: typed supplies, and DC points by Newton from a 20 ns settle's node set.
- Fix (18c5aef, 7703b32, and the code pins ramped after it): supplies from the header; each threshold read by a
  servo on the pads on one transient from power-up a run (three runs a sample, no restart from a written state).
  Against DC at tt sample 1: 49.92 / -31.43 mV against 49.70 / -31.59 mV. The analysis: docs/notes/failures-offset.md.

## Offset calibration at the slow corners: the error slicer's trim rails (the lock's rows at ss_hot and ss_cold)
- Seen: the clean-clone `.ci/run` at 4ed183b (30 samples a corner, schematic, ctle1 extracted, CTLE 36/36): ss_hot 4
  of 30 railed (the error trim in samples 1, 2 and 16: 39.59, 28.21, 2.21 mV; the os both ways in 11: 428.40 mV), the
  rest 1.23 to 5.52 mV; ss_cold 1 of 30 (sample 2, the error trim at 0: 1.76 mV), the rest 1.14 to 4.24 mV; tt 30 of
  30 at 1.39 to 5.51 mV. Pretrim 31.8 to 219.0 mV (ss_hot), 20.7 to 160.9 (ss_cold), 19.0 to 149.5 (tt). The offset
  bench's own runs at 7703b32 gave the same railed samples (sample 11 without a figure: the next note).
- Cause (the bench's gains, 6 samples at 18c5aef): pads to the preamplifier's outputs 0.17 to 0.18 at ss_hot against
  0.24 to 0.26 at tt and ss_cold, and the masters' tracking gain 0.39 against 0.50 and 0.65: the slicers' own offsets
  reach the pads 1.4 times larger there, beyond the error trim's +-101 mV. docs/notes/failures-offset.md.
- Mend: attempt 1 withdrawn (it broke the DFE loop), attempt 2 (7-bit trims), the next two notes.

## Offset bench: lvl_dac's reference HBT loses the time step as the bias starts
- Seen: at 7703b32, 42 of the 270 runs (30 samples at tt, ss_hot, ss_cold) took a second try, 4 samples failed both
  tries (ss_hot 11, ss_cold 18, 28, 30): lvl_dac's reference HBT lost the time step, all but two at 8.9 to 10.6
  ns as vb came up ("The temperature limiting function received NaN"); at 300 and 100 ps steps, KLU and sparse.
- Cause: numerical (its external nodes unremarkable there, ss_cold sample 28); which sample fails moves with any
  change to the start. The code pins at vddl from t = 0 (not ramped with vddl, as the earlier settling pass had them).
- Fix: the code pins ramped with vddl, the step under 50 ps over the first 20 ns (a pulse's edges; 10 ps on the
  second try), and a third try (trapezoidal integration). Withdrawn: gmin 1e-10 (sample 18 failed both tries), the
  supplies over 5 ns (sample 28 failed both). Run (2314e42, by hand on that run's netlists): the 8 samples that had
  failed or been checked gave figures (ss_cold 18, 28, 30: 1.14, 2.71, 3.09 mV; ss_hot 11: its os railed both
  ways, 428.4 mV, once the servo reads to +-0.55 V); docs/notes/failures-offset.md.

## The clean-clone run at 4ed183b: the offset rows at three corners
- Seen: the clean-clone `.ci/run` at 4ed183b (8 cores, CI=true, empty HOME) took 89.3 minutes and 657 CPU minutes
  (56.4 and 403 at 9b48150), exit 0, SIGNOFF OPEN. The offset bench: 90 samples (30 at each of tt, ss_hot, ss_cold,
  the lock's corners now), 21,225 CPU s, 236 a sample on average; 36 samples gave a run a second try (19 at ss_hot),
  which costs about three times a first; the model, logic and flow benches, whose rows come after, started only 50 to
  69 minutes into the run.
- Cause: three corners of samples where there was one, and the bench's start (the note "lvl_dac's reference HBT loses
  the time step as the bias starts"): most second tries come from a first try's collapse in the first 20 ns.
- Not mended: the first try at the second try's start (10 ps steps over the first 20 ns) would cost some 25 s a run
  against the three-fold second try; not tried. Within CI's 120 minutes and the project's 90, barely.

## Offset calibration at the slow corners: attempt 1, the master's input pair as four devices a side (withdrawn)
- Seen first (`scripts/offset_by_block.py` with the slicer's devices by name, ss_hot samples 1, 2, 16, 19 at 023bd89):
  the master's undegenerated input pair (one draw of the kit's 10 % area mismatch a device) is the largest part of
  each slicer's own offset, 20 to 58 mV at the pads; the error slicer's 0.66 um preamplifier loads add up to 74 mV.
- Tried (uncommitted tree on top of 023bd89): that pair as four Nx=1 devices a side in every slicer, the error
  slicer's loads 8 um wide, os_dac at 640 uA. `signoff sim signoff/ilinkctlerx.toml offset --corner ss_hot --samples
  30`: 30 of 30 calibrated, 1.40 to 5.56 mV (schematic). But `signoff sim ... dfe_loop --corner ss_hot`: tap code 63
  -301.4 mV, 8 wrong decisions (1.67 mV, 0 wrong before): 12 fF more on each data slicer's preamplifier output.
- Withdrawn: the data slicers' nodes stay as they are; docs/notes/failures-offset.md.

## Offset calibration at the slow corners: attempt 2, 7-bit trims at the same step
- Change (e5fda5b): trim_dac 7 bits at the 6-bit step (180 uA data, 320 uA error: twice the range), the error
  slicer's preamplifier loads 8 um wide (epre_dummy's too), os_dac at 704 uA; rtl, model, AMI library and
  characterisation at 7-bit trim codes.
- Run (the tree of e5fda5b before its commit, the same circuit): `signoff sim signoff/ilinkctlerx.toml offset
  --corner ss_hot --samples 30 -j 5`: 30 of 30 calibrated, trimmed 0.89 to 3.21 mV, trim codes 34 to 96 and os 32
  to 96 of 0 to 127; what the error trim must take fell from 83.5 to 67.7 mV sigma (the wider loads); `signoff sim
  ... dfe_loop --corner ss_hot`: every row held (c63 1.64 mV). `... offset --corner ss_cold --samples 30 -j 4` at
  e5fda5b: 26 samples gave figures before the run was stopped (to free the cores for the clean-clone run), none
  railed, trimmed 0.63 to 2.92 mV.
- The clean-clone runs at 4ff0b3d and 85e20e2 (the same figures): every one of the 30 samples at each of tt, ss_hot
  and ss_cold calibrated, trimmed 0.37 to 3.42 mV (tt), 0.89 to 5.10 (ss_hot, sample 17), 0.30 to 3.08 (ss_cold),
  trim codes 32 to 97 of 0 to 127; offset_trimmed and offset_loop_railed met (read at CTLE 36/36: the README). The
  mend cost ami_agreement at ff_cold (the note "AMI agreement at ff_cold after the 7-bit trims") and 0.31 ns of the
  flow's setup slack (-0.3845 ns, the wider trim counters and register fields).

## Offset bench: the start's step
- Seen: 18 of 30 ss_hot samples (attempt 2), then 43 and 23 of 270 runs at 4ff0b3d and 85e20e2, gave a run a second
  try: lvl_dac's reference HBT met a NaN at 8.5 to 12 ns as vb came up, at steps of 100 to 150 ps there.
- Cause: numerical, with large steps through the bias's start. The bench's pulse meant to hold the step to 10 ps there
  had no width (pw 0) and set no breakpoint: it was never in effect.
- Fix: a pulse of 100 ps edges and tops from 5 to 13 ns (a breakpoint every 100 ps while vb comes up); second tries
  with the trapezoidal rule, third with the sparse solver. Result (the clean-clone runs at 0f9b196, 47b6646 and
  8954d7a): none of the 270 runs took a second try. The attempts in between: docs/notes/failures-offset.md.
## Characterisation: the static deck's start with the error slicer's 320 uA trim
- Seen (`signoff sim signoff/ilinkctlerx.toml model --corner tt`, the tree of e5fda5b): from the operating point the
  static deck's transient met the HBT model's NaN at lvl_dac's reference at 0.36 ns (run on by hand, its step
  collapsed there, also at a 10 ps limit, without the gmin, with maxord 2 and with the sparse solver), and the start
  with uic collapsed at 0.1 ps at ctle1's xq2.
- Fix (benches/charac.py, run_settled's trap_retry): that start once more with the trapezoidal rule (by hand: it
  ran through with no such message) before the start with uic; the parameter file's notes say which start ran. The
  model bench at tt then ran through (training 7.70 us, margin 0.523 UI).

## AMI agreement at ff_cold after the 7-bit trims: 21.88 %
- Seen: the clean-clone `.ci/run`s at 4ff0b3d and 85e20e2: ami_agreement 21.88 % at ff_cold (the AMI's odd eye 169.18
  mV against the lane's 138.82; 17.04 % at 9b48150), 9.39 to 11.80 % elsewhere; the trained tap 14 (12 before).
- Cause (the lane's files at ff_cold of the run at 85e20e2, read by hand against the AMI's samples): the lane's eye
  window opened at 13 ns, while the tap DAC's current was still rising from power-up (benches/blocks/tap_dac_start.sp:
  17 to 43 % short at 20 ns at code 14, 1.0 to 5.1 % at 30 ns); the worst instants of both eyes lay in its first
  2.5 ns, and ff_cold's trained tap is the largest of the four corners'. A bench's fault, not the circuit's.
- Fix (attempt 1): the window opens at 30 ns (T_OPEN), the segments lengthened to keep 33 ns of window; then one
  segment of 90 ns. Result: 6.56 to 8.90 % at 0f9b196 (two segments), 6.79 to 10.21 % at 47b6646 (one); met, out of
  pending. The development lane run at tap 12 and the analysis: docs/notes/failures-lane.md. Not modelled: the
  summer's output limit.
## The clean-clone run at 4ff0b3d: 110 minutes
- Seen: `.ci/run` at 4ff0b3d took about 110 minutes (its sign-off runs 6,509 s) and 743 CPU minutes, exit 2 (SIGNOFF FAIL:
  ami_agreement at ff_cold, above, and the error slicer agreement's pending row, which nothing failed under any more;
  17 tests failed on the AMI corner files, still 6-bit then). Not alone on the machine: for its first 40 minutes another
  offset run (4 ngspice) and a block bench (1) ran beside it, and the block benches on one core until 59 minutes in.
- Cause: CPU (743 minutes: at least 93 minutes on 8 cores however packed): the offset bench 24,130 CPU s (21,225 at
  4ed183b), a third of it second tries; the lane 11,643; the model benches (each corner's, the lane's and the fault's)
  slower with the 7-bit trims' characterisation (the 256-slot DAC deck, errthr's 128 trim codes at 40 ns).
- Fix so far: the offset bench's second try with the trapezoidal rule (above). Over the project's 90 minutes.

## The clean-clone run at 85e20e2: 98.7 minutes
- Seen: `.ci/run` at 85e20e2, alone on the 8 cores: 98.7 minutes, 726 CPU minutes, exit 0, SIGNOFF OPEN (ami_agreement
  and flow_setup_slow pending), 576 tests passed. Over the 90 minutes the project keeps to.
- Cause: CPU, as at 4ff0b3d (above): at least 91 minutes on 8 cores however packed. The offset bench 21,924 CPU s, the
  lane 12,853 (each corner's model step repeats the model bench's characterisation), the model benches 2,259 and the
  trim fault's four more.
- Not mended. Next: the offset bench's start (lvl_dac's reference HBT at the bias's start), the lane's second
  characterisation.

## The offset trims at the reset code, the slice at the trained code
- Seen: the sequencer trimmed only at the reset code 36/36, before the CTLE search, and ran at the code it chose with
  those trims; the offset bench read at 36/36 too. The slicers' thresholds at the pads move with the CTLE code: read
  at 36/36 with the trims of the trained code, up to 22.34 mV off (ss_cold sample 15, the run at 0f9b196).
- Cause: the switched CTLE stages' own offsets, and their DC gain scaling what lies behind them.
- Fix: rx_train_seq reruns the offset loop at the chosen codes before LMS (the logic case ctle_offset: 7.78 / 9.07 mV
  of residual without it, under 1.2 mV with it); the offset bench loops and reads at the trained code, from the
  corner's one model bench run (py/ilink/modelstep.py), and reads 36/36 too (offset_code_shift, reported).
- Result (the clean-clone runs at 0f9b196 and 47b6646, the same figures): offset_trimmed 0.64 to 2.28 mV (tt), 1.08
  to 3.79 (ss_hot), 0.19 to 2.33 (ss_cold), every sample calibrated; training_time 7.30 to 8.48 us.

## The block benches after the 7-bit trims and the 704 uA os DAC
- Seen (slicer, lvl_dac and ugbuf benches at d45b83a, four corners; their notes): ugbuf's input devices reach a Vbc
  of 0.428 V at ss_hot, 16 mV over the conventions' limit (the os DAC's 364 uA a side on its loads, 150 uA before);
  the error slicer's threshold with its level and 320 uA trim both at their ends reaches -0.40 / +0.39 V at ss_hot,
  beyond the summer's +-0.35 V, so the slicer bench's cases there never toggle; lvl_dac's bench finds no operating
  point at ss_hot after its threshold sweeps.
- Cause: the offset mend's larger os DAC and error trim ("Offset calibration at the slow corners: attempt 2").
- Not repaired (0 attempts): the README's "What is not done yet".

## The 1 dB linear range of the ctle and ugbuf benches
- Seen: `let inlin = rr > 0.891` in an ngspice control block is `let inlin = rr` with its output redirected to a file
  named 0.891: the printed linear_1db figures were not the 1 dB point (an empty file 0.891 in each run folder).
- Fix: `gt` (12e3580); the figures in the ctle2 and ugbuf notes from runs with it.

## The clean-clone run at 0f9b196: 103 minutes
- Seen: `.ci/run` at 0f9b196, alone on the 8 cores: 103.2 minutes, 770 CPU minutes, exit 2 (the pending row of
  ami_agreement, met then, had nothing failing under it; flow_setup_slow open), 598 tests passed.
- Cause: the lane's two segments of 64 ns, each paying the 30 ns start (16,073 CPU s at the four corners, 12,853 at
  85e20e2), and the flow and the DFE loop's four runs starting only with the last offset samples, 80 minutes in: the
  run then waited 15 minutes at a load of 4.
- Fix: the lane as one segment of 90 ns (544 to 576 bits compared), signoff's slots three a core with the offset
  samples at nice 5. Result (the clean-clone `.ci/run` at 47b6646): 94.7 minutes, 703 CPU minutes, exit 0; the lane
  12,250 CPU s; the flow and the DFE loop from 72 minutes in (80 before), ending the run at about 87 minutes before
  the faults. Still over the 90 minutes: they start only once every offset sample has had a slot. The same work
  again at 8954d7a: 80.5 minutes, 599 CPU minutes (every bench about 15 % less CPU than at 47b6646).

