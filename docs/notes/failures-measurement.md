# Measurement code, the model and the AMI package: long analyses of design failures

The full text of the entries of docs/failures.md on the project's own measurement code, the C++ model, its
statistical eye and the AMI package, moved here unchanged under each entry's own heading; docs/failures.md keeps each
entry's cause, fix and run in a short note that points here.

## Measurement code (design review of the first lane)

### The lane's own measurement had no test.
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

## The statistical eye without the slicer's own noise
- Seen: the statistical eye and the AMI counted the noise at the summer's input (noise_in_v_rms, the
  characterisation's .noise of the summer with its slicers as loads) and not the slicers' own input-referred
  noise; the jitter entered as 0.3 ps rms from the parameter file, an assumption its header states.
- Fix: the parameter file may give `slicer_noise_v_rms` (the one optional key): the statistical eye and the
  AMI add it in quadrature to sum_k noise_in_v_rms, the time-domain model gives each slicer its own draw a
  decision; rx_stateye prints `assumed_slicer_noise_v_rms`, `slicer_noise_counted` (0 when the file has no
  such key), `noise_at_slicer_v_rms`, `assumed_jitter_s_rms` and a comment line naming the figures they enter
  (the widths, margin, sampling phase, heights, bathtub), and the model bench prints them beside its figures.
  tests/test_model.py: 1 and 2 mV of slicer noise against 1 mV at the summer give the heights of sqrt(2) and
  sqrt(5) mV; 0.1 V of it turns about 16 % of the time-domain decisions.
- Not done: benches/charac.py does not measure or write slicer_noise_v_rms yet (and py/ilink/charac.py's
  reader does not know the key), so no figure counts the slicer's noise yet (`slicer_noise_counted = 0`).

## The model's sampling phase without the stages' excess delay
- Seen: the CTLE, ugbuf and summer fits take the AC magnitude only (py/ilink/fit.py), so the model's chain has
  the phase of those minimum-phase forms and not the transistors' delay beyond it; the lane's summers open widest
  after the model's phase (the entry above: 5.7 to 9.8 ps for the centre of the width).
- Measured (the same ac and noise decks' AC, saved in the clean-clone run at 9b2d03f; schematic): the group
  delay of each stage's measured AC over its fit, 1 to 5 GHz, at the trained codes 57/56: tt ctle1 1.20, ctle2
  1.74, ugbuf 0.24, summer 0.53 ps (3.04 ps in all); ss_cold 2.36, ss_hot 2.82, ff_cold 3.21 ps in all; over the
  64 codes ctle1 -0.58 .. 2.72 and ctle2 -0.57 .. 2.57 ps (the four corners); the constant phase under 1.1
  degrees (a delay, not a polarity). It grows at lower frequencies (tt ctle1 at code 57: 2.21 ps over 0.3 to 1
  GHz, 1.03 over 2 to 5, 1.63 over 6 to 15). So the stages give about 3 ps of the 6 to 10 ps.
- Fix: py/ilink/chaindelay.py measures it in the characterisation (benches/charac.py after the decks, from their
  own tables and fits) and the parameter file carries ctle1_delay_s and ctle2_delay_s (64 codes each),
  buf_delay_s and sum_delay_s. The model's Chain delays the summer's main path by their sum at the codes in use
  (0 when negative: at ff_cold codes 0/0 the sum is -0.64 ps), so the DPI model (the training), rx_stateye's
  pulses and sample_phase_ps, and the AMI library's Init and GetWave all take the one delayed chain, and the lane
  takes the model bench's sample_phase_ps as before (no change to its clock conversion). The four keys are
  optional together in the readers (files from before: no delay, rx_stateye prints chain_delay_counted = 0);
  the model bench fails on a parameter file without them and prints chain_delay_ps, checked against the
  file's sum at the codes. Tests: tests/test_chaindelay.py (known delays recovered with their sign, the other
  ratio's sign, a polarity, garbled and missing tables, each stage's list at its own code, rx_stateye's phase
  moving by the delay), tests/test_modelbench.py, make -C model selftest (18 checks).
- Run: `taskset -c 5,6 signoff sim signoff/ilinkctlerx.toml model --corner tt --out RUNFOLDER` from an export
  (`git archive`) of 04c3b03, schematic: wall 151 s, CPU 273 s (charac_cpu_s 250.6). The parameter file is the
  clean-clone run's to every digit but the four new keys; chain_delay_ps 2.731 at the codes found. The training
  found CTLE 0/7, 0/7 (codes 56/56), os 63, tap 36, trims 31 / 31 / 32, lvl 57 (was 57/56, tap 33, lvl 55; the
  training samples at the delayed main cursor), train_us 6.534 (7.565 in the clean-clone run's model bench at
  tt), margin_1e12_ui 0.4922 (0.5156), sample_phase_ps 346.09 (337.89), eye_height_1e12_mv
  81.50 (136.71), agg_edge_offset_ps 50 (87.5).
