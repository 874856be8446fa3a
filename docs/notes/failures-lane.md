# The lane: long analyses of design failures

The full text of the entries of docs/failures.md on the transistor lane (its start, its time step, its cost, its
error check and its clocks), moved here unchanged under each entry's own heading; docs/failures.md keeps each
entry's cause, fix and run in a short note that points here.

## Integration of the lane

### The time step collapsed at two points of the phase sweep.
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

### The lane at tt stops in its second segment (fixed later: the two entries below).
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

### cml2cmos: a reference at a forward-biased base-collector junction, lv gates above vddl at power-up.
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

### The tt lane still stopped at the same instants with the new cml2cmos: a NaN accepted at one time point.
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

## The lane on the logic's codes at tt: the error-slicer check stopped the bench (3 of 24 decisions)
- Seen: the clean-clone `.ci/run` at 06b9058 (`signoff run`, lane at tt, schematic): the model bench
  trained the logic to CTLE 58/58, os 65, tap 2, trims 30, lvl 53 (the level at the data level, as the
  sign-sign LMS puts it); the transistor lane then ran both segments through, but the bench exited 1 on
  segment 0: "the error slicer's decisions do not follow the summer (best agreement 0.88)". The other
  figures of that segment, read again from its own waveforms with the bench's analysis (a development
  script outside the project, the same functions of benches/lane.py and py/ilink/lanemeas.py, the
  error check's result set aside): 0 errors in 288 bits, eyes 252.2 / 233.9 mV and 0.793 / 0.809 UI,
  16.51 pJ/bit (64.65 mA from vcc, 2.88 mA from vddl), ami_eye_error_pct 6.3; segment 1: 0 errors in
  288 bits, eyes 229.5 / 234.1 mV, 0.776 / 0.752 UI, AMI 8.2 %. The error check of segment 0 disagreed on
  3 of the 24 decisions that lie more than 20 mV from the threshold the model gives (180.4 mV at the
  summer: lvl_v[53] + trim_v[30] of the corner's parameter file), segment 1 on 0 of 22. Moving that
  threshold by -15 mV in the same check gives 1 of 24 and 0 of 24: the error slicer's real threshold at
  lvl 53 lies about 10 to 20 mV under the model's, and one decision in segment 0 disagrees at any
  threshold.
- Cause: not separated yet. Candidates: the level DAC's threshold per code comes from three codes (8, 32,
  56) interpolated through the DAC's current, and the slicer's threshold is not linear in the level
  current near the top of its range (the lvl_dac header: the slope rises from 0.35 to 0.45 mV/uA); with
  the level at the data level half of the summer's samples lie within a few tens of mV of the
  threshold, where the error slicer resolves slowly, and 36 decisions a segment leave few clear ones.
- Not fixed in this run: the check's gate (agreement 0.9) stands; the tt rows of the lane (prbs_typical,
  prbs_typical_bits, energy) are pending with this reason. Next: the level's threshold at the codes the
  training finds measured in the characterisation (not interpolated), and more error decisions a run.

## The lane's error-slicer check: a stop of the bench, now the figure of its own row
- Seen: the clean-clone `.ci/run` at 06b9058 (entries above): py/ilink/lanemeas.py's error_check raised under
  an agreement of 0.9, so 3 of 24 clear error decisions that disagreed with the even summer's samples stopped
  the tt and ss_cold lane benches and took the data's figures (0 errors there) with them.
