# Design failures

Each failure met while designing, with its cause and its fix. Figures name the run that showed them.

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
  -40 -20 0 20 40` at commit dd0eb74: at -40 ps the trapezoidal run stopped at 10.18 ns on the os_dac's LSB
  sink (xdut.xosdac.xqn0, 1.5 uA) and its Gear retry at 15.07 ns on cml2cmos's 10 uA reference device in
  the deserialiser's clock converter (xdut.xdes.xcck.xqr); at -20 ps at 36.58 ns (os_dac) and 12.49 ns
  (cml2cmos) the same way. The -20 ps point run again with the os_dac's and the converter's nodes saved
  (a development copy of the lane script, not committed) stopped at the same 36.58 ns; there the os_dac's
  summing nodes sat at 0.18 / 0.20 V and xqn0's Vce was 6 mV: the sinks were saturated, because the
  cascodes' base vcas was at 0.86 V, not 1.75 V (next entry). The converter's reference (nr 0.76 V, er
  0.31 V, Vce 0.45 V) was in its normal state at that instant; its Gear-run stop was not read further.
  A clean-clone .ci/run at commit 5df1b72 (these DACs, phase 20 ps) met the same on the os_dac at ff_cold
  (segment 0, 35.4 ns); that run was stopped for the DAC fix before its retry ended. With the fix (commit
  4ec9777) ss_hot, ss_cold and ff_cold ran through without a retry.
- **The DACs' cascode base took 52 ns a time constant to come up.** os_dac, trim_dac and lvl_dac set vcas
  (0.70 vcc) by a 75 k / 175 k rhigh divider into 1 pF: 52.5 kohm x 1 pF. The block benches start from the
  DC operating point and never saw it; in the lane (55 ns from power-up) vcas was still at half its value,
  so the DACs' sinks were saturated for the whole run (at mid-scale codes their net current stays near
  zero, so the lane's figures moved little, but no DAC worked as drawn). Fix: a 7.5 k / 17.5 k rppd divider
  (100 uA, both rppd so the ratio tracks) into 0.25 pF: 1.3 ns; the DAC benches measure it from power-up
  (vcas_settle_ns 5.0 to 7.6 ns over the four corners, `signoff sim benches/blocks.toml blk_os_dac
  blk_trim_dac blk_lvl_dac --corner CORNER` at commit 5e9ae8e). Cost: 90 uA more from vcc a DAC, five DACs,
  1.1 mW.
- **The lane at tt stops in its second segment (fixed later: the two entries below).** `signoff sim signoff/ilinkctlerx.toml lane
  --corner tt` at commit 4ec9777 (DACs with the fast cascode base, phase 20 ps): segment 1's trapezoidal run
  stopped at 46.9 ns and its Gear retry at 15.4 ns, both with "timestep too small" on cml2cmos's reference
  npn13G2 in the deserialiser's clock converter (xdut.xdes.xcck.xqr); segment 0 ran through (0 errors in
  288 bits, eyes 108.4 / 101.1 mV and 0.779 / 0.778 UI, 14.34 pJ/bit, read from its waveforms by the lane's
  own analysis). The same configuration ran through at ss_hot, ss_cold and ff_cold in a clean-clone .ci/run
  (no retry). A development copy of the lane script (not committed) saved the converter's nodes in a Gear
  run of segment 0 to 17 ns, which stopped the same way at 13.3 ns. What it showed, read from that run:
  vb is at 0.09 V until 5 ns and reaches 1.0 V only at 11 ns (the bias block's start from a 100 uA
  reference); until the converter's reference current is up, its NMOS sinks carry almost nothing, so the
  level-shifted nodes lp / ln sit at the followers' emitters, 1.5 to 1.8 V, above vddl: the lv PMOS pair is
  off with 1.3 to 1.6 V across its gate and drain (beyond the 1.32 V the lv devices stand), and the CMOS clock
  ck1 stays at 0 until after 13 ns. The collapse of that run falls in this start-up; the one at 46.9 ns does
  not, and was not read further. A 0.5 pF capacitor from the reference's collector node to vddl (a trial in
  a development copy) did not remove the Gear run's stop (11.6 and 13.6 ns). Cause of the start-up state: a
  design flaw of cml2cmos (lp / ln have no path below vddl while its reference is off). Fix not made in this
  landing: a clamp or a start-up path that holds lp / ln under vddl from power-up, and a reference that does
  not put its npn13G2 at a forward-biased base-collector junction (Vbc 0.28 V at tt); the lane's rows at tt
  stay in signoff/pending.
- **cml2cmos: a reference at a forward-biased base-collector junction, lv gates above vddl at power-up.**
  The design review of the first lane found cml2cmos's npn13G2 reference with its base-collector junction
  forward-biased (Vbc up to 0.51 V at ss_cold) and, while that reference was still off after power-up, the
  level-shifted nodes lp/ln at 1.5 to 2.0 V on lv PMOS gates rated 1.32 V (previous entry). Cause: the sinks
  were biased through an npn13G2 on vb, which comes up 11 ns after the supplies, and lp/ln had no path to
  vss but those sinks. Fix (commit 8173322): the sinks are biased from vddl alone, an rppd resistor into an
  lv NMOS diode (no npn13G2 in the reference, no start-up circuit), and an rppd resistor from each of lp/ln
  to vss makes the level shift a divider that holds lp/ln at 0.6 of the emitters, at most 1.10 V, while the
  sinks are off. Shown by the block bench at the four corners with a third instance whose vddl comes up
  5 ns after vcc (`signoff sim benches/blocks.toml blk_cml2cmos --corner tt,ss_hot,ss_cold,ff_cold -j 4` at
  8173322): lp_off_max_v 0.96 to 1.10 V, 0 errors in 127 bits at each corner, the highest lv gate in
  operation 0.66 V (docs/notes/cml2cmos.md). Two first tries are in the block's notes (sinks at 3:1: duty
  45 %; an 8 um input pair: slower).
- **The tt lane still stopped at the same instants with the new cml2cmos: a NaN accepted at one time
  point.** The clean-clone .ci/run at commit a8c8ce1 (the new cml2cmos; steps up to 5 ps) ran ss_hot,
  ss_cold and ff_cold through (0 errors in 704, 640 and 704 bits), but tt's segment 1 stopped with
  "timestep too small" at 46.93 ns (trapezoidal) and at 15.43 ns (its Gear retry): the same instants as
  with the old cml2cmos, now named on the clock converter's emitter follower (xdut.xdes.xcck.xq2) instead of
  its old reference. Copies of that segment's deck, run to 16.5 ns with Gear's method (one change each, one
  core each, outside the repository): the same stop at 15.4325 ns with KLU, with pivrel = 1e-2 and with
  pivtol = 1e-11; with self-heating switched off on cml2cmos's followers (selft = 0) the same stop at the
  same instant, now named on the error latch's follower (xdut.xdes.xlx.xqf_n); with a step limit of 4 ps
  instead of 5 ps, and with cml2cmos's speed-up capacitors taken out, the run went past 16.5 ns. Each stop
  is preceded by ngspice's "The temperature limiting function received NaN" (not printed in the first
  0.3 ns of the same deck). The waveforms saved at the converter up to the stop show an ordinary clock edge
  (the follower on, Vbe 0.78 V, Vce 0.84 V). Reading: one time point of that step sequence is accepted with
  a NaN in the solution (a NaN passes the convergence test), after which every step fails; the device
  named is only the first VBIC thermal node to read it. The NaN's source was not found. Fix in the bench:
  a 4 ps step limit (finer than before) and KLU, which gave the same time points as the default solver and
  took a quarter less CPU to 15.43 ns (597 s against about 800 s); the retry after a collapse now also
  changes the step limit (3.5 ps) besides the method. Shown by `signoff sim signoff/ilinkctlerx.toml lane
  --corner tt` with a 4 ps step limit (default solver) at commit a8c8ce1, in a copy outside the repository:
  both segments through, 0 errors in 704 bits, eyes 99.5 / 101.2 mV, 7.0 CPU s a bit; and by the
  clean-clone .ci/run at commit 940c2ba (4 ps, KLU): all eight segments of the four corners through with no
  retry, tt the same figures (0 errors in 704 bits, 99.54 / 101.18 mV, 14.41 pJ/bit), 5.25 CPU s a bit at
  tt. The NaN's source stays unknown: a lane at another step sequence may still meet one, and then the
  retry (Gear's method, 3.5 ps) runs.
- **A clean-clone .ci/run failed the lock.** The run at commit 8173322 ended `LOCK FAIL`: the shared lock had
  gained the drawn CTLE stage 1's locked limits (signoff/ctle1.limits.toml) and the project had not copied
  the lock again. Fix (commit a8c8ce1): `rsync -rl --exclude pending ../shared/lock/ .`; `signoff lock`
  passes. That run was stopped and started again at a8c8ce1.
- **ss_hot compared 480 bits, under the 500 of its row.** The ss_hot lane's latency put the word boundary
  so that each 420-bit segment counted 7.5 words (480 bits at ss_hot, 448 at ss_cold in the sign-off run at
  225241a). Fix: segments of 470 bits (+5 ns, about 1.6 words): `signoff sim signoff/ilinkctlerx.toml lane
  --corner ss_cold` at commit ae65a9d compared 512 bits, and at ss_hot at commit d2308b6 (phase 20 ps) 576.

## Measurement code (design review of the first lane)
- **The lane's own measurement had no test.** The clock crossings, the word sampling and reassembly, the
  compare with its start, the eye-lag search and the energy call lived in benches/lane.py, where no test
  reached them: four slips of it (the even eye taken on the falling edge, vddl left out of the energy, the
  eye height halved at print, the compare run without its start) all passed the project's tests. Cause: the
  tests covered the library functions (eye, prbs, energy) but not the lane's use of them. Fix: the lane's
  measurement is py/ilink/lanemeas.py (crossings, sample_words, word_stream, compare_stream,
  segment_eyes, error_check, lane_energy, figure_lines), which benches/lane.py calls; tests/test_lanemeas.py
  gives each a signal with a known answer that one of those slips changes (unequal even and odd eyes in
  both orders, both supplies' currents in both orders, the printed mV of a known height, a compare whose
  bit count and errors change without its start). The eye, the segment combination and the figure lines
  raise on NaN. Run: `.venv/bin/python -m pytest -q tests/test_lanemeas.py tests/test_lanefig.py
  tests/test_eye.py` (27 passed) on the uncommitted tree on top of c8d8db9.
- **A test asserted the locked channel limits, and the pulse test's tolerances were loose.**
  tests/test_channel.py held the 5 GHz loss and crosstalk to the locked rows (signoff judges those), and
  its transient-against-IFFT tolerances (3 % peak, 2 % RMS) were about 100 times the agreement measured
  (through: peak 1.0e-5, RMS 1.4e-4; crosstalk: peak 1.4e-3, RMS 5.9e-4), with the RMS term never the one
  that rejected a case. Fix: the limit asserts removed (the smoothness check stays); tolerances 0.5 % peak,
  0.2 % RMS, 3 ps peak time; a 1.5 % echo 1 ns after the pulse (peak unchanged, RMS 3.1e-3) is rejected
  by the RMS term alone.