- The height's fall is the aggressor grid's, not the delay's: rx_stateye on that parameter file without the
  delays at the new codes gives 130.48 mV at edge 93.75 ps with 16 edges, but 91.77 mV (edge 40.6 ps) with 32
  and 82.92 mV (48.4 ps) with 64; with the delays 81.50 mV at 50 ps for 16, 32 and 64 edges. A delay of 4 model
  steps (3.125 ps) moves sample_phase_ps by exactly 3.125 ps and nothing else. So the 16-edge sweep of the
  statistical eye can miss the worst aggressor edge by 50 mV of height (eye_height_1e12_mv is a stretch row's
  estimate; the margin is the same 0.4922 UI at 16, 32 and 64 edges): not changed here.

## The statistical eye's aggressor edge on a 16-step grid moves the sampling phase
- Seen: rx_stateye sweeps the aggressor's edge offset over one UI in 16 steps (6.25 ps) and takes the worst
  (least margin, then least height); the margin comes on a 1/128 UI grid, so ties are common and the worst edge
  jumps between neighbours of the grid, and the sampling phase (the centre of the open run at that edge) with it.
  On the tt parameter file of the model bench at 04c3b03 without its delay keys, codes 56/56, tap 36, lvl 57
  (`rx_stateye PARAMS --c1 56 --c2 56 --tap 36 --lvl 57 --os 63 --trime 31 --trimo 31 --trimx 32 --edges N`,
  model): 16 edges: edge 93.75 ps, 130.48 mV, sample_phase_ps 340.62; 32: 40.63 ps, 91.77 mV, 345.31; 64:
  48.44 ps, 82.92 mV, 343.75; with the delay keys 50.00 ps, 81.50 mV, 346.09 at 16, 32 and 64 edges. At ss_hot
  (the lane's model bench at 04c3b03, codes 56/56, tap 19, lvl 51) without the delays 16 edges give 348.44 ps and
  64 give 346.09, with them 348.44 at both: with 16 edges the 2.7 ps of delay did not show in the phase there.
  margin_1e12_ui the same at 16 and 64 edges in all these (0.4922, 0.5391).
- Fix: the model bench runs rx_stateye with --edges 64 (1.56 ps; 7.8 s of one core against 2.3 s at 16):
  benches/model.py AGG_EDGES. A finer sweep can only find an equal or worse alignment, so eye_height_1e12_mv and
  margin_1e12_ui of the next sign-off run may be lower than the table's; the lane's aggressor takes the edge
  found.
- Run: `taskset -c 5,6 signoff sim signoff/ilinkctlerx.toml model --corner tt --out RUNFOLDER` from an export of
  2f6a057 (which also holds the error slicer's threshold characterisation and slicer_noise_v_rms of eff24fa and
  e87dfc1, so not a comparison of the edges alone), schematic: wall 375 s, CPU 362 s; train_us 6.342, CTLE 56/56,
  tap 33, lvl 57, margin_1e12_ui 0.4922, eye_height_1e12_mv 73.91 at edge 53.125 ps (slicer noise counted,
  2.22 mV rms at the slicer), sample_phase_ps 346.09, chain_delay_ps 2.731.

## The AMI package from its own defaults and on bad inputs

### Bad inputs crashed or ran without bound.
- **Bad inputs crashed or ran without bound.** A sample interval of 1e-30 s passed the integer check (1e20
  samples a bit) and died of SIGFPE in the statistical eye; 1e308 in the impulse returned 1 with
  eye_height_pd_mv nan; a parameter file of /dev/zero was still being read after 10 s (the reader read the whole
  stream); an impulse of 2^18 samples at 32 a bit with one aggressor took 11.3 CPU s (a noise floor under a
  lossy pulse, the tt file of 8beda61's run), and the 1e7 x 65 rows allowed
  would have run for hours; the bit-time message printed "0.000000 s". Fix: the sample interval bounded to UI/1024
  .. UI/2 before anything is divided by it; every impulse sample finite and within 1 kV a sample interval, the
  pulses and the eye finite; the work (row x internal steps x (1 + agg_edges x aggressors)) at most 1e6, about
  10 s of one core; model/params.cpp reads at most 4 MiB, lines of at most 1 MiB, no NUL byte, not empty (the
  model's results on good input unchanged: rx_stateye and rx_run byte-identical against 8beda61's on the tt file
  and the stand-in); times in ps. tests/test_ami_package.py::test_bad_input_fails_quickly_with_a_message (25
  cases, each under a second).

## The lane's AMI comparison at ss_hot on the codes trained after the logic's repairs: no value (not fixed)
- Seen: in the clean-clone `.ci/run` at 0ac77a2 (ctle1 extracted, the rest schematic) the lane at ss_hot ran
  on new codes (CTLE 0/7, 0/7, os 62, tap 18, trims 33 / 34 / 34, lvl 51; at 8beda61 tap 0) with 0 errors in
  576 bits, eyes 213.5 / 215.6 mV, and printed no ami_eye_error_pct: "segment 0 has no AMI comparison
  (failed: the AMI's samples (parity 1) do not follow the PRBS (best agreement 0.76))", so ami_agreement has
  no value at ss_hot.
- Localised, on that run's saved segment 0 (its pad waveform and model folder, the lane's own
  analyse_segment called from a script outside the project, core 7): the library of 8beda61 (before the AMI
  package's changes) fails the same way, so the package's repairs are not the cause. With only the tap code
  changed the comparison runs: tap 0, 9 and 27 give 4.3, 3.6 and 6.3 % (eyes 207 to 236 mV); os 63 instead of
  62 gives 3.7 %; trimo 32 instead of 34 still fails. So at exactly these codes the AMI's odd samples (or the
  comparison's alignment of them in py/ilink/amicmp.py split_eyes) go wrong on this waveform. The corner's
  dfe_loop_s (48.74 ps) is shorter than its slicer_ckq_s (48.82 ps), which clamps the model's feedback time
  constant to its floor: a suspect, not shown to be the cause.
- Not fixed in the session's time: ami_agreement stays pending with this reason (tt 6.53, ss_cold 5.74,
  ff_cold 7.60 %). Next: print the AMI's odd decisions against the PRBS at tap 18 and see whether the model's
  feedback or amicmp's parity split is wrong.
- Seen further (the same saved segment, the AMI's GetWave output read at its own instants, a script outside
  the project): AMI_Init there gives a 143.5 mV eye at 1e-12 and its sampling phase 350 ps; the even
  samples follow the PRBS at lag 4 (0.976: 3 wrong, at 22.95, 25.95 and 28.95 ns, 3 ns apart), the odd ones
  best at lag 3 (0.776), their wrong samples 130 to 200 mV from the threshold, spread from 20 to 45 ns. So
  the odd summer's samples are large and wrong rather than small: not the threshold, not the tap's 15 mV.
  The odd samples' agreement by lag: 0.776 at lag 3, 0.712 at lag 4, 0.46 to 0.54 at the others: they
  follow neither bit alone. Next: the model's odd path in GetWave at these codes (its feedback's timing,
  dfe_loop_s under slicer_ckq_s at this corner), against the lane's odd summer on the same bits.

## ami_agreement at ss_hot: the comparison's rounding at exactly half a UI (fixed)
- Cause: AMI_Init's statistical-eye centre lies on a UI/64 grid; at ss_hot's trained codes it lands on
  exactly 350.000 ps, so the AMI's sampling instants sit exactly half a UI after the bit boundaries, and
  `np.round((ts - t_data0) / ui)` in amicmp's scoring gave each instant one of the two neighbouring bits by
  the rounding noise of its time: the odd subset was scored against two interleaved bit sequences ("follow
  the PRBS at 0.76", the entry above). The codes that ran (tap 0, 9, 27, os 63) had moved Init's phase off
  350.000 ps. lanemeas.summer_eye rounded the same way (ss_hot's lane phase, 348.05 ps, is 2 ps from it).
- Fix (8255698): lanemeas.bit_index takes the instants' common phase (their circular mean on the bit grid)
  out before rounding, so every instant of a summer or an AMI subset takes the same neighbour (at exactly
  +0.5 UI, the bit before); both scorings go through it; tests place instants at exactly half a UI with
  1e-22 s of rounding noise of either sign (they fail with the old rounding).
- Run: `taskset -c 6,7 signoff sim signoff/ilinkctlerx.toml lane --corner ss_hot` at 8255698 (schematic, ctle1
  extracted; the machine loaded by three other jobs): the same codes as the clean-clone run at 0ac77a2 (CTLE
  0/7, 0/7, os 62, tap 18, trims 33 / 34 / 34, lvl 51) and the same lane figures (0 errors in 576 bits, eyes
  213.51 / 215.64 mV, 0.779 / 0.765 UI, error slicer 95.7 %); the AMI comparison now runs on both segments:
  AMI eyes 226.05 / 228.77 mV, **ami_eye_error_pct 6.09 %** (model against transistors). 7.64 CPU s a bit
  (5,958 CPU s, 3,239 s wall) on the loaded machine. The row leaves the pending list.