- Cause: a measurement of the error slicer was written as a gate of the whole bench.
- Fix: error_check returns the agreement (`e_agree`, the clear decisions, more than 20 mV from the model's
  threshold lvl_v[lvl] + trim_v[trimx], on the summer's side of it); lanefig.combine keeps the worse
  segment's, and the lane prints `e_agree_pct` (the row error_slicer_agreement), `e_errors` and `e_checked`
  (summed). It still raises on what it can't judge: NaN, ebits not words x 4 of 0/1, no instant in the window,
  and fewer than 20 clear decisions at every alignment (lanemeas.MIN_E_JUDGED; at 20, two disagreements are
  the 10 % the row allows; the message says how many are needed). tests/test_lanemeas.py: a low agreement
  returned (3 of 24 flipped: 87.5 %), decisions past the window's end or before its start not judged, the
  too-few, NaN and garbled cases raising. Uncommitted tree on top of fc3e3a3, then 7e4bac8.
- Left as it was: the alignment j0 of the e bits is still the best-agreeing one over the window's even
  instants, not the one the deserialiser's structure gives (e_k at bit 8k + e_pos of the word, e_pos 6); the
  search can only raise the agreement it reports. With 24 to 26 clear decisions and the level at the data
  level (e mostly 0), a wrong alignment reaching 90 % is unlikely, but the figure is an upper bound until the
  alignment is fixed from the word's latency (lanemeas.compare_stream's first_sent and the even summer's lag).

## The lane bench's own code: slips that no test saw
- Seen: slips in benches/lane.py (the trim's sign in the error threshold, the code pins MSB first, the
  summers swapped, a failed training accepted, the best AMI segment printed, the aggressor's alignment dropped,
  the error check on the odd summer) and in py/ilink/lanemeas.py (the first-bit index's sign in
  compare_stream, the error window's end, the even width printed for the odd, ivddl printed for ivcc) left the
  project's tests passing.
- Cause: the lane's plan (codes, threshold, alignment) and its segment analysis lived in benches/lane.py, which
  no test loaded; lanemeas' compare was tested at one latency only, far from its window's edges, and
  figure_lines' test read three of its lines.
- Fix: py/ilink/lanebench.py holds the code pins, the model bench's figures check (model_plan: every figure a
  number, train_done 1, codes within their widths, the offset within one UI), the error threshold, the
  transmitters' waveforms, the summers and their analysis (the error check on the even summer), the worst AMI
  segment, the sampling phase and the refusals of a signed run; benches/lane.py calls them and keeps its
  analog vectors and their names in one list. tests/test_lanebench.py (with benches/lane.py loaded:
  its deck, analyse_segment on written digital.txt / analog.txt files of known content, run_model_bench on a
  written model bench folder) and new cases in tests/test_lanemeas.py (latencies 40, 150 and 20 UI against
  the compare's window, every figure line), test_lanefig.py, test_model.py and test_ami.py. Each of 38 slips,
  applied one at a time in a copy of the tree, made a test fail (a script outside the project, on the tree
  of 0b3cda5): the eleven above, the summers swapped in the eye call, the alignment dropped in the plan and
  in the deck, the error window's start, the best agreement kept instead of the worst, the agreement printed
  as a fraction, the 0.9 gate put back, the 20-decision minimum dropped, the clock delay's sign, the deck
  ignoring the plan's clock delay or the source's 10 ps, the phase error's sign, the nearest segment's phase
  printed, a refused setting dropped (one environment name, one option), ps read as 1e-13 s, the
  statistical eye's phase from the even path alone, its height at the best phase, the run's end taken as its
  centre, the AMI sampling at the cursor, and in benches/lane.py the threshold ignored in the analysis or not
  set, the supplies' currents swapped, the summers' names swapped in the vector list, the phase always the
  fixed one, the segment's phase measured against the fixed one and the settling word not dropped.

## The lane's clocks at a fixed phase, the model at each code's pulse peak
- Seen: the lane's ck5i source sat at CK_PHASE_PS = 20 ps, chosen from a sweep at fixed CTLE codes 37/37
  (docs/sweeps.md), whatever codes the training found; the model's time-domain run and the AMI sampled at the
  pulse's peak. On the recorded tt parameter set (tests/cases/logic/tt.params) at the codes trained at tt (CTLE
  58/58, tap 2, os 65, trims 30, lvl 53) the statistical eye's opening common to both paths is centred 337.5 ps
  after a victim bit's start at the transmitter (`model/build/rx_stateye tests/cases/logic/tt.params --c1 58
  --c2 58 --tap 2 --lvl 53 --os 65 --trime 30 --trimo 30 --trimx 30`, model, uncommitted tree on top of
  fc3e3a3), 1.2 ps before the pulse's peak (338.65 ps).
- The time axes: the characterisation's pulses start at the transmitter's 50 % point of a one-UI pulse
  (benches/charac.py deck_pulse: the edges centred on the slot's start; py/ilink/charac.py pulse_from_slots);
  the lane's bit n has its edges centred on t_data0 + n UI (py/ilink/pwl.py nrz_pwl), t_data0 = 8 ns, a whole
  number of clock periods. So the model's phase is the lane's, modulo UI. The lane's even slicers decide at
  the rising crossings of k5i (the clock buffer's outputs in rx_slice): the ck5i source crosses 10 ps after its
  delay (CK_SRC_PS), the pins 0.4 ps after the source and k5i 10.0 ps after the pins once the bias has
  settled (9.2 to 11.8 ns, k5i at 0.28 V of its 0.3 V swing by 11.5 ns; before 8.5 ns the buffer is not yet
  biased and its outputs carry 10 mV of the clock fed through, crossing 55 to 60 ps after the pins).
  Run: benches/lane.py's run_segment on the fixed codes, 40 bits (to 12 ns), ck5i delay 20 ps, tt, the header
  and netlist that `signoff sim signoff/ilinkctlerx.toml lane --corner tt` wrote from the uncommitted tree on
  top of fc3e3a3 (clkbuf unchanged there but its comments), schematic, `taskset -c 6`, about 4 CPU minutes.
  With those, the fixed 20 ps put the tt even instants at 40.4 ps modulo UI, 2.9 ps after the model's 37.5 ps;
  the AMI comparison of the clean-clone run at ff_cold read the AMI's (peak) instants 2.9 ps before the lane's
  (ami_offset_even_ps -2.9), the same order.
- Fix: rx_stateye prints `sample_phase_ps` (the centre of the longest run of phases open at 1e-12 on both paths
  at the worst aggressor alignment, a recovered clock's phase; the height printed is the one there, the best
  phase's beside it), the model bench prints it, the AMI's GetWave samples there, and the lane sets the ck5i
  source's delay to (sample_phase_ps - CK_SRC_PS - CK_PATH_PS) modulo UI (CK_PATH_PS 10.4 ps, the tt figure
  above) and prints `sample_phase_ps`, `ck5i_delay_ps`, then from its own waveforms `ck_path_ps` (pins to k5i),
  `lane_phase_ps` and `lane_phase_error_ps` (its even instants against the phase asked for; the segment
  farthest from it). tests/test_model.py (two pulses whose opening is off their peak, an opening that
  depends on the level it is cut at), tests/test_ami.py, tests/test_lanebench.py.
- Not done: the logic's time-domain model (rx_run, the training) still samples each code at its pulse peak
  (a recovered clock would move with the codes while the training runs); CK_PATH_PS is the tt figure, and
  the other corners' clock paths are read only after their lane runs (ck_path_ps).

## The lane at tt on the model's sampling phase: the error slicer's row missed, the AMI further off
- Run: `taskset -c 6 signoff sim signoff/ilinkctlerx.toml lane --corner tt --out RUNFOLDER` from an export
  (`git archive`) of 0b3cda5, schematic; the model bench 281 s, then both segments on the one core: wall 2692 s,
  CPU 2667 s, 780 bits simulated (3.4 CPU s a bit).
- Seen: codes as in the clean-clone run (CTLE 58/58, os 65, tap 2, trims 30, lvl 53); the model's sampling
  phase 337.50 ps, ck5i's delay 17.10 ps (against the fixed 20 ps before); the even instants fell 0.15 ps after
  the phase asked for (lane_phase_ps 37.65), the clock path 10.10 ps from the pins. 0 errors in 576 bits;
  eyes 221.35 / 232.69 mV and 0.776 / 0.752 UI (the worse segments); 16.509 pJ/bit (64.65 mA from vcc,
  2.89 mA from vddl); e_agree_pct 88.0 (segment 0: 3 of 25 clear decisions disagree, 11 within 20 mV of the
  threshold not judged; segment 1: 0 of 23), so error_slicer_agreement (at least 90 %) is missed at tt;
  ami_eye_error_pct 12.42 (AMI 248.84 / 250.52 mV against the lane's 221.35 / 232.69), ami_offset_even_ps -0.1.
  The same waveforms read again by the analysis of 64fcd29 (a script outside the project): e_align_ui 0.376 in
  both segments, so the error check's alignment is the deserialiser's (e_k at bit 8k + 6 of the word), and the
  agreement is not raised by its search.
- Against the clean-clone run at 06b9058 (ck5i at 20 ps, 2.9 ps later): segment 0's even eye 246.1 mV against
  252.2, segment 1's 221.3 against 229.5, while the AMI's stayed near 249 mV; the AMI error grew from 6.3 / 8.2
  % to 12.42 %. The transistors' eye is centred later than the model's: the model's chain has less delay than
  the transistors' (the CTLE and buffer fits take the magnitude only, so an excess delay of the stages is not
  in the model), by a few ps here.
- Not fixed: the error slicer's 3 disagreements (the entries above: the level's threshold near the top of its
  range); the model's excess delay (it needs a delay in the parameter file, measured by the characterisation
  from the summer's pulse against the model's, so that the model's phase is the transistors').
- Also: the error threshold the lane judges against was lvl_v[lvl] + trim_v[trimx]; since the characterisation
  keeps each slicer's mid-code threshold as its offset and the error slicer's own trim (32018a2, 4681429), the
  model decides e against lvl_v[lvl] + trimx_v[trimx] - sum_k off_err_v, and lanebench.error_threshold now
  does too (150eff4; off_err_v was 0 and trimx_v absent in this run's file, so this run's threshold is the same).
  Four more slips of it made tests fail (the even trim for the error one, the offset's sign, e_pos not taken
  from the file, e_align's sign): 42 in all.

## Fault patch dfe_trime_outputs_crossed: a zero-context hunk
- The three disagreeing decisions of that tt run (segment 0), read again from its waveforms (a script outside
  the project, lanemeas.error_check's alignment): each was e = 1 with the even summer's sample 49.2, 36.8 and
  32.1 mV under the model's threshold (180.4 mV), and in each the previous kept decision (8 UI earlier) was 1;
  the slicer's own previous sample (2 UI earlier) was 350 to 380 mV under the threshold, and the next one was
  under it too, so neither a held slicer decision nor a neighbouring decision caught by the 1.25 GHz latch
  explains them. Over both segments, of the 5 samples 20 to 60 mV under the threshold after a kept 0, none
  gave e = 1; of the 4 after a kept 1, 3 did; every sample more than 20 mV over it gave e = 1 whatever came
  before. A kept 1 that holds against an input 30 to 50 mV under the threshold points at the error path after
  the slicer (its retiming flip-flops at 1.25 GHz) rather than at the level DAC's threshold; not run down yet.

## The lane at ss_cold on the model's sampling phase
- Run: `taskset -c 6 signoff sim signoff/ilinkctlerx.toml lane --corner ss_cold --out RUNFOLDER` from an export
  of 150eff4 (with 0b45a2c's tap range of about 50 mV), schematic; the model bench 438 s (characterisation 415 s),
  then both segments on the one core: wall 3323 s, CPU 3231 s, 780 bits simulated (4.1 CPU s a bit).
- Seen: codes CTLE 56/56, os 62, tap 11, trims 33 / 33 / 36, lvl 57; the model's sampling phase 341.41 ps,
  ck5i's delay 21.01 ps; the even instants 1.77 ps after the phase asked for (the clock path 11.69 ps from the
  pins here, against the 10.4 ps of tt in CK_PATH_PS). 0 errors in 576 bits; eyes 287.37 / 291.81 mV and
  0.787 / 0.783 UI; 15.337 pJ/bit (63.34 mA from vcc, 2.59 mA from vddl); e_agree_pct 88.5 (segment 0: 3 of
  26 disagree, segment 1: 1 of 26), e_align_ui 0.43 (the structure's alignment); ami_eye_error_pct 5.92 (AMI
  304.39 / 307.48 mV), ami_offset_even_ps -0.2. error_slicer_agreement is missed at ss_cold too.
- The four disagreements, read again as at tt: each is e = 1 with the sample 21.4, 45.7, 59.9 and 32.7 mV under
  the model's threshold (216.0 mV); the previous kept decision was 1 for one of them only (0 for two, none for
  the first of a segment), so the tt pattern above does not hold here; other samples 41 to 53 mV under the
  threshold gave e = 0. At both corners every disagreement is a 1 under the threshold and none a 0 over it:
  for some decisions the error path decides as if its threshold were 20 to 60 mV lower than the model's. Not
  run down yet (the error slicer's own threshold at the trained lvl and trimx codes, measured rather than
  interpolated, and its decision time near the top of the level's range are the next things to measure).
- The model bench at ss_hot, attempt 4 above, again at 3007507 (`taskset -c 2,3 signoff sim
  signoff/ilinkctlerx.toml model --corner ss_hot`, a clean clone,
  schematic): the bench stopped at the noise deck ("The operating point could not be simulated successfully", the run
  stopped there) 11 min after its start, against the 30-minute time-out it ran to before; 721 CPU s in the runs it
  logged (the slicer decks 170 and 175 s from their .ic start, ac 95 s, static 62 s from its uic start).

## The lane's step limit: 5, 6 and 8 ps still stop at tt; the HBT named is not the cause
- Seen: the tt lane deck, segment 0 (390 bits simulated), run by `benches/lane.py --segments 1
  --model-dir MODEL_RUN` through a development runner outside the repository that sets TMAX (and, where
  said, one deck option) before `main()`, with signoff's tt header and netlist of `signoff sim
  signoff/ilinkctlerx.toml model --corner tt` (worktree at fc3e3a3, schematic; codes of that model
  bench: CTLE 2/7/2/7, os 65, tap 2, trims 30/30/30, lvl 53, aggressor edges 6.25 ps late), one
  ngspice on core 0 and one on core 1, side by side, the machine otherwise busy (load about 9.5):

  | step, method | core | time points | CPU s | wall | compared | errors | eyes (mV) | widths (UI) | pJ/bit | CPU s a bit |
  |---|---|---|---|---|---|---|---|---|---|---|
  | 3 ps, trapezoidal (as committed) | 0 | 17,951 | 1,131 | 19.0 min | 288 | 0 | 252.19 / 233.87 | 0.793 / 0.809 | 16.51 | 2.90 |
  | 5 ps | 0 | stopped at 12.25 ns | 169 | | | | | | | |
  | 6 ps | 1 | stopped at 10.95 ns | 128 | | | | | | | |
  | 3 ps, Gear | 0 | | 1,175 | 19.7 min | 288 | 0 | 249.34 / 230.94 | 0.792 / 0.809 | 16.51 | 3.01 |
  | 3 ps, self-heating off | 1 | | 1,123 | 18.8 min | 288 | 0 | 251.90 / 233.30 | 0.796 / 0.810 | 16.26 | 2.88 |
  | 8 ps, self-heating off | 0 | stopped at 29.25 ns | 564 | | | | | | | |

  (CPU: user time of the whole run, ngspice, the AMI build and the analysis; "self-heating off": every
  npn13G2 with selft = 0, from a copy of the kit's HBT library outside the repository, for diagnosis
  only.) Each stop is "timestep too small", after "The temperature limiting function received NaN"
  where self-heating is on. The tt runs on these codes also meet the error-slicer check of the entries
  above (best agreement 0.87 to 0.88); the figures here are read past it by the same runner. The first
  10 ns do run at 8 ps (the figure that suggested 8 ps); the stops come between 9.7 and 13.6 ns, while vb
  settles and the dividers leave reset.
- The HBT that ngspice names is not the source. The fixed-code deck at 8 ps (stops at 10.5468 ns, 1,482 time
  points, 102 CPU s) was run to 25 ns on core 1 with one change each, self-heating off (selft = 0 on the
  instances, in a copy of the netlist) in a group of blocks: off in the clock and deserialiser blocks
  (cml_latch, cml_latch_r, clkbuf, cml2cmos): stop at 9.75 ns, named on lvl_dac's xqref; off in the DACs
  and bias: 11.65 ns, cml2cmos's xq2 (xdut.xdes.xcck.xq2); off in the front end, summer and slicers:
  10.75 ns, xq2; on in one group only: 10.45 ns (clock and deserialiser), 13.15 ns (DACs and bias),
  13.64 ns (front end, summer, slicers; named xdfe.xslx.xqts); off in cml2cmos and lvl_dac only: the same
  stop as with nothing changed (10.5468 ns, 1,482 points), named xdes.xxx4.xqf_n; off everywhere: through
  25 ns (but the whole segment then stopped at 29.25 ns, above). In every run the device named is the
  netlist's last npn13G2 that still has self-heating: rx_slice instantiates the deserialiser last, whose
  last HBT is xcck's xq2; dfe's last is lvl_dac's xqref. With `set ngdebug` every node is NaN from the
  first failed iteration on ("node iref is nan"), each retried step starts from that solution, and the
  first self-heating VBIC that ngspice loads (the netlist's last) is the one that reports the NaN of its
  thermal node. So the named device is where the NaN is read, not where it starts; the offset bench's
  stops "at lvl_dac's reference HBT" (entry above) are named the same way.
- Not removed either, on the 8 ps fixed-code deck (core 1): the default sparse solver instead of KLU (the
  same stop, 10.5468 ns); `.options rshunt=1e12` (the same) and `rshunt=1e9` (10.75 ns); `itl4=4` and
  `itl4=3` (the same: no time point before it needed more iterations); cml2cmos without its speed-up
  capacitors (11.35 ns); all 251 kit resistors of the netlist as linear resistors of their nominal value
  (a copy, diagnosis only: 9.75 ns), so r3_cmc is not the source. With KLU and `set ngdebug`, the failing
  iteration prints "KLU Matrix is SINGULAR, Numerical Rank: 1024, Singular Node: 9617" (KLU's own column
  number, not mapped to a node name by ngspice) and the NaN follows the full refactorisation; the sparse
  solver reports no singular matrix there, so that iteration's load already holds a NaN or an infinity.
  Its device (a PSP103 MOSFET or a VBIC, the only nonlinear models left) and why it comes only above about
  4 ps were not found: ngspice names neither. No block group removes it, so no block change is proposed.
- Where in time: every one of these stops (5, 6 and 8 ps, both codes, all the variants above) falls
  45 to 49 ps after a multiple of 100 ps (10.5468, 10.4454, 10.7468, 11.6465, 13.6449, 9.7491, 11.3479,
  13.1468, 10.9455, 12.2475 and 29.249 ns), the instant at which the buffered ck5i crosses at the slicers
  (at 10.5468 ns the three slicers' clock followers ckf sit within 9 mV of their crossing, one slicer
  goes from tracking to latching and another from latching to tracking). A diagnostic copy with
  breakpoints at those instants (an isolated PWL source, 47 ps after each 100 ps) moved the stop to 13.43 ns,
  29 ps after a multiple of 100 ps: the source clocks' own crossing, where the clock buffers switch.
  Reading: a long step across a clock edge where a pair switches over or starts to regenerate; the
  trapezoidal rule's companion of a regenerating pair becomes singular when the step is about twice its
  regeneration time constant, which for these latches is a few ps. Not proven (no node is named), and not
  one block: the step has to stay short across every clock edge, which is all the time at 5 GHz.
- Fix: none for the step. The lane keeps 3 ps (retry 2.5 ps with Gear's method); benches/lane.py's
  comment at TMAX says why. Gear's method at 3 ps costs 4 % more CPU and moves the eyes by 3 mV, so the
  trapezoidal rule stays; self-heating costs no CPU.
- The other corners at 3 ps, fixed codes (`--fixed-codes --segments 1`, signoff's header and netlist of
  each corner's lane bench, same runner and tree), one segment of 390 bits each:

  | corner | core | CPU s | wall | compared | errors | eyes (mV) | widths (UI) | pJ/bit | CPU s a bit | error check |
  |---|---|---|---|---|---|---|---|---|---|---|
  | ss_cold | 1 | 1,342 | 22.5 min | 288 | 0 | 139.41 / 129.15 | 0.784 / 0.810 | 15.30 | 3.44 | 0 of 36 |
  | ss_hot | 1 | 1,122 | 18.7 min | 288 | 0 | 71.93 / 64.33 | 0.769 / 0.779 | 14.61 | 2.88 | 0 of 36 |
  | ff_cold | 0 | 1,455 | 24.3 min | stopped at 46.72 ns | | | | | | |

  ff_cold stopped with "timestep too small; time = 4.67187e-08 ... trouble with node c1rs1" (ctle1's
  code pin rs1, the gate of its resistor switch xmr1, held at 0 through 1 kohm), from the 3 ps limit and
  with no NaN message: the committed step does not hold there either, and the bench's retry (Gear's
  method, 2.5 ps) runs that segment again. Its copy with `set ngdebug` (core 1) stopped at the same
  instant with no NaN and no singular matrix reported: a Newton iteration that does not settle at that
  gate node down to a 4e-24 s step, not the NaN of the tt stops; not analysed further. The retry's deck
  alone (Gear, gmin 1e-10, 2.5 ps, core 0) ran through: 0 errors in 320 bits, eyes 89.81 / 84.30 mV,
  0.760 / 0.769 UI, 18.74 pJ/bit, about 2,100 CPU s (so that segment costs about 3,550 s with its
  first pass). The same ss_cold
  segment took 2,396 CPU s in the entry "Wall and
  CPU a corner" above: the CPU of a run moves by nearly a factor of 2 with the machine's load, so only runs
  side by side are compared here.
- What a segment costs at 3 ps (tt, the first run above): 3,422 time points in the idle first 10 ns,
  3,963 from 10 to 20 ns, then 391 a ns; 88 % of the time at the step limit after 20 ns, about 63 ms a
  point. So the data alone costs about 24.6 CPU s a ns, 2.46 s a bit at this load: under 2.5 CPU s a bit
  simulated cannot be reached at 3 ps by any plan of segments, and with every core busy (8.0 s a bit at
  ff_cold in the sign-off run) not at all. One segment of 17 words (SEG_BITS 646, 72.6 ns, 544 bits
  compared) would take about 22 % less CPU than two of 390 bits for 576, but about 1.56 times a segment's
  wall (about 35 minutes at ss_cold on top of its model bench, over the 35 asked); two segments of 8 words
  (SEG_BITS 358, 512 compared) about 7 % less CPU and a higher CPU a bit simulated. Neither is taken.

## The clean-clone run at 40214a4: the lane met at four corners; the error slicer's agreement and the offset row not
- Run: `.ci/run` on a fresh clone of 40214a4 with the shared folder beside it (`signoff run -j 8
  signoff/ilinkctlerx.toml`, schematic; 55.1 minutes of wall, 352 CPU minutes in all). The lane ran on the
  logic's codes and the model's sampling phase at all four corners, ss_hot included (the noise deck without
  a latch, the entry above): 0 errors in 576 bits (tt, ss_hot, ss_cold) and 640 (ff_cold), eyes 174.8 to
  292.7 mV and 0.749 to 0.796 UI, 17.32 pJ/bit at tt, AMI within 6.0 to 14.5 %; training 6.50 to 7.57 us at
  the four corners; the three faults caught.
- Seen, error_slicer_agreement: 91.7 % (tt), 87.5 % (ss_hot), 84.0 % (ss_cold), 90.0 % (ff_cold), the worse
  segment; the disagreements (2 to 6 a corner of 47 to 53 clear decisions) are, as in the runs before the
  error slicer's new preamplifier, error decisions of 1 whose even-summer sample lies 21 to 60 mV under the
  model's threshold. So the larger preamplifier (0b1e209) did not change the pattern: not the compression
  near the level's current. Cause not separated yet; candidates: the error slicer's own threshold against
  the model's (the level's threshold per code is interpolated from three codes, and the error slicer's
  offset at mid level is taken at mid trim only), its sampling instant against the even slicer's (they share
  the clock but not the load), and at ff_cold the error check's alignment (its best alignment in segment 0
  lay 152 UI from the deserialiser's structure). Pending.
- Seen, offset_trimmed: 29 of 30 samples gave figures, and signoff counts 2 as giving no value: sample 7 (its
  trimmed pass at ck 1 finds no operating point from the loop's node set, NaN at Newton's first step; it
  fails from the settling pass's node set too, run by hand on that sample's files) and sample 23 (its
  settling pass at ck 1 collapsed its time step at 9.08 ns, ran again with the 20 ps limit and gave figures,
  2.15 mV trimmed, but the bench printed the first pass's message). Samples 19 and 28 trim to 20.8 and
  12.0 mV: the error slicer's trim DAC railed at code 0 and 63 (pretrim 166.4 and 71.1 mV at the pads for
  the error slicer, against 78.1 and 10.9 mV for the even slicer). Cause: the error slicer's preamplifier now
  has 120 ohm loads and a 1.6 mA tail (the level DAC's current), so the same 90 uA trim moves its threshold
  by about +-30 mV at the summer where it moved +-35 mV, and in these two samples its own offset exceeds
  that (why its offset grew was not measured). Fix, not made in this run: the error slicer's trim DAC
  sized for its own preamplifier (its current as an instance parameter), or the level DAC's code taking the
  error slicer's offset during the offset phase. The other 26 samples trim to 0.66 to 2.49 mV. Attempt 3 of
  the row, not met.

## The error slicer's disagreements at the lane's start, not its sampling instant
- Read: the saved waveforms of the clean-clone run at 9b2d03f (all four corners, both segments; analog.txt and
  digital.txt, schematic), by benches/lane.py's own readers and py/ilink/lanebench.py analyse_analog (the error
  check as the bench makes it, the error threshold from the corner's parameter file) in a script outside the
  project, read-only.
- Supposed: the slicers sample 15 to 25 ps before the eye's centre, on the summer's rising slope, and the error
  slicer samples a few ps later than the even slicer, so it sees a higher value.
- Seen, the eye's centre: the even summer's widest opening (the highest h) lies 3 to 7 ps after the lane's even
  instants (tt 5 / 6, ss_hot 5 / 4, ss_cold 4 / 3, ff_cold 7 / 23 ps in segments 0 / 1; ff_cold's segment 1 a flat
  top), the centre of its open width 2.4 to 9.7 ps after them (tt 8.5 / 9.7, ss_hot 3.3 / 2.4, ss_cold 6.5 /
  7.6, ff_cold 8.4 / 9.2). With the even instants' own error against the model's phase (lane_phase_error_ps
  +0.14, +3.32, +1.78, -1.79: CK_PATH_PS is the tt figure), the width's centre lies 5.7 to 9.8 ps after the
  model's sampling phase, not 15 to 25 ps.
- Seen, the disagreements (14 of 200 clear decisions over the four corners): 13 are e = 1 with the even summer
  20 to 58 mV under the threshold, 1 is e = 0 at 57 mV over it (ff_cold). At the instant the summer rises at
  0.03 to 1.5 mV/ps (so on a rising slope), but within +-40 ps of the instant it never reaches the threshold
  (its peak there 12 to 55 mV under it): no later sampling instant gives those decisions. Judged with the
  summer's value 10, 20 or 30 ps later the disagreements are 15, 17, 21 (14 at the instant), earlier 14, 22, 23.
  So the error slicer's sampling instant is not the cause.
- Seen, the cause's signature: 12 of the 14 lie between 14.4 and 24.9 ns (the eye window starts at 13 ns, the
  reset is released at 10 ns), in both segments of every corner but ff_cold, whose data differ: the error
  slicer's threshold settles after the start. Per 3 ns the decisions bound the error slicer's own threshold
  against the model's (under the lowest summer sample decided 1, over the highest decided 0): at ss_cold and
  ss_hot in every 3 ns until 27 ns some e = 1 lies 8 to 58 mV under the model's threshold (the e = 0 there 290
  to 430 mV under it), at tt until 24 ns; from 27 ns (tt 24 ns) the bounds hold the model's threshold within
  about -20 .. +20 mV to the window's end (45 ns); at ff_cold from 15 ns. Over
  26 to 47 ns 2 of 129 clear decisions disagree (the two at ff_cold, one of them e = 1 with the summer 490 mV
  under the threshold at 36.0 ns: not a threshold's doing either).
- Not found here: what settles (the level DAC's current or the error slicer's preamplifier after the bias's
  start, or a thermal transient of its 1.6 mA stage); a check would save the error slicer's preamplifier outputs
  and the level DAC's current in the lane. The agreement after 26 ns meets the 90 % at every corner; the row
  counts the whole window.

## The lane at ss_cold on the delayed model's sampling phase
- Run: `taskset -c 5,6 signoff sim signoff/ilinkctlerx.toml lane --corner ss_cold --out RUNFOLDER` from an export
  (`git archive`) of 04c3b03 (the model with the chain's excess delay, the entry above), schematic: wall 1665 s,
  CPU 3232 s (the model bench 193 s of wall, 331 CPU s), 780 bits simulated (4.14 CPU s a bit).
- Seen: chain_delay_ps 2.192 at the codes found; codes CTLE 0/7, 0/7 (56/56), os 63, tap 11, trims 31 / 30 / 34,
  lvl 58 (the clean-clone run at 9b2d03f: 1/7, 0/7, tap 8, the rest the same); margin_1e12_ui 0.5859 (0.6016),
  sample_phase_ps 343.75 (339.84), ck5i_delay_ps 23.35 (19.44); lane_phase_error_ps 1.78 (1.78), ck_path_ps 11.70.
  0 errors in 576 bits; eyes 295.97 / 298.93 mV (291.36 / 292.70) and 0.780 / 0.779 UI (0.796 / 0.794), the worse
  segments; 15.902 pJ/bit; e_agree_pct 92.0 (84.0): 2 of 25 and 1 of 25 clear decisions disagree (4 of 25 and
  2 of 28); ami_eye_error_pct 5.92 (6.16), AMI 313.25 / 316.62 mV, ami_offset_even_ps 0.6 (0.6).
- The even eye's centre against the lane's instants (the same reading as two entries above): widest opening
  +4 / +2 ps (was +4 / +3), the centre of the width +3.7 / +4.8 ps (was +6.5 / +7.6): about 3 ps nearer, what the
  delay and the new codes moved the phase by. The 1.8 ps of the even instants past the phase asked for
  (CK_PATH_PS the tt figure) and about 2 ps more stay.
- The three disagreements are e = 1 at 15.2, 21.6 and 24.8 ns with the summer 28 to 54 mV under the threshold,
  its peak within +-40 ps as far under it; after 26 ns 0 of 32 clear decisions disagree. So the error slicer's
  agreement rose to 92 % with the same start-up signature as before (two entries above): the row is met here
  by 3 of 50, not repaired; 5 of 50 would miss it.

## The lane at ss_hot on the delayed model
- Run: `taskset -c 5,6 signoff sim signoff/ilinkctlerx.toml lane --corner ss_hot --out RUNFOLDER` from an export of
  04c3b03 (the model with the chain's delay, rx_stateye at 16 edges), schematic: wall 1856 s, CPU 3229 s, 780
  bits simulated (4.13 CPU s a bit); signoff exit 1 (error_slicer_agreement missed).
- Seen: chain_delay_ps 2.708; codes CTLE 56/56, os 63, tap 19, trims 31 / 31 / 33, lvl 51 (the clean-clone run at
  9b2d03f: lvl 50, the rest the same); the aggressor's worst edge 87.5 ps (6.25); sample_phase_ps 348.44, the
  same as that run's (the entry above: the 16-edge grid hid the delay here), lane_phase_error_ps 3.31, ck_path_ps
  13.23. 0 errors in 576 bits; eyes 209.79 / 216.99 mV (213.5 / 211.2) and 0.780 / 0.766 UI (0.770 / 0.752);
  15.195 pJ/bit; e_agree_pct 87.0 (87.5): 3 of 23 and 1 of 24 disagree; ami_eye_error_pct 5.41 (8.84),
  ami_offset_even_ps -0.2. The even eye's widest opening at 0 / -1 ps from the lane's instants, the centre of
  its width +2.6 / +3.9 ps.
- The four disagreements are e = 1 at 13.7 to 21.7 ns with the summer 20 to 54 mV under the threshold; after
  26 ns none of the clear decisions disagrees: the error slicer's start-up, as at ss_cold.

## The lane's cost: attempt 3 (the bias's start kicked, a shorter start, no breakpoints at the transmitters, a 4 ps step)
- Aim: at most 2.5 CPU s a bit simulated at every corner, the same bits, eyes and energy, at least 500 bits
  compared a corner. Before (the clean-clone .ci/run at 9b2d03f, every core busy, its model bench counted):
  4.01 (tt) to 4.88 CPU s a bit (ff_cold), 780 bits simulated, 576 to 640 compared.
- **Where a segment's CPU goes.** The saved tt segment-0 deck of that run, run again with ngspice's `rusage
  all` added (paths only changed; core 4, machine load 5 to 9): 1,178 CPU s for 47 ns, 17,941 time points
  (381.7 a ns; 333 a ns is the 3 ps limit), 66,422 Newton iterations (3.70 a point), of which the devices'
  load is 969 s (82 %), KLU's factor and solve 113 s, truncation 40 s; everything else, the output included,
  under 7 %. The deck saves 49 vectors of 18,765 equations, so what is saved is no lever (item (b) of the
  plan: nothing to gain, not changed). Tolerances: not changed (reltol 2e-3 moved the CPU by 1 % in the
  entry "The lane's energy and cost: attempt 1"). The first 8 ns, with the bias still down, cost 3.2
  iterations a point against 3.6 to 4.0 once it runs (12 ns probes of the same deck, `rusage all`).
- **The step (item (a)): Gear's method and larger limits stop, earlier when the bias starts earlier.** The
  same deck through benches/lane.py's development mode (ci2's tt header, netlist and model bench; a runner in
  the run folder sets TMAX and the method; cores 3 and 4): Gear (maxord 2) 5 ps stopped at 12.45 ns
  (2,808 points, 194 CPU s), Gear 6 ps at 10.55 ns. With the bias's kick below (the deck of a061e9e): trapezoidal
  5 ps at 6.245 ns, 4.5 ps at 3.043 ns, Gear 5 ps at 1.843 ns, Gear 4 ps at 5.844 ns; trapezoidal 4 ps ran
  through a whole segment (below). Each is "timestep too small" after "The temperature
  limiting function received NaN", named on xdut.xdes.xcck.xq2 as before (the netlist's last self-heating
  HBT, where the NaN is read). The Gear 5 ps deck stops in 43 CPU s, so its state was written (`save all`,
  16,247 vectors, 388 points): at the last good point (1.8425 ns) no node lies outside the rails (the highest
  2.506 V, xslo's mn, 6 mV over vcc), the largest change over the last 5 ps step is 0.17 V (the CMOS
  divider's clock nodes), and the slicers' clock k5i had crossed (rising) at 1.8375 ns: the failing step is
  the first after the crossing, where the even slicers start to regenerate. All the stops with the kick fall
  42 to 45 ps after a multiple of 100 ps, the slicers' crossing (as in "The lane's step limit" entry). Reading,
  not proven: a regenerating pair is a negative conductance -gm across its capacitance C; the integration
  rule's companion conductance alpha*C/h (alpha 2 trapezoidal, 1.5 Gear-2) cancels it at h = alpha*C/gm, and
  near there a Newton step is huge, a device overflows and the NaN stays in the solution each smaller retried
  step starts from. That fits Gear stopping at smaller steps than the trapezoidal rule (its alpha is
  smaller), a stop only at clock crossings, and the kick bringing the stops earlier (the latches run
  earlier). By h/alpha the runs split: 1.5 ps (trapezoidal 3 ps), 2.0 ps (trapezoidal 4 ps; Gear 3 ps in the
  earlier entry) ran, 2.25 ps (trapezoidal 4.5 ps), 2.5, 2.67 and 3.33 ps stopped: C/gm about 2.1 ps, so 4 ps
  trapezoidal sits close under the edge (the earlier blocks stopped there at 15.55 ns). At cold corners gm
  is larger for the same current (kT/q smaller), so the margin would be smallest there (below). No device
  was named: ngspice's debug output gives only "node iref is nan" from the first failed iteration (as
  before).
- **Changes (benches/lane.py, py/ilink/lanebench.py, a061e9e):** (1) the bench's reference source gives 1 mA
  from 0.2 to 1.0 ns, then its 100 uA (IREF_KICK; the characterisation's settling pass does the same): vb at
  1.015 V at 1.5 ns, its peak 1.056 V at 2.5 ns, 1.041 V at 6 ns against 1.040 V settled (12 ns probe), where
  100 uA alone reached 0.94 V only at 10 ns; (2) the data from 3 ns (IDLE_BITS 30, was 80), the reset released
  at 4.5 ns (was 10), the eye and energy window from 5 ns after the first bit (EYE_AFTER_DATA: the same bits
  as before, 50 to 380 at 390 bits), SEG_BITS 375 (was 390): 40.5 ns a segment (was 47); (3) the transmitters'
  EMFs are behavioural sources on a pwl of time, the same points, which ngspice does not make breakpoints
  (an independent PWL source's every corner restarts the step small and at first order: 49 of the 382
  points a ns); (4) the words are counted from the first whose error decisions fall inside the error check's
  window (lanebench.e_before_window): with the release at 3 ns the check had aligned its e bits 22.38 UI from
  the structure's on a first word decided before its window (agreement 81.2 %); counted from the next word,
  0.38 UI, 92.6 %.
- **Side by side on segment 0 (the same codes, ci2's tt model bench; the same PRBS bits in the eye window):**

  | run | core | simulated | points | iterations | CPU s | errors | eyes (mV) | widths (UI) | pJ/bit | e agreement |
  |---|---|---|---|---|---|---|---|---|---|---|
  | before: the clean-clone run's deck (figures from its saved run) | 4 | 47 ns | 17,941 | 66,422 | 1,178 (ngspice) | 0 / 288 | 235.57 / 231.55 | 0.768 / 0.749 | 17.320 | 91.7 % (2 of 24) |
  | kick, data at 3 ns, release at 3 ns, no breakpoints, 390 bits | 3 | 42 ns | 14,030 | 56,140 | 985 (the whole run) | 0 / 288 | 235.28 / 231.16 | 0.764 / 0.749 | 17.354 | 92.6 % (2 of 27) |

  Eyes within 0.4 mV and 0.004 UI, energy +0.20 % (67.66 against 67.52 mA from vcc), e aligned 0.38 UI in
  both. CPU a ns 25.1 against 23.3 (points a ns 381.7 against 334.0, iterations a point 3.70 against 4.00):
  the segment costs 16 % less, 11 % of it the shorter start and the rest the breakpoints.
- **4 ps against 3 ps, side by side on segment 0 (a061e9e's settings, 375 bits, 40.5 ns; ci2's tt codes; cores 3
  and 4):**

  | step | points | iterations | CPU s | errors | eyes (mV) | widths (UI) | pJ/bit | e agreement | e aligned |
  |---|---|---|---|---|---|---|---|---|---|
  | 3 ps | 13,530 | 53,994 | 993 | 0 / 288 | 235.15 / 231.42 | 0.794 / 0.749 | 17.354 | 100 % (0 of 28) | 0.38 UI |
  | 4 ps | 10,190 | 44,480 | 789 | 0 / 288 | 235.37 / 231.22 | 0.792 / 0.749 | 17.354 | 100 % (0 of 28) | 0.38 UI |

  The eyes within 0.22 mV and 0.002 UI, the energy the same to 0.01 %, 20.5 % less CPU (iterations a point
  3.99 against 4.37). The lane's TMAX is 4 ps from 33fd749; a segment whose step collapses runs again whole
  with Gear's method at 2.5 ps, as before. The reruns of the clean-clone run's deck here reproduce its saved
  waveforms byte for byte (analog.txt and digital.txt), so the "before" figures are the same run's.
- **The lane at tt with a061e9e (3 ps):** `taskset -c 3,4 signoff sim signoff/ilinkctlerx.toml lane --corner tt --out
  RUNFOLDER` (committed tree; schematic; machine load about 6 to 7): every lane row met, 0 errors in 576 bits,
  eyes 191.22 / 190.40 mV and 0.815 / 0.780 UI, 17.383 pJ/bit (67.76 mA from vcc, 3.68 from vddl), error slicer
  96.4 % (1 of 54), e aligned 0.47 UI in both segments, AMI 7.8 %; no retry; cpu_s 2,447 (its model bench 312
  of it), **cpu_s_per_bit 3.263** (750 bits simulated), wall 1,266 s. Without its model bench: 2.85 CPU s a
  bit. (The model bench at a061e9e found other codes than ci2's, CTLE 0/7, 0/7, lvl 57, sampling phase 346.88
  ps, so these eyes are not those of the table above.)
- **The lane at tt with 33fd749 (4 ps):** the same command from an export of 33fd749 (`git archive`, the
  project's .venv linked; the working tree held other uncommitted block changes), cores 3 and 4: every lane row
  met, 0 errors in 576 bits, eyes 190.73 / 189.35 mV and 0.819 / 0.779 UI, 17.384 pJ/bit (67.77 mA from vcc,
  3.68 from vddl), error slicer 96.4 % (1 of 54), e aligned 0.46 UI, AMI 8.38 %; no retry; cpu_s 2,119 (its
  model bench 378 of it), **cpu_s_per_bit 2.825**, wall 1,105 s; without its model bench 2.32 CPU s a bit
  (870 s a segment). The model bench of 33fd749 sweeps 64 aggressor edges (2f6a057): sampling phase 346.09 ps
  against 346.88, so the eyes are not exactly the 3 ps run's; the same codes.
- **Not met: 2.5 CPU s a bit with the model bench counted (2.825 at tt; 2.32 without it).** What remains, by
  size: the devices' load (82 % of a segment, about 4.4 iterations a point at 4 ps); the step, which stops
  over 4 ps at the slicers' regeneration; the model bench counted in the lane's CPU (378 s at tt here, 922 s at
  ss_hot in the clean-clone run: 0.50 and 1.23 s a bit of the 750); the machine's load. From 4.01 at tt in
  the clean-clone run (every core busy) and 3.26 with a061e9e, without its model bench the lane is under the aim at tt on
  a machine at load 6 to 7, and the model bench's share is what is over it.

## The lane's error check found its alignment by search: at ss_hot 24 UI off the structure's
- Seen: the clean-clone `.ci/run` at 2ec66e9 (schematic): at ss_hot both segments printed e 0/22 disagree
  (e_agree_pct 100.0) with the check aligned -23.51 and -15.51 UI from the deserialiser's structure (e_k at bit
  8k + e_pos), where tt and ss_cold lay at 0.40 and 0.46 UI. Read again with the project's own readers on that
  run's files (a script outside the project, read-only): at ss_hot the e bits held 0 and 1 ones of 32 a segment,
  so any alignment whose clear summer samples all lay under the threshold agreed 100 %; the search over every
  even instant of the window (lanemeas.error_check) had found such a one.
- Cause: the check took the alignment of best agreement, so a stream of e bits that follows nothing could
  find an alignment that agrees by chance; the alignment was printed (e_align_ui) but not used.
- Fix (b69bcfc): the lane judges the e bits at the structure's alignment only (lanebench.e_structure_j0: the
  even instant within 1 UI of the first counted word's e0 by the structure; lanemeas.error_check's j0), and
  searches none; e_align_ui stays printed (the even instant's place against the structure's time). The same
  run's files read again with b69bcfc's code: 100 % at tt (28 and 25 clear decisions), ss_hot (21 and 22) and
  ss_cold (26 and 28), aligned 0.40, 0.49 and 0.46 UI. Tests: a given alignment judged there and not replaced
  by a better one, the decisions before the window left out, a j0 past the window failing; the structure's
  instant moving with e_pos, the lag and the first bit; a wrong e_pos now lowering the agreement.

## The lane's shorter start withdrawn (ff_cold's time step, ss_cold's eye)
- Seen: the clean-clone `.ci/run` at 2ec66e9 (schematic; the lane with the bias reference's 1 mA kick from 0.2
  to 1.0 ns, the reset released at 4.5 ns, the eye window from 8 ns, 40.5 ns a segment, TMAX 4 ps): at ff_cold
  both segments' time step collapsed (segment 0 at 4.55 ns, segment 1 at 8.66 ns, "trouble with"
  xdut.xdes.xcck.xq2, the 1.25 GHz clock's cml2cmos, after "The temperature limiting function received NaN"),
  and segment 1's retry with Gear's method at 2.5 ps stopped too, at 9.45 ns: no lane figure at ff_cold. At
  ss_cold the lane ran, but the even summer's eye was 215.9 mV against the AMI model's 332.1 mV
  (ami_eye_error_pct 56.5): read from that segment's eyes.npz, the smallest +1 / -1 samples were 89 / 126 mV in
  8 to 14 ns and 147 / 156 mV from 14 ns on (303 mV of eye): the summers had not settled by 8 ns at ss_cold.
  tt and ss_hot met every row (2.71 and 3.14 CPU s a bit, the model bench included).
- Runs of segment 1's deck at ff_cold to 14 ns (that run's files, one core each, ngspice alone, schematic): 4 ps
  as run, stopped at 8.656 ns (227 CPU s); 4 ps with the reset at 10 ns, the same stop at 8.656 ns (so not the
  release); 4 ps without the kick (100 uA from the start), through (257 s); 3 ps with the kick, through (394 s);
  3 ps without it, through (319 s). Smaller kicks were started and stopped unfinished.
- Cause: with the kick, the ff_cold deck meets the NaN at 4 ps and at Gear's 2.5 ps (not found further); the
  shorter start opened the window before the summers settle at ss_cold.
- Fix: the lane's start as before (100 uA ramped with the supplies, the reset at 10 ns, the window from 13 ns,
  390 bits, 47 ns a segment) and TMAX 3 ps; kept from the attempt are the transmitter EMFs as behavioural
  sources (no breakpoints) and the words counted from the first inside the error check's window. The cost
  aim of 2.5 CPU s a bit stays unmet (attempt 3 above; 2.71 at tt with the kick, the model bench included).

## error_slicer_agreement at ss_hot: too few clear decisions at the structure's alignment
- Seen: the clean-clone `.ci/run` at 910272e (schematic; the lane's start as before, the error check at the
  deserialiser's structure's alignment): tt 100.0 % (25 and 25 clear decisions), ss_cold 96.0 % (1 of 25 and 0
  of 27 disagree); at ss_hot segment 1 had 18 clear decisions (20 needed: lanemeas.MIN_E_JUDGED), so its error
  check raised and the whole lane bench at ss_hot exited 1: no lane row had a value at ss_hot. Segment 0 there
  agreed 95.2 % (1 of 21), 15 of its 36 decisions within 20 mV of the threshold. Read again with cc4afe4's code on
  that run's files (a script outside the project): 0 errors in 576 bits, eyes 229.9 / 235.2 mV, 0.810 / 0.796 UI.
- Cause: the sign-sign LMS sets the level at the +1 data level, so at ss_hot most +1 samples lie within the
  20 mV margin of the threshold and only the -1 decisions are clear: about 18 to 21 of 36 a segment. The
  search the check made before (a bug: the entry above) had found alignments with more clear ones.
- Fix of the bench (cc4afe4): a segment whose check has too few clear decisions leaves the agreement unprinted,
  with a line that says why, and the lane's other figures stand (the row has no value and fails; input the
  check can't read still fails the bench). Not fixed: the row at ss_hot needs more error decisions a segment
  (more words, or longer segments: CPU) or an error slicer whose level the LMS holds off the data's mean; this
  is the row's attempt 5 (attempts 1 to 4: the larger preamplifier, the threshold at every code measured, the
  chain's delay in the model's phase, the level DAC's reference settling in 1.6 ns), pending.

## The lane's clock path at each corner; error_slicer_agreement at ss_hot: attempt 6 (not met)
- Seen before: the lane placed its clocks with the clock path's delay at tt (CK_PATH_PS 10.4 ps) at every
  corner, so the even instants fell 3.3 ps late at ss_hot and 1.8 ps at ss_cold against the model's sampling
  phase (the entries "The error slicer's disagreements at the lane's start" and "The lane at ss_hot on the
  delayed model").
- Fix (9a17efc): CK_PATH_PS holds each corner's path (tt 10.1, ss_cold 11.7, ss_hot 13.2, ff_cold 8.2 ps: the
  lane's own ck_path_ps at the clean-clone run of 9b2d03f, schematic); the lane refuses a corner it has no
  figure for.
- Run: `taskset -c 5,6 signoff sim signoff/ilinkctlerx.toml lane --corner ss_hot` on an export of 9a17efc,
  schematic (ctle1 with its estimated wire loads): wall 1556 s, CPU 3046 s, 780 bits simulated (3.9 CPU s a
  bit). Even instants 0.5 ps from the phase asked for (was 3.3), clock path 13.2 ps; codes CTLE 2/7, 3/7, os 63,
  tap 0, trims 32 / 32 / 33, lvl 49. 0 errors in 576 bits; eyes 232.7 / 238.2 mV, 0.810 / 0.796 UI; AMI 5.36 %;
  15.31 pJ/bit. Every lane row met but error_slicer_agreement: no value, both segments with too few clear
  error decisions at the structure's alignment (19 and 18; 20 needed).
- So attempt 6 of the row at ss_hot (the sampling instant on the model's phase) did not give it a value: the
  count of clear decisions is set by the segment's length (about 36 error decisions a segment, 4 a word, of
  which the -1 data give about half and the +1 data, clustered round the level that the LMS sets, few). The
  row stays pending; more words a segment would cost about a third more of the lane's CPU at every corner.

## The lane's NaN at larger step limits: its source found (the odd slicer's hold and slave pairs, Newton at a 5 ps step)
- Runs: copies of the tt segment-0 deck of the clean-clone `.ci/run` at 0567099 (schematic; its header, netlist,
  parents, pwl files and codes; only the `tran` line changed and `rusage all` added), ngspice alone in a run
  folder, one core each, the machine at load 4 to 12.
- **Where a segment's CPU goes** (3 ps, stopped at 12 ns): 415 CPU s, of which the devices' load 344 s (83 %), KLU's
  factor and solve 29 + 9.5 s, truncation 14.6 s; 4,022 time points, 12,839 iterations (3.19 a point); 18,990
  equations, 131,343 non-zeros after fill-in. A `perf record` of the same run (86,260 samples): psp103.osdi 46.0 %
  (its eval 40.3 %, Jacobian load 4.0 %), libm 16.6 % (pow 9.2, log 2.7, exp 2.4: the models' own arithmetic, the
  PSP MOSFETs' most), ngspice 31.2 % (VBIC load and eval 4.2 %, the rest KLU and the OSDI glue), r3_cmc 2.7 %. The
  deck holds 2,048 PSP103 MOSFETs (the deserialiser 1,200: cmos_demux4 x9 882, cmos_div4 158, cml2cmos x10 160;
  the DACs 796: trim x3 411, os 150, lvl 139, tap x2 96; ctle1 42), 502 npn13G2, 645 kit resistors, 162 MIM
  capacitors. So about 60 % of a segment is MOSFET evaluation, every iteration at every point, the DACs' static
  mirrors included; the HBTs about 5 to 8 %; the 50-section channel and the solver little. The lever is the
  number of time points and iterations, not the solver or the channel.
- **The first non-finite value** (5 ps, the deck stops at 15.5549 ns, "timestep too small ... xdut.xdes.xcck.xq2"
  after "The temperature limiting function received NaN", 3,200 points, 479 CPU s): ngspice run with a preloaded
  library of the run folder that unmasks FE_INVALID, FE_DIVBYZERO and FE_OVERFLOW after 30 CPU s (the start-up
  raises one of its own in PSP's setup), under gdb. No trap until 15.5599 ns; the first is pow(-1.045e-6, 0.5) in
  VBIC's self-heating evaluation (vbic_4T_et_cf_fj: qb = (q1 + sqrt(q1^2 + 4 q2)) / 2, NKF 0.5) of
  xdut.xdfe.xslo.xqf_n (the odd slicer's clock follower), at Vbei -41 V, Vbe -11,668 V, Vbc +644 V and a thermal
  rise of +198 K: q1 at its floor under the reverse bias, and Ifi = -IS at about 500 K large enough that
  q1^2 + 4 q2 < 0. Not a model fault at a physical bias: the iterate was already absurd.
- **Where the absurd iterate comes from** (the same deck under gdb, each iteration's node voltages read at the
  VBIC load): the points to 15.5549 ns converge in 5 or 6 iterations, no node beyond 2.55 V. At 15.55994 ns (the
  step 5 ps, just after the odd slicer's clock crossing) Newton runs 24 iterations without converging: from the
  4th, the internal collector nodes (VBIC's CI, behind the epi resistance RCI of the quasi-saturation model) of the
  odd slicer's hold pair (xslo.xqh_p/_n, Nx 4, cross-coupled) and slave pair (xqs_p/_n) swing with alternating
  sign, +22, -87, +113, -138, +117, -143, +123, -151 V, while the two pairs' thermal nodes climb to 50 to 145 K;
  at the 20th the hold pair's thermal node is at -7,449 K and its emitters at 400 V, at the 23rd the slave pair's
  collector at -7e5 V, and the 24th iterate is NaN at 16,948 of the 18,990 unknowns. Every retried smaller step
  then carries the NaN (the "trouble with" device is only the netlist's last self-heating HBT).
- Reading: the hold and slave pairs regenerate with forward Vbc (their bases on the other side's collectors, the
  0.3 V swing), where the epi resistance's current saturates in Vrci and the CI node has little conductance, and
  a 5 ps step across the regeneration (slicer_tau_s of that run's characterisation: 2.06 ps at tt, 1.98 at
  ss_cold, 1.22 at ff_cold, 12.1 at ss_hot) starts Newton too far from the solution; VBIC limits the junction
  voltages but not Vrci, so the CI nodes oscillate and grow, and self-heating turns that into a negative
  temperature and the NaN (with selft = 0 the 8 ps deck ran 19 ns further: "The lane's step limit"). The step
  bound is set by the slicer's regeneration, so the remedy is a step that stays short across it; no kit option
  limits Vrci, and selft = 0 changes the figures (the energy by 1.5 %, same entry).

## The lane's step limit by corner: 5 ps at ss_hot (taken), 4 ps at tt (not taken)
- Runs: whole segments (47 ns) of the clean-clone `.ci/run` at 0567099 (schematic), its decks with only the `tran`
  step limit changed, ngspice alone, one core each, the machine at load about 11; the figures by benches/lane.py's
  own analyse_segment on each run's files with that run's model bench (its codes and plan), against the same
  run's 3 ps segments (the committed step, the same deck and bits; its own saved analog.txt and digital.txt).
- tt, segment 0, 4 ps: ran through, 11,807 accepted time points (15,690 at 3 ps), 48,913 iterations, 1,826 CPU s
  at that load; 0 errors in 288 bits (both), eyes 198.22 / 203.75 mV against 199.20 / 204.65 mV at 3 ps (-0.97 / -0.91),
  widths 0.807 / 0.796 UI (both), 17.509 pJ/bit (both), error slicer 0 of 28 (both). Not taken: the eyes move by
  nearly 1 mV, and 4 ps is within 3 % of twice tt's slicer_tau_s (2.06 ps; 4.5 and 5 ps stop at tt), while
  ff_cold (1.22 ps) stopped at 4 ps in "The lane's shorter start withdrawn".
- ss_hot, both segments, 5 ps (slicer_tau_s 12.1 ps there; 5 ps also ran through in "The lane's energy and cost:
  attempt 1"): no NaN message, no stop; 9,544 and 9,548 accepted time points (15,694 and 15,693 at 3 ps), 38,596 and
  38,609 iterations, 1,515 and 1,455 CPU s at that load. Side by side with 3 ps (per segment, even / odd):

  | segment | step | errors | eyes (mV) | widths (UI) | pJ/bit | error slicer |
  |---|---|---|---|---|---|---|
  | 0 | 3 ps | 0 / 288 | 222.27 / 220.44 | 0.779 / 0.765 | 15.374 | 1 of 23 |
  | 0 | 5 ps | 0 / 288 | 222.22 / 220.04 | 0.777 / 0.765 | 15.374 | 1 of 23 |
  | 1 | 3 ps | 0 / 288 | 213.51 / 215.64 | 0.794 / 0.772 | 15.373 | 1 of 25 |
  | 1 | 5 ps | 0 / 288 | 213.30 / 216.04 | 0.793 / 0.772 | 15.373 | 1 of 25 |

  The bench's figures (the worst segment's eyes): 213.30 / 216.04 mV against 213.51 / 215.64 (-0.21 / +0.40), the
  same bits and energy. Taken: benches/lane.py's step_limit gives 5 ps at ss_hot (TMAX_CORNER), 3 ps elsewhere; a
  segment whose step collapses still reruns at 2.5 ps with Gear's method.
- CPU side by side (ss_hot segment 0 to 24 ns, the same deck at 3 and 5 ps on cores 0 and 1 at once): 3 ps 886
  CPU s, 8,022 points, 27,883 iterations (3.48 a point); 5 ps 617 CPU s, 4,866 points, 18,366 iterations (3.77):
  30 % less CPU.
- Not run: the whole lane bench (`signoff sim ... lane --corner ss_hot`) with the change, so its cpu_s_per_bit at
  ss_hot is not measured; with 30 % less on the segments, the clean-clone run's 7.30 would have been about 5.8. Not met: 2.5 CPU s a bit
  simulated (the clean-clone run: 6.45 at tt to 8.10 at ff_cold, the model bench included); tt, ss_cold and
  ff_cold keep 3 ps, and about 60 % of each point is the 2,048 MOSFETs' evaluation.

## The lane's step: breakpoints at the clock edges and an 8 ps limit (attempt, withdrawn)
- Idea: the NaN of larger steps comes at a latch's regeneration just after a clock crossing ("The lane's NaN at
  larger step limits"); ngspice restarts its step small and at first order after each breakpoint, so an isolated
  pulse source (into 1 kohm, connected to nothing of the slice) whose corners fall 1 ps before each clock source's
  crossing and at the latches' clock crossing (17 ps after it at tt) might let the rest of each UI run at 8 ps.
- Runs (tree of c8ea402, schematic with ctle1 extracted, one core each, the machine at load 8 to 11): copies of the
  tt fixed-code deck (`benches/lane.py --fixed-codes`, ck5i source delay 20 ps), only the `tran` line and the
  source changed, to 16 ns: 3 ps without the source 5,356 points, 18,171 iterations, 542.6 s of analysis; 8 ps
  with corners at 29 / 47 / 79 / 97 ps of each 100 ps 3,995 points, 13,894 iterations, 367.2 s (32 % less); 6 ps
  415.9 s; 12 ps 359.4 s; corners at 29 / 47 / 59 / 100 ps, 8 ps, 400.8 s. All ran through 16 ns.
- The whole tt lane on the logic's codes (benches/lane.py in its development mode on the model bench of
  `signoff sim signoff/ilinkctlerx.toml lane --corner tt`, the corners placed from each run's ck5i delay and
  CK_PATH_PS, 8 ps): segment 0 stopped at 18.862 ns ("timestep too small" after "The temperature limiting
  function received NaN"), 1.2 ps after the corner placed before ck5q's source crossing; its retry (Gear, 2.5 ps)
  and segment 1 were stopped by hand, so the attempt has no lane figure.
- Cause: a breakpoint shortens only the first step after it; the next one is the truncation error's, which can
  reach the limit across the regeneration that follows. A corner placed at one instant guards only that instant,
  and the instants move with the corner and the phase.
- Fix: none; the lane keeps 3 ps (5 ps at ss_hot) and its sine clocks without breakpoints.

## The rows that moved in the run at 432aaac (ctle2's input wire, ctle1's edge ports, rings and via landing)
- Seen: the clean-clone `.ci/run` at 432aaac (8 cores, 16 slots; ctle1 extracted) against the one at 0cb8f09.
  Every row met at every corner, but the training chose other codes at three corners: ss_hot CTLE 2/7, 2/7
  (0/7, 0/7), tap 0 (18), lvl 50 (51); ss_cold stage 2 1/7 (0/7), tap 6 (11); ff_cold tap 55 (41), lvl 63 (61);
  tt tap 32 (33). With them: training_time ff_cold 8.25 us (7.61), ss_hot 7.12 (6.39), ss_cold 7.44 (6.58);
  margin_1e12 ff_cold 0.375 UI (0.477), ss_hot and ss_cold 0.602 (0.531, 0.586); the model's eye height at 1e-12
  at ff_cold 52.5 mV (75.9); the lane's eyes ss_hot 226.4 / 232.1 mV (213.3 / 216.0), ff_cold 186.5 / 194.4
  (189.8 / 195.8); ami_agreement ss_cold 8.98 % (5.74), ff_cold 8.52 (7.60); ctle_boost_low tt 1.11 dB (1.12).
- Cause (read from the changes, not isolated by a run of each): the chain itself changed. ctle2 now carries the
  10 fF a leg of wire from ctle1 (it was in no netlist), and ctle1's emitter nodes carry 0.7 fF more wiring (the
  via landing, the code wires crossing rs0's Metal1): less bandwidth, so at ff_cold more post-cursor for the tap,
  and at ss_hot a CTLE code with more boost won the training's search (its scores near a tie) and left the tap
  nothing to do. The characterisation's own changes of this round gave the same parameter file to the last digit
  at tt and ss_hot on the old tree (the pulse lists at 1e-10 V/V), so they are not the cause.
- Fix: none needed for the rows; the level DAC at its top code at ff_cold is recorded in the README (no room left).

## AMI agreement at ff_cold after the 7-bit trims (the long form)
- Seen: the clean-clone `.ci/run` at 4ff0b3d: ami_agreement 21.88 % at ff_cold (the odd summer: the AMI's eye 169.18 mV
  against the transistor lane's 138.82 mV; 17.04 % at 9b48150, its lane eyes 152.6 / 144.2 mV); 9.39 to 11.80 % at
  the other corners. The lane's eyes at ff_cold fell by 3.2 (even) and 5.4 mV (odd); the model's parameters at ff_cold
  are within 2 % of 9b48150's but for os_v and the trim lists, and the training left tap 14 (12 before).
- Cause: not separated. The changes on the data path: the data slicers' trims carry 180 uA of common mode through
  the preamplifier loads (90 uA before), the os DAC 704 uA through the buffer's loads (512 uA), the error slicer's and
  its dummy's loads are 8 um wide; and the trained tap differs.
- Seen next (a development run, not a mend): `benches/lane.py --dev-dir DIR --tap 12 --model-dir MODEL` with
  SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_VDD/VDDL/CORNER of the ff_cold lane of the clean-clone run at 85e20e2 and
  MODEL its model step's folder (the same codes and alignment but the tap), tree 2c682ed (the same circuit), 4 cores,
  1,353 s wall, 2,687 CPU s, 640 bits compared without error: eyes 149.33 / 142.01 mV (tap 14: 149.36 / 138.82), the
  AMI's 169.71 / 168.92, agreement 17.68 %. So the trained tap (14, where the transistors' odd path wants less) is
  most of the miss; the even eye's 3.2 mV below 9b48150's is the circuit's.
- Cause (the lane's files of the run at 85e20e2 at ff_cold, read by hand: the summers' samples against the AMI's at
  the same instants): the transistors' tap feedback was short in the window's first ns, by about as much as the
  tap DAC's current still lacked there, and the worst instants of both eyes lay at 13 to 15.5 ns, the window's first
  2.5 ns; with those instants left out the two eyes lay far closer (a reading by hand, no figure kept). The tap DAC's current approaches its
  code's value slowly from power-up (benches/blocks/tap_dac_start.sp, `signoff sim benches/blocks.toml
  blk_tap_dac_start --corner tt,ss_hot,ss_cold,ff_cold`, schematic: 17 to 43 % short at 20 ns at code 14, 1.0 to
  5.1 % at 30 ns), and ff_cold's trained tap (14) is the largest of the four corners' (0 to 4 elsewhere).
- Attempt 1 (a bench's fault, not the circuit's or the model's): the lane's window opens at 30 ns from power-up
  (T_OPEN) and its segments are 560 bits long (64 ns), so the window is 33 ns as before. Result (the clean-clone
  `.ci/run` at 0f9b196): ami_agreement 8.90 % at ff_cold (the lane's eyes 163.46 / 156.77 mV, the AMI's 178.01 /
  167.17), 6.56 to 8.32 % at the other corners; met, out of pending. With one segment of 90 ns (47b6646): 6.79 to
  10.21 % (tt the worst). Not modelled still: the summer's output limit.

