# The offset bench: long analyses of design failures

The full text of the entries of docs/failures.md on the offset bench (benches/offset.sh, benches/offset.sp) and the
offset rows over mismatch, moved here unchanged under each entry's own heading; docs/failures.md keeps each entry's
cause, fix and run in a short note that points here.

## Offset bench: a full .nodeset gives the operating point at mid codes, not after a code step
- Seen (tt, sample 1, schematic, ngspice-45 on one core, uncommitted tree on top of f66581a, scratch decks on the offset
  bench's netlist): a .nodeset of every node taken from the end of a 20 ns transient from ramped supplies (static clocks,
  mid codes) gives the DC operating point by plain Newton in 21 iterations (the latches in the state the transient left:
  m = v(ite_p) - v(ite_n) = -30.2529 mV, against -30.2557 mV at the symmetric point that gmin stepping finds for this
  sample). The same op after one code step (os 64 to 65, one `alter`) fails Newton and falls into gmin and source
  stepping, which fail; a DC sweep that moves the code pins from mid code to the target code (a homotopy) follows a
  single bit but fails where bits 0 and 4 switch together, with steps of 2 % of vddl; with KLU a .nodeset on a node
  that only voltage sources touch (the pad source's common mode) is refused ("KLU mode cannot create a new element").
  The transient after the settling pass was 6 mV of m away from DC at 20 ns: the HBTs' self-heating (node t, some
  15 K short of its DC rise in ctle1's pair) settles over tens of ns.
- Cause: each code step switches DAC sinks, a jump that Newton's method from the old point does not follow (the entry
  on per-code operating points above); the self-heating nodes make a transient slow to reach DC.
- Fix: the offset bench is a command (benches/offset.sh), three ngspice runs of benches/offset.sp a sample on the
  same netlist: a 20 ns settling transient writes every node (wrnodev); the DC operating point at mid codes from that
  .nodeset gives the gains and pretrim figures; the offset loop runs on one transient from that point (alter, resume
  3 ns, read m; a code already decided is not simulated again); the codes found settle 15 ns and every node is written
  again; the DC operating point at the codes found, from that .nodeset, gives the trimmed figures. Transient against
  DC after a code step (os 64 to 65): 5 uV of m at 2 ns, 10 uV at 4 ns, 3 uV at 20 ns (the self-heating tail), a
  code step being 377 uV of m. Run: `taskset -c 4 bash benches/offset.sh` (from the project root) on signoff's tt_sample_1
  header and netlist (settle 12 s, loop 82 s, final 5 s; 30 steps simulated, 10 from the cache; trimmed_mv 1.062 by DC,
  1.056 from the transient), uncommitted tree on top of f66581a, schematic.
- Seen with it, not fixed (design, not bench): tt sample 1 has pretrim_mv = 108.4 (gain from the pads to the trim
  nodes 0.285 V/V); os_dac railed at code 0 on both slicers (dac_rails = 2), and the trims brought it to 1.06 mV.

## Offset over mismatch: the first 30-sample run
- **Attempt 1: one sample of 30 left 7.27 mV after trim.** Run: the clean-clone `.ci/run` at 4b8cca5
  (`signoff run`, offset bench, 30 fixed-seed mismatch samples at tt, schematic). 28 samples ended at
  0.40 to 2.69 mV at the pads; sample 3 gave no value (its transient aborted: not yet looked into); sample 15 at 7.27 mV (the odd slicer), over the specification's 6 mV. Its
  offsets before trim were 86 (even), 139 (odd) and 85 mV (error), referred to the pads through a DC gain
  of about 0.28 from the pads to the slicers' trim nodes; os ran to code 0 on both data slicers and the odd
  trim to code 0: the offset is beyond os_dac's range. Pretrim offsets over the 30 samples: 18 to 139 mV at
  the pads, far more than the first lane's blocks suggested. Cause not yet separated: the candidates are
  the new lv NMOS DACs (the trim and level DACs' current sources mismatch into the slicer's preamplifier
  loads; os_dac's into the buffer's), and the CTLE's low DC gain, which refers every later offset to the
  pads at three to four times its size. Next: the mismatch of each block alone (its bench with samples),
  then a wider os range or larger DAC devices.

## Offset bench: sample 3's settling transient aborted
- Seen: `signoff sim signoff/ilinkctlerx.toml offset --corner tt --samples 3 -j 2` (schematic, uncommitted tree on
  top of 015dded): samples 1 and 2 trimmed, sample 3 gave no value: pass 1 (the 20 ns settling transient from ramped
  supplies, KLU, 100 ps step limit) stopped at 8.53 ns with "Timestep too small ... trouble with
  xdfe.xlvl.xqref" after "The temperature limiting function received NaN": a NaN in the self-heating node of
  lvl_dac's reference HBT in a Newton iteration while vb came up (0.75 V of its 1.04 V at that instant).
- Cause: numerical, not the circuit: the same deck of the same sample (a copy of the run's files) ran through with
  the sparse solver, with a step limit of 20 ps or 50 ps, with trapezoidal integration or with gmin = 1e-10, each
  change alone.
- Fix: benches/offset.sh runs a pass whose log says "timestep too small" once more, whole, with
  -D offset_robust=1 (benches/offset.sp: 20 ps step limit on the transients, pass 1 on the sparse solver); a second
  failure, or any other, still exits 1, and offset_retries counts the reruns. The figures come from pass 2's and
  pass 3's DC operating points (Newton from the settled node set), so the retried settle does not move them.
  Checked with a stand-in ngspice that always reports a collapsed step (one rerun, then exit 1) and one that exits 1
  (no rerun, exit 1). Run: benches/offset.sh by hand on that run's sample-3 header and netlist, core 2: settle
  retried (61 s), pretrim 19.48 mV, trimmed 0.41 mV, offset_retries = 1; uncommitted tree on top of 015dded,
  schematic. In the 30-sample run of attempt 2 below (other DAC sizes, so another numerical path) no pass needed it.

## Offset over mismatch: attempt 2 (offset_trimmed row), the DACs' ranges
- **Where the pretrim offset comes from.** The kit's HBT mismatch is one area factor a device, qarea =
  agauss(1, 0.1) whatever Nx (the hbt mismatch library): 10 % of Is (2.4 mV of Vbe at a fixed current, measured
  over 40 devices) and, through the emitter resistance that scales with it, more at high current; rppd's is about
  1.5 %/sqrt(area in um2) (0.42 % at 6 x 2 um, measured). DC operating points at mid codes with mismatch in one
  block only (mm_ok = 0 on every other block's kit devices, scratch copies of the bench's netlist, 4 to 6 seeds a
  block, tt) gave, rms at the pads: ctle1 16 mV, ctle2 22 mV, ugbuf 21 mV (common to the three slicers), dfe_sum
  19 to 27 mV (each summer: its path's slicers), slicer 7 to 16 mV (each slicer), and under 1 mV each from os_dac,
  trim_dac, lvl_dac, rx_term and bias (the error slicer keeps its 2.0 mV without mismatch). The lv NMOS DACs are
  not the cause; the HBT pairs at 1 to 2.5 mA and the split tails (one per side, 0.15 V across RE) of the CTLE
  stages and the summer are, referred to the pads through a DC gain of 0.43 (pads to buffer output).
- **What each DAC must cover** (the same 30 draws, signed, from the same DC operating points with all blocks'
  mismatch, 29 samples; sample 3 from its retried run): os_dac cancels the mean of the even and odd slicers'
  offsets, 53.5 mV rms and 113 mV at most at the pads (sample 15), against a range of +-84 mV; each trim takes
  what is left on its slicer, 16.5 mV rms (data slicers, 35 mV at most) and 20.6 mV rms (error slicer, 40 mV at
  most, sample 17), against +-44 mV. Sample 15 railed os; sample 17's error slicer sat at 90 % of its trim range.
- Fix: os_dac 400 uA steered (was 200 uA): +-72 mV at the buffer's output, +-168 mV at the pads (3.1 sigma of the
  os target), 2.6 mV a step; trim_dac 90 uA (was 60 uA): +-35 mV at the slicer's input, +-65 mV at the pads (3.2
  sigma of the error slicer's share, 3.9 of a data slicer's), 2.0 mV a step. The code widths are unchanged, and so
  are the instance counts (unit length and switch width follow the current), so the 30 samples are the same draws.
  Cost: about 0.56 mW (os_dac) and 3 x 0.11 mW (trims) from vcc, 0.09 pJ/bit.
- Result: `signoff sim signoff/ilinkctlerx.toml offset --corner tt --samples 30 -j 2` (cores 2 and 3, 31 min
  wall, schematic, uncommitted tree on top of 9bbc3dc, which is 015dded and a commit of the model's files only):
  trimmed 0.58 to 2.26 mV (sample 12, error slicer), pretrim 17.7 to 139.8 mV, dac_rails 0 in every sample, os
  codes 21 to 101, trim codes 13 to 49, no pass rerun. The per-sample table is in os_dac's notes.
- **Not in the figure, and not small: the master latch.** The bench decides on the preamplifier's output (the
  trim nodes); its header leaves out the master's input pair and hold pair as divided by the preamplifier's gain,
  but that gain is about 0.5, so they are multiplied. Seen: the DC operating point at the codes the loop found, with
  the master tracking (clock held, even and error slicers; the odd slicer's master holds under that clock), in 13
  of the 30 samples of the run above (scratch copies of pass 3, core 3): the threshold at the master's nodes
  (mp - mn against the pad input) lies 16.7 mV rms (even) and 14.6 mV rms (error) from the trimmed one, 33 mV
  at most (sample 17, even), where the trimmed figure was under 2.3 mV. Cause: the kit's 10 % area mismatch of the
  master's undegenerated input pair (0.125 mA a device) and of its loads, at the trim nodes, 0.28 V/V from the pads.
  Not fixed: the chip's loop trims on real decisions, which include it (and the hold pair's, not measured here), so
  the trims need that much more range (the error slicer's share would be about 25 mV rms, the +-65 mV range 2.6
  sigma of it), and the bench should decide on the master's state: the odd slicer needs the other clock level
  for that, with its own operating points. The row's figure stands as the preamplifier's threshold until then.

## Offset bench: the figure was the preamplifier's, not the slicer's decision
- Seen: the offset bench decided on, and measured at, each slicer's preamplifier outputs (the trim nodes); the
  slicer's decision is the state of its master latch at the clock edge, and the master's own input pair and loads
  were left out. At the codes the loop had found (attempt 2 above), the tracking masters' thresholds lay 16.7 mV rms
  (even) and 14.6 mV rms (error) from the trimmed figure, 33 mV at most. The odd slicer's master holds under the
  bench's static clock (its clock pins are swapped in the dfe), so it was not measured at all.
- Cause: the bench's design (a decision on a node that follows the input whatever the clock does), not the circuit.
- Fix (benches/offset.sp and benches/offset.sh): each slicer's threshold is the pad input at which its TRACKING
  master's nodes cross (m = v(mp) - v(mn) = 0), with its clock held at its tracking level: ck_p low for the even
  and error slicers, ck_p high for the odd slicer, each level an operating point from its own settling pass's
  .nodeset (seven ngspice runs a sample: settle, pretrim and trimmed at each level, and the loop). The threshold is
  found by secant steps of DC operating points from 0 and -m(0)/g, to 5 uV (the master is a limiter, so -m(0)/g is
  not the crossing when the offset is large). The offset loop's up/down counters run on the sign of the
  same masters' m at zero input, on one transient whose clock sources change level between the jobs (os on the
  even slicer at ck 0, os on the odd slicer and the odd trim at ck 1, the even and error trims at ck 0; each trim
  sinks into its own slicer only, so the order does not change the codes), two 3 ns steps after each change before
  the next decision; the loop's node sets for the trimmed passes are written at both levels. The preamplifier's
  figures are still printed (preamp_*), for comparison. The retry of a collapsed time step is kept; a master whose
  gain from the pads is not positive, a secant that leaves +-0.4 V or does not converge in 12 steps, and any missing
  figure end the run with exit 1.
- Also fixed: benches/offset.sh's figure reader failed inside command substitutions, which do not inherit set -e:
  a missing figure printed an empty value and the bench went on to exit 0. Each substitution that reads a figure
  now ends in `|| exit 1`. Checked with a stand-in ngspice that prints each pass's figures: the worst of three taken
  in every order (1 2 3, 3 2 1, 2 3.5 1, 10.5 9 2), and one dropped figure of each pass (eight names, a garbled
  value too) exits 1 naming it; the stand-in also checks that the gains reach the loop and trimmed passes.
- Seen with it (numerical): at a change of clock level (a step of the bench's clock sources) the loop's transient
  lost its time step at lvl_dac's reference HBT ("The temperature limiting function received NaN", as in the
  settling pass of sample 3 before) in tt samples 2 and 3 (sample 2 at the first change, 18 ns; sample 3 at the
  second, 60 ns, as the codes found say) with 4 pF a leg on the clock nodes (a 100 ps time constant with the 25 ohm;
  without them sample 15 failed the same way at its second change, 63 ns, its retry too, and passed with them). The retry (20 ps step, sparse solver) ran both through; a sample so retried took
  7.6 min in place of 3.7 (samples 2 and 1 of the run below). Not fixed: a slower change of level (a ramp of the sources, which an `alter` of a
  DC value is not) was not tried.
- Speed: KLU in every pass (the sparse solver on the retry): KLU refuses a .nodeset on the pads' common-mode node
  cmi, which only voltage sources touch, so that node is left out of the node sets; on sample 15's loop pass KLU and
  the sparse solver gave the same codes and readings to six digits (110 s against 165 s).
- Result (partial): `signoff sim signoff/ilinkctlerx.toml offset --corner tt --samples 30 -j 2` (cores 2 and 3,
  schematic, uncommitted tree on top of 9bbc3dc), 15 samples with figures after 37 min, when this was written:
  trimmed 0.59 to 2.03 mV (worst sample 12, even slicer) against the 6 mV asked for, so not a third failed attempt
  of the offset_trimmed row on these samples; pretrim at the masters 21.7 to 128.9 mV (sample 1, odd); no DAC
  railed, but trim codes reach 4 (sample 13, even) and 54 (sample 13, odd) of 0 to 63. Samples 8, 14 and 17
  gave NO figure: their loop pass lost its time step after a change of clock level on the first run (KLU, 100 ps)
  and on the retry (sparse, 20 ps); sample 17 had run through by hand on the sparse solver with the 100 ps step
  (trimmed 1.15 mV). So the row has no 30-sample figure from this bench yet. Next: a ramped change of clock level
  in pass 3 (or the loop's jobs split by clock level into transients of their own), then the 30 samples again.
  The per-sample table is in os_dac's notes.

## Offset bench: the loop as DC operating points (attempt), then the loop in three transients at one clock level each
- Asked: the offset bench in at most 60 CPU s a sample with 30 of 30 samples giving a value, from DC
  operating points only: the slicers' preamplifiers and master input pairs are always on, so each
  threshold is a DC one, and the loop's counter steps could be DC points, each from the previous
  solution, with no transient and no change of clock level.
- Tried (ngspice-45 on one core; scratch decks outside the repository on signoff's tt sample 2 header
  and the offset netlist it wrote from the tree on top of fc3e3a3, parents/dfe.sp as committed;
  schematic):
  - ngspice's `op` starts each operating point afresh (every junction from its own start value), so
    "from the previous solution" exists only inside one DC sweep. One `dc` sweep of a dummy source,
    paused after each segment of points (`stop after 1`, then `step N`), with the bench's sources
    B-sources of the sweep's count and of bench levels altered between segments, does give every point
    from the previous one. Each pause costs about 0.37 CPU s whatever the point (ngspice re-evaluates
    the kit HBT models' `temper` expressions at every resume); a Newton iteration about 5 ms.
  - The supplies, reference and clocks riding up from 0 over 20 points of the sweep (no transient, no
    .nodeset) reached the ck 0 operating point at mid codes, and the DC thresholds agreed with the
    bench's: sample 2 even 20.73 mV, error 28.29 mV at the pads (20.7 and 28.3 in os_dac's notes),
    3 to 6 secant points each. The readings of m carry a few uV of Newton tolerance (reltol 1e-3; with
    1e-5 the rise failed at its first point), so the secant stopped at 20 uV at the pads.
  - A code step does not follow by continuation: one os LSB (d0 to vddl at once) failed Newton, then
    gmin and source stepping and ngspice's transient op (7 to 25 s lost each time); the pin ramped in
    0.1 V steps passed for d0 and d3 (up to 16 iterations at the inverter's threshold) but not for d4
    (a thermometer bit), not in 25 mV steps either (0.600 -> 0.625 V); bits switched one after the
    other (6 points each) and bits switched at the bottom of a dip of vddl to 10 % failed alike.
  - A fresh sweep (supplies from 0) at each new code: chain 1 (ck 0: pretrim even and error, the even
    os phase: os_e 56 in 11 windows, 6 sweeps) ran through in 23 to 43 CPU s, but the rise is not
    reliable. At ck 1 it fails where the held even and error masters' loop gain passes 1 (60 to 65 % of
    the supplies, with 20 or 60 points, with +0.2 V at the pads); a move of the clock from ck 0 to ck 1
    at full supply (30 or 60 points, +0.2 V at the pads) passed at os 64 and failed at the crossing at
    os 72; rises at ck 0 over 15 os codes (0 to 126) failed 12 of 15, and 4 of 4 in another order (the
    first point's gmin stepping at zero supply lands in different states); 20 or 100 uA drawn from
    each slicer's q_n during the rise (a stated decision for the held slaves) did not make it reliable.
- Cause: the latches a static clock holds are bistable, and a DC continuation through their pitchfork
  (as the supplies or the clock come up) or through a DAC's switching (as a code pin moves) needs
  steps that this netlist's PSP and HICUM devices do not take reliably; in a transient the node
  capacitances do that. No DC-only bench with a value in every sample was found, so the loop stays on
  transients.
- Fix taken instead (benches/offset.sp pass 3, benches/offset.sh; a03dc57, 6607e87, 32a50d9): the loop in
  three transients, each at one clock level from that level's settled node set, so no run changes the
  clock level (the step of the clock sources was where six samples of the clean-clone run lost their
  time step, their rerun too): part A (ck 0) the even os phase; part B (ck 1) the odd os phase from
  os_e, os to the midpoint, the odd trim; part C (ck 0) the even and error trims. Each trimmed pass
  starts from its level's part (the other level's trims at mid code there: each trim DAC sinks into
  its own slicer only). The counters follow rtl/rx_updn.sv: the code moves by the step it had in the
  window that halves it, the settling window's move is taken, RAILN windows before a rail, the even
  phase's flip of the os direction at its first rail (the old emulation halved first and stopped
  before the last move, so its end codes were one LSB off the logic's: about 2 mV of trim at the
  pads). After an os change outside a window (os_e, the midpoint) 8 steps (24 ns) pass before the next
  decision: with 2, the self-heating tail of sample 5's 28-code os step left the even trim one code
  off (29, trimmed -3.62 mV; 30 and -1.62 mV with 8). The trimmed passes take Newton's method from the
  node set or fail at once (no gmin or source stepping; a pass that falls to ngspice's transient op
  fails), and only a transient's pass is rerun after a collapsed time step.
  tests/test_offset_bench.py runs benches/offset.sh on a stand-in ngspice: the nine passes in order,
  the codes handed from part to part and to the trimmed passes, the worst of three in every order, a
  railed even os phase (no trims, the figures at the codes as they stand, loop_status 1), the rerun of a
  transient pass and none of an operating-point pass, and a missing, garbled or failed pass or a
  transient op failing the bench.
- Result (benches/offset.sh by hand, the committed bench as of 32a50d9 (samples 1 to 7 without the
  last commit's rerun rule), on signoff's tt header with seeds 1 to 26 and the offset netlist written
  from the tree on top of fc3e3a3 (parents/dfe.sp and blocks/slicer.sp as committed), core 4, one
  sample after the other; schematic): 24 of 26 samples gave a value; samples 27 to 30 were not run
  (the session's end). Trimmed 0.86 to 2.78 mV at the pads (worst sample 12), pretrim 21.7 to
  137.7 mV (worst sample 21); os codes 22 to 103, trims 4 to 57 (even 4 to 50, odd 14 to 57, error
  4 to 49), no counter railed, loop_status 0 and no rerun in every sample with a value. CPU a sample
  (those with a value) 126 s mean, 182 s worst (99 s the least): not the 60 s asked for. Sample 7 gave
  no value: its ck 1 trimmed pass found no operating point from part B's node set (a NaN in an HBT's
  self-heating at Newton's first step; the same without the self-heating nodes in the node set), and
  its rerun then spent 9 minutes in gmin stepping (since 32a50d9 an operating-point pass is not rerun
  and fails in seconds). Sample 8 gave no value because benches/offset.sh was edited while that run
  read it (bash: syntax error), not because of the circuit. Against os_dac's table of the old bench
  (tree on top of 9bbc3dc): the pretrim figures agree to 0.1 mV (same DC pass); the trimmed ones
  differ by up to about one trim LSB (2.0 mV at the pads: sample 5, even trim 29 -> 30 moves the
  threshold from -3.62 to -1.62 mV) because the end codes are now the logic's; samples 14 and 17, which
  the old bench lost at a change of clock level, gave 0.86 and 1.68 mV.
- Open: the CPU a sample (the nine ngspice runs: settle 6 to 16 s and pretrim 5 to 15 s at each level,
  loop parts 15 to 50 s, trimmed 3 to 8 s); the trimmed pass that finds no operating point from its
  node set (sample 7).

## Offset bench: the error slicer's trim range (samples 19 and 28 railed); its trim DAC at 160 uA
- Seen: the clean-clone runs at 40214a4 and 9b2d03f (offset, 30 tt samples, schematic): samples 19 and 28 trimmed to
  20.8 and 12.0 mV with the error slicer's trim DAC at code 0 and 63 (the entry of the run at 40214a4 above).
- Measured (from the printed codes and figures of the run at 9b2d03f, no new simulation): over the 27 samples that
  did not rail, the error slicer's trim moves its threshold by 1.99 mV a code at the pads (fitted on the trimmed
  figures against the two slicers' pretrim figures and trim codes, 1.1 mV rms residual); what its trim has to take
  (its pretrim offset less the os correction and the even slicer's residual) spread from -82.0 mV (sample 19) to
  +73.6 mV (sample 28) over the 29 samples with figures, mean -9.3 mV, sigma 33.2 mV, against +-64 mV of range.
- Cause: the error slicer's preamplifier (1.6 mA, rdg 300 ohm, rlp 120 ohm, for the level DAC) turns the same 90 uA
  into about +-34 mV at its input (block bench, below) and its offset spread is larger than a data slicer's (a likely
  reason, not measured: the master's own offset reaches the summer through a preamplifier gain of about 0.33 against
  0.52).
- Fix (e87dfc1): trim_dac's full-scale current is an instance parameter, ifs (default 90 uA: the even and odd trims
  unchanged); parents/dfe.sp's error slicer trim is `xtrx trimx0 trimx1 trimx2 trimx3 trimx4 trimx5 itx_p itx_n vb
  vddl vcc vss trim_dac ifs=160u`: the mean plus 3 sigma and 1.3 times the worst sample; the reason in trim_dac's
  header and docs/notes/trim_dac.md. benches/blocks/trim_dac.sp benches both instances (instance x into the error
  slicer with lvl_dac at mid code). Runs: `taskset -c 2 signoff sim benches/blocks.toml blk_trim_dac --corner C --out
  <run folder>`, C = tt, ss_hot, ss_cold, ff_cold, core 2, 124, 199, 112 and 254 s of wall (CPU the same within 3 %),
  the tree just before e87dfc1 (that commit's netlist and deck), schematic: instance x -61.0 / +57.3 mV at the error
  slicer's input at tt, -53.5 / +49.6 mV at ss_cold (the smallest), monotonic, DNL at most 0.11 LSB, device voltages
  within the kit's limits; instance d reads as before. A first version of the two-instance deck, with a bias block
  for each instance, lost its step transient's time step at 53 ps in the second bias block's xq1 (tt): the deck
  now has one bias block for both, as the dfe has.
- Result, samples 19 and 28 by hand (benches/offset.sh of e87dfc1 copied to the run folder, on signoff's tt header with
  seeds 19 and 28 and the offset netlist signoff wrote from the tree before e87dfc1, core 2, schematic): sample 19 error
  trim code 7, trimmed 2.13 mV (all three slicers), 112 CPU s; sample 28 error trim code 54, trimmed 2.87 mV, 105 CPU s.

## Offset bench: a rerun pass printed its first try's message (sample 23 counted as giving no value)
- Seen: the clean-clone run at 40214a4 (and 9b2d03f): sample 23's settling pass at ck 1 collapsed its time step at
  9.08 ns, ran again with the 20 ps step limit and gave figures (trimmed 2.15 mV, offset_retries = 1), but signoff
  counted the sample as giving no value: the bench had printed the first try's "doAnalyses: TRAN: Timestep too small"
  line before the rerun, and signoff takes a simulator message in a command's output as the run's failure.
- Fix (e87dfc1, benches/offset.sh): a rerun pass prints only its own outcome ("offset: NAME took N s (its second
  try ...)"); the first try's messages go to NAME.trap.txt beside its log NAME.trap.log, and are printed only when
  the rerun fails as well, together with the rerun's own failure (exit 1). tests/test_offset_bench.py: a rerun pass
  leaves no simulator message in the output and its figures are used, the first try kept in its files; a bench with
  no rerun prints none and leaves no trap file; both tries failing fails, printing both tries' messages; a rerun that
  misses a figure fails.
- Result: with the error slicer's 160 uA trim (the entry above) sample 23's settling pass no longer collapses (by hand,
  as above, and in the 30-sample run below: no rerun, trimmed 2.15 mV). In the 30-sample run below sample 20's
  settling pass at ck 1 collapsed its step at 8.98 ns (lvl_dac's xqref, the same as before), ran again and gave
  figures (trimmed 3.12 mV, offset_retries = 1), its output naming only "settle1 took 27 s (its second try ...)":
  signoff counted it.

## Offset bench: sample 7's trimmed pass at ck 1 (no operating point): localised to os_dac's code at ck 1, not fixed
- Seen: sample 7 gives no value in every run since the loop's three transients (its ck 1 trimmed pass: "The
  temperature limiting function received NaN" at Newton's first step, then ngspice's transient op fails, at each of
  the 12 secant steps). Again by hand with the 160 uA error trim (as in the entry above, seed 7, core 2): the loop's
  codes os 90, odd trim 13, even trim 50, error trim 45; final0 (ck 0, os 90) converges (even and error trimmed
  2.18 and 2.56 mV), final1 fails; 177 CPU s.
- Measured (one-operating-point decks on that sample's files: signoff's header, its netlist, parents/dfe.sp, a node
  set, benches/offset.sp's circuit; ck 1, pads at 0, KLU, Newton only as in pass 4; scratch decks outside the
  repository, core 2, 2 to 14 s each):
  - from the loop's ck 1 node set at its own codes: no operating point; the same with the sparse solver (210 s),
    with itl1 = 1000, with the pads at -2 mV, with the tap DACs' nodes, the thermal nodes or the CTLE's capacitor nodes
    left out or taken from the settling pass; leaving out any one block's nodes (each of the 20 groups) does not help;
    leaving out the top-level analog nodes (bias, pads, clock, the blocks' outputs) removes the NaN message but not
    the failure. So the NaN is not the cause by itself.
  - from the settling pass's ck 1 node set at mid codes: converges (as the pretrim pass does); with os 90 alone or the
    odd trim 13 alone (the DACs' own nodes left at mid code): fails; with the odd trim at 13 and that DAC's nodes from
    the loop's node set (os at mid code): converges; with os 90 and os_dac's nodes from the loop's node set: fails.
  - from the loop's node set with os_dac's nodes from the settling pass and os at mid code (the odd trim at 13):
    converges.
  So in this sample at ck 1 Newton finds no operating point once os_dac is at code 90, from every start tried, while
  at ck 0 the same code converges, and at ck 1 mid code converges from both node sets. (An earlier finding at ss_hot,
  the entry on the characterisation without the whole-circuit nodeset: plain Newton failed as soon as os_dac sat at
  ugbuf's outputs.)
- Cause: not found. Not tried: the codes next to 90 (89, 91), which would tell a property of code 90 (its
  thermometer element t5's switch) from one of the circuit near that offset; a newer ngspice.
- Not fixed: the offset row's sample 7 stays without a value; no limit or solver setting was eased for it.

## Offset row with the error slicer's 160 uA trim: the 30-sample run (29 of 30 give a value)
- Run: `taskset -c 2 signoff sim signoff/ilinkctlerx.toml offset --corner tt --out <run folder>`, committed tree at
  e87dfc1 (no file of the bench's netlist uncommitted), schematic, core 2: 4014 s of wall, 3978 CPU s (user).
- Seen: signoff counts 29 of 30 samples (the row "not measured: 1 of 30 runs gave no value", sample 7, the entry
  above). Trimmed (the worst of the three slicers, at the pads) 1.04 to 3.89 mV over the 29 (worst sample 29, its
  error slicer), every one under the 6 mV asked for; samples 19 and 28 now 2.13 and 2.87 mV. Trim codes: error 7 to
  54, even 5 to 50, odd 14 to 57; no counter railed (loop_status 0 in all 29). The error slicer's trimmed figure is
  now the largest in most samples (0.47 to 3.89 mV; it was 0.5 to 2.4 mV with 2.0 mV steps), as its step is 3.5 mV
  at the pads. One rerun (sample 20's settling pass at ck 1), counted. CPU a sample (the bench's cpu_s) 103 to 168 s,
  132 s mean (sample 7 fails at its last pass, before the bench prints its CPU).
- Open: sample 7 (the entry above), so the row's 30 of 30 is not met; the CPU a sample (132 s against the 60 s
  asked for in an earlier attempt).

## Offset bench: sample 7's trimmed pass at ck 1 gives its figure from a second start (pass 5); the cause narrowed
- Seen: tt sample 7's trimmed pass at ck 1 (os 90, odd trim 13, the other trims at mid code) found no operating point
  from the loop's ck 1 node set (the entry "sample 7's trimmed pass at ck 1" above; the 30-sample run at e87dfc1).
- Runs (sample 7's files of that 30-sample run, copied: signoff's tt header with seed 7 and its netlist; scratch decks
  outside the repository with benches/offset.sp's circuit; core 2 or 3, 2 to 55 CPU s each; schematic):
  - ngspice's own report of the first try: Newton's first step gives NaN in every node (the "temperature limiting
    function received NaN" message; the transient op then names xbias.xq1, the bias block's HBT, and a singular
    matrix at the summer's xrcs_p); the NaN is where Newton lands, not a device at a state of its own.
  - pass 4 at ck 1 from the settling pass's node set (mid codes) with os alone changed: converges at 64 (odd -30.4 mV),
    fails at 66, 68, 80, 89, 91: not a property of code 90 or of one thermometer element; any os change
    from a node set at another code fails here (the header's "a code step is a jump Newton does not follow").
  - a transient from the loop's ck 1 end state (its wrnodev lines as .ic, uic) at the same codes, then pass 4 from
    that transient's node set: converges after 60 ns (trimmed odd 1.380 mV, signed -1.380) and after 300 ns (the same
    to six digits). At ck 0 (the codes found, os 90) the masters' m still moves by about 20 uV over the 100 ns after
    such a start (0.55 mV to 0.36 mV in 300 ns: self-heating tails), while DC gives 0.34 mV. So the loop part's end
    state, 15 ns after its last code step, is not a DC start close enough for plain Newton at that sample's ck 1;
    60 ns more at the same codes is. The holding masters in every node set are resolved (about 280 mV), so it is not
    a metastable latch. Not found: why ck 1 of this sample has the narrower basin (the other 29 converge from their
    loop node sets at ck 1; sample 7's os phases, os_e 104 and os_o 76, are 28 codes apart, as sample 21's are,
    and sample 13's 40).
  - tried and dropped: the trimmed pass's secant steps on a transient (the pads stepped inside it, 9 to 15 ns a step,
    reltol 1e-5): its readings carry those tails, so at ck 0 it crossed near +3.0 mV against DC's +2.18 mV; not a DC
    figure, not used.
- Fix (e659af2, benches/offset.sh and benches/offset.sp): a trimmed pass (pass 4) that fails in any way runs once
  more, for every sample alike: pass 5 (-D offset_pass=5, deck NAMEr.sp) settles 60 ns at pass 4's codes and level
  from the loop's end state (.ic, uic) and writes every node; pass 4 then runs again, unchanged (plain Newton, the
  same secant steps and 5 uV), from that node set (deck NAMEn.sp). Counted in offset_retries; only the pass whose
  figures are used speaks in the output (the first try in NAME.trap.log / NAME.trap.txt); pass 5 failing, its node
  set missing, or the second pass 4 failing or missing a figure fails the run with both tries' messages.
  tests/test_offset_bench.py: the retry's calls, codes and decks, its figure used (a known answer unlike the first
  try's), the node sets' forms, no simulator message in the output, and each of those failures.
- Results (benches/offset.sh of e659af2 by hand on sample 7's header and netlist, core 2: 199 s of wall, cpu_s 199,
  schematic): trimmed_mv 2.557 mV (error slicer; even 2.178, odd 1.380), codes os 90, even trim 50, odd trim 13, error
  trim 45, loop_status 0, offset_retries 1 (final1's second try, its output "final1 took 60 s (its second try, from the
  node set of final1r ...)", no simulator message). The retry's start checked where the first try converges (pass 5
  then pass 4 by hand at both levels on the 30-sample run's files, core 3, 19 to 24 CPU s a level): samples 1, 19 and
  28 give the 30-sample run's trimmed figures to 1e-6 mV (1: even 0.0753, error 3.026, odd 1.823; 19: 0.1005, 2.128,
  1.325; 28: 1.064, 2.872, 0.798). The other samples do not run pass 5 (their first try converges), so their figures
  and CPU are unchanged; the 30-sample run itself was not repeated.

## Offset bench: CPU a sample, where it goes; the loop on large time steps (attempt, withdrawn)
- Asked: the offset bench in at most 60 CPU s a sample, 30 of 30 samples with a value, the same figures.
- Measured (baseline 54a147c, `taskset -c 0,1 signoff sim signoff/ilinkctlerx.toml offset --corner tt --samples 2
  -j 2`, schematic; the machine shared with other jobs on other cores): cpu_s 285 and 288 (samples 1, 2); sample 1's
  nine runs took settle0 13, pre0 24, settle1 17, pre1 19, loopa 38, loopb 95, loopc 65, final0 16, final1 9 s.
  ngspice's own counts (`rusage`, and `perf record` of scratch decks on sample 1's header and netlist, core 0):
  parsing the netlist costs about 5.5 s a run (subcircuit and parameter expansion 3.4 s, parsing 1.8 s); a DC
  Newton iteration from the full node set about 100 ms, 21 of them an operating point (2.2 s), against 10 to 14 ms
  a transient iteration: the hot loop is ngspice's clearing of each .nodeset node's matrix row against every
  node (1516 node-set lines x 6529 equations at each iteration of the node-set phase), not the models; each
  `resume` of a paused transient 0.5 to 0.9 s (perf: PSP103's setup_model and setup_instance for every OSDI
  device), whatever the time it then runs. A 3 ns loop step at the 100 ps step limit is about 107 iterations.
- Tried (scratch decks on sample 1, core 0/1, the tree at 54a147c): the loop's steps as quasi-DC points of one
  transient, from the settled state with steps up to 1 us (a time step long against every time constant is a
  DC solve from the previous point). Without code steps it works: m of the even master reached -9.43967 mV after
  3 us against the DC point's -9.43818 mV, and a pad step of 1 or 20 mV settled the same way. After a code step
  it does not: "timestep too small" (a NaN, named at lvl_dac's xqref) 3 to 30 ns after the step, with the
  largest step at 1 us, 3 ns or 1 ns (1 ns passed a one-LSB os step for 1 us, then failed at the next, 63 to
  39), with the code pins ramped over 1 ns (PWL), with the trapezoidal rule, and with stops set past the
  readings (no breakpoint at the resume). At 300 ps the same sequence got through its first code step and
  300 ns after it before it was stopped (slow at that limit); at 100 ps (the bench) the loop runs. So
  the loop stays a transient at small steps, and a DC threshold needs an operating point (or microseconds of
  settled transient), which cannot share a run with the loop's small step limit.
- Floor this sets (seven runs, attempt 1): some 38 s of parsing, about 20 operating points (about 40 s), some 38
  resumes (20 to 35 s) a sample before the transients' own iterations: 60 CPU s a sample is out of reach with
  these passes on this ngspice. Attempts 1 and 2 below cut what does not change the figures.

## Offset bench: CPU a sample, attempt 1: the pretrim in the loop runs, the gains from one DC sweep, fewer resumes
- Change (749db79): each level's pretrim runs at the start of that level's first loop run (-D pretrim=1: the same
  node set, then vin back to 0 and the loop's transient), so seven runs a sample, not nine; the gains' three
  points (-2, 0, +2 mV) are one DC sweep (the first point Newton from the node set, the others each from the
  point before); the NSW steps after a large os change and the closing 15 ns are one resume each (the stop of
  each resume set just before it). tests/test_offset_bench.py follows the new order (the pretrim's figures from
  the first loop run at each level, none in part C, the railed case's part 3 at ck 1 with the odd pretrim).
  One rule moves with it: the pretrim is now inside a transient's run, so a "timestep too small" in its
  operating points (ngspice's transient op) reruns the whole run once with -D offset_robust=1, where before
  the pretrim pass failed at once; a second failure still fails the sample.
- Result (benches/offset.sh by hand on the baseline run's sample 1 and 2 header and netlist, cores 0 and 1 side
  by side, schematic): cpu_s 252 and 249 (285 and 288 before); every code the same; the figures the same to
  the printed digits but pretrim odd 20.3703 against 20.3704 mV and trimmed error 1.19865 against 1.19866 mV
  (sample 1), pretrim even 100.022 against 100.021 mV (sample 2); the gains 0.09 % apart (0.133853 against
  0.13397: the sweep's continuation points against fresh operating points, both within Newton's tolerance).

## Offset bench: CPU a sample, attempt 2: the loop at a 300 ps step limit, the zero thermal nodes out of the node sets
- Change (0d11e76): the loop's transients (pass 3) at a largest step of 300 ps (100 ps before; the settling and
  resettling passes keep 100 ps, the retry 20 ps); the kit resistors' thermal nodes (NAME.dt, 369 of the 1516
  node-set lines, all at 0 V, where Newton starts them anyway) are left out of the node sets: 12 % of an
  operating point's CPU (2.15 s against 2.43 s on sample 1, the same m to six digits).
- Checked first: part B (the longest) at 300 ps on samples 1 and 2 gave the same codes as at 100 ps, its margin
  and own reading within 2 uV at the pads, in 59 and 55 CPU s against 80 and 75 s of wall.
- Result (benches/offset.sh by hand as for attempt 1, cores 0 and 1 side by side): cpu_s 206 and 208, every code
  and figure as in attempt 1.
- The 30-sample run at 0d11e76 (`taskset -c 0,1 signoff sim signoff/ilinkctlerx.toml offset --corner tt --samples 30
  -j 2`, default seed, ctle1 extracted, the rest schematic; 57 minutes of wall, two samples at a time): 30 of 30
  samples gave a value; offset_trimmed 1.064 to 4.310 mV (worst sample 17, 4.30951), offset_pretrim 26.49 to
  161.0 mV (sample 11): the README's run at 0ac77a2 gave 1.06 to 4.31 (17) and 26.5 to 161.0. Every figure's
  least and greatest in docs/datasheet.md's offset table come out the same, samples included, but the odd
  slicer's greatest trimmed figure: 2.539 mV (sample 28, odd trim 12) against 2.241 (sample 25). Sample 28's
  loop B took a decision 0.46 uV from a tie at the pads (loopb_loop_min_margin_mv 0.000458; the bench's own
  readings carry a few uV, its header), which came out the other way: one trim LSB of that slicer, not the
  row's worst. CPU a sample (cpu_s): mean 212, least 160 (sample 1), greatest 370 (sample 7); samples 7, 14
  and 17 ran their ck 1 trimmed pass a second time from the resettling pass (offset_retries 1; that pass alone
  118 to 172 s of wall), the other 27 samples 160 to 233 s. The machine was shared throughout (load about 8.7
  on 8 cores): the same bench on samples 1 and 2 read 206 and 208 by hand an hour earlier, 160 and 166 here.
- Side by side at once on the same two cores (54a147c's bench on core 0, 956b414's on core 1, by hand on that
  run's header and netlist of the sample): sample 1 cpu_s 290 against 175, every code the same, pretrim odd
  20.3704 against 20.3703 mV, trimmed error 1.19866 against 1.19865 mV; sample 28 cpu_s 260 against 173,
  odd trim 13 against 12 (the tie above: margin 1.52 against 0.46 uV), trimmed_mv 2.365 against 2.539 mV, the
  rest the same.
- Open: 60 CPU s a sample (best here 160 to 233 s without a retry, about 40 % under the baseline side by side).
  What would have to go: the operating points from a full node set (about 2 s each), the seven parses and the
  loop's resumes; the loop as quasi-DC points was not robust (the first entry above). The ck 1 trimmed pass's
  second start (pass 5) costs 118 to 172 s in the three samples that take it: its first try's failing
  operating point is the larger part.

## Offset bench: the loop's steps as DC points, each from the solution before (attempt, not usable)
- Asked: at most 60 CPU s a sample with the same figures; the idea: each slicer's preamplifier and master
  input are always on, so the loop's up/down steps could be DC points, each from the previous solution
  (the code sources altered, then a DC point again, in one ngspice run), with no transient.
- Runs: scratch decks in the run folder (not in the repository) on the clean-clone run's tt sample 1 at
  0567099 (signoff's header and netlist, the settling pass's ck 0 node set), parents/dfe.sp and the circuit
  of benches/offset.sp at 5e5c7f0, ngspice-45 on one core (core 4), schematic; figures from `rusage`.
  - An `op` never starts from the solution before (junctions from their initial guesses, the node set held
    in its first iterations: the entries above), so "from the previous solution" exists only inside one
    `dc` sweep. Unpaused, a sweep's point takes 2 iterations of about 20 ms (50 unchanged points 2.0 s;
    +-2 mV at the pads in 0.5 mV steps, 9 points, 32 iterations); an op from the full node set 21 iterations
    of about 95 ms (2.0 s, nearly all in the matrix load, where each node-set row is cleared).
  - Choosing each point from the last one needs a pause (stop, alter, resume): each resume of a `dc`
    sweep took 0.75 to 1.0 s and 9 iterations, with or without an alter, as dear as the loop's transient
    resumes. In such a sweep the pads set back to 0 after +2 mV diverged (KLU and the sparse solver alike):
    "The temperature limiting function received NaN", a singular matrix at the even summer's xrcs_p,
    "Timestep too small; trouble with xbias.xq1"; a resume after it ran 8.5 minutes (sparse solver).
  - A code step inside one sweep (the os pins as bench B-sources of the swept value, a scratch copy):
    64 -> 63 and 64 -> 65 (one bit) from the settled DC point diverged at once with the same messages,
    also with `rshunt=1e8`, `gmin=1e-9` or `gshunt=1e-9`. Bit 0 alone swept 0 -> 1.2 V: with 100 and 300 mV
    steps it diverged at the switching point; with 24 mV steps it crossed it (m moved by one LSB, 0.37 mV,
    between 0.600 and 0.624 V) and diverged two points later.
  - ngspice's transient op from the state a 20 ns settling transient left in the same run
    (`optran 0 0 0 2e-14 1e-12 0`, then `dc`): Newton diverged and no DC point came out (m +1.45 mV against
    the node-set op's -9.44 mV). The settling node set without the DACs' internal nodes (567 of 1147
    lines, for a cheaper op not pinned to one code): no operating point even at mid codes.
- Cause: a code step is a jump of the DAC decoders' CMOS nodes and switches; Newton from the old solution
  (or from a node set at other codes) diverges, and the HBTs' self-heating turns the excursion into a
  NaN. The transients' capacitors carry the loop across each step (why the bench uses transients).
- Result: not adopted; the loop stays a transient and 60 CPU s a sample is not reached by this route: a
  DC step would cost a resume (about 0.8 s) and a fine ramp of every bit that changes, where a transient
  decision costs about 3 s (tt sample 14's three loop runs: 129 s of wall, 228 CPU s of 240 s for the whole
  sample, for 30 decisions, the two pretrims and the resumes after the os jumps included).
  Open: DC starts that know the codes (a node set for each DAC state), or another simulator's
  continuation across a code step.

## Offset bench: a failed operating point ends its DC pass at once (the retried samples' CPU)
- Seen: in the clean-clone run at 0567099 (`signoff run`, offset, 30 tt samples, schematic) samples 7, 14 and
  17 took 326, 341 and 292 CPU s (the other 27: 148 to 212): their ck 1 trimmed pass (final1) found no
  operating point from the loop's node set and ran its second start (pass 5, then pass 4 again), and the
  first try went on through the secant's 12 steps after its first failed op (sample 7: 14 failed ops, each
  ending in ngspice's transient op, in final1.trap.log).
- Fix (4f8cca1, benches/offset.sp): after each op of the DC passes (2 and 4, and the pretrim of pass 3) the
  master's vector must exist (a failed op leaves a plot without it); if not, "ERROR: no operating point
  with the pads at X V" and quit 1, so the retry starts after one failed op. The retry, its start and its
  figures are as before; tests/test_offset_bench.py's stand-in fails an op the same way (exit 1).
- Result: benches/offset.sh of 4f8cca1 (the same bench files, then uncommitted on top of 5e5c7f0) by hand on
  that run's signoff header and netlist of tt samples 7, 14, 17, 1 and 2, one at a time on core 4
  (schematic; the machine shared, load about 12 on 8 cores): every printed figure and code the same as in
  that run to the last digit printed (trimmed_mv 2.72569, 2.7057, 4.30951, 1.19865, 2.1912; pretrim_mv
  105.948, 88.6384, 59.2704, 66.4597, 114.515; offset_retries 1, 1, 1, 0, 0); cpu_s 231, 228, 283, 193, 216
  against 326, 341, 292, 183, 189 in that run; final1 of samples 7 and 14 took 48 and 66 s of wall (201 and
  219 s there). Sample 17's first try had already stopped after two ops (its op came out of the transient
  op and the secant saw "the master's difference did not move"), so it gains little; samples 1 and 2 run
  the same passes as before, and their cpu_s moved with the machine's load (+5 and +14 %).
- Under signoff: `taskset -c 4 signoff sim signoff/ilinkctlerx.toml offset --corner tt --samples 7 -j 1 --out
  <run folder>` at 4f8cca1 (schematic; 30.8 min of wall, 1480 CPU s): 7 of 7 samples with a value; every
  printed figure of samples 1 to 7 the same as in the clean-clone run (trimmed_mv 1.19865, 2.1912, 2.28744,
  3.46281, 3.59719, 2.14343, 2.72569; codes and pretrim figures alike; sample 7 offset_retries 1, counted);
  cpu_s 219, 224, 194, 207, 220, 157, 265 against 183, 189, 173, 154, 173, 148, 326 there: the machine
  shared throughout (other benches on the other cores, and scratch ngspice runs on core 4 itself during
  samples 1 to 4), so only sample 7's retry shows the change.
- Also (62cc6b0, benches/offset.sp): the trimmed pass's ops without ngspice's transient op
  (`optran 1 0 0 0 1e-12 0`: step 0 deselects it). tt sample 17's first ck 1 try had two ops whose Newton
  stalled and whose 1 ps transient op "finished successfully" with a state that voids the pass (the
  secant then saw no movement): that try alone 75 user s, 46 with the transient op deselected (the first
  op fails after Newton's 100 iterations and the pass ends); the first tries of samples 7 and 14 fail at
  a NaN either way (10 to 14 user s; scratch copies of the pass on the hand runs' files, core 4 shared).
  Every op of the trimmed passes looked at took 25 to 30 Newton iterations (samples 1 and 2 at both
  levels, the second tries of 7, 14 and 17, figures unchanged), so the iteration limit stays 100.
  Result, benches/offset.sh with it by hand on tt sample 17 as above (core 4): every printed figure the same
  (trimmed_mv 4.30951, codes 65 / 38 / 27 / 49, offset_retries 1), final1 72 s of wall against 110 with the
  early exit alone and 179 in the clean-clone run, cpu_s 239 against 283 and 292. Samples 8 to 12 the same
  way at 62cc6b0 (no retry among them): every printed figure the same as in the clean-clone run, cpu_s 167,
  190, 157, 178, 137 against 166, 198, 161, 202, 166 there.
- Open: 60 CPU s a sample is not met: the three loop runs take 120 to 160 s of wall of a sample's 190 to
  280 (about 3 s a transient decision, the entry above), the seven parses some 38 s.

## Offset bench: the loop's stops (where a resume's CPU goes), the trims side by side, the resettling pass's step

### Where a resume goes.
- **Where a resume goes.** ngspice-45's CKTdoJob re-evaluates every `temper` expression at each job start, a
  `resume` included, and each one on a `.model` line is an altermod, which runs CKTtemp on the whole circuit
  (every OSDI device's setup) once the time is past 0. The kit's HBT models carry `tf = '...((temper+273)/300)**0.7'`
  inside npn13G2, so every HBT instance has such a model. Measured (`rusage all` in a scratch copy of
  benches/offset.sp on tt sample 1's loop part 1, the header and netlist of a `signoff sim ... --samples 2` run at
  c8ea402, core 4, schematic but ctle1 extracted): the loop after its first step 17.5 s; the same deck with tf's
  temper replaced by its 27 C value in a scratch copy of the kit (diagnosis only) 10.4 s, the same 914 iterations
  and 269 time points: about 0.8 s a resume, some 25 % of a sample. `.param temper=27` in the deck changes
  nothing (16.2 s). The rest of that sample (about 150 s of wall, the machine loaded): seven parses of 2.9 to 3.4 s,
  the settling passes 8.6 and 10.8 s (220 time points each, bound by the 100 ps limit), the operating points from
  the full node sets about 1.7 s each (21 iterations), the transients about 20 time points a 3 ns window, 115 of
  178 in the first third of their windows (part 1, the code step's edges).

### Change (fa51018, a4fa937, benches/offset.sp).
- **Change (fa51018, a4fa937, benches/offset.sp).** Fewer stops, the same times and alters: a stop after which no
  code changes is merged into the next (part 1's first decision with the first step; the NSW steps after os_e
  and after the midpoint with the next decision's step when it changes no code); part 1 no longer settles 15 ns
  and writes its node set at its end (part 3 writes the same file, and no pass starts from part 1's). Part 3's
  even and error trims run side by side, as rx_offset_loop runs them: each window both counters take their
  decisions at their own codes, one step for the two when either needs a new one (each trim DAC sinks into its
  own slicer only); each counter as rx_updn, a settled one holding its code. 09cc5da: the resettling pass (pass
  5, a trimmed pass's second start) at the loop's 300 ps limit instead of 100 ps: its codes are the loop's end
  codes, no step; tt sample 17's pass 5 took 252 time points and 12.3 CPU s against 646 and 22.7 s, and the
  trimmed odd figure of samples 7, 14 and 17 came out the same to the last digit printed (0.918581, 0.400008,
  0.142022 mV; scratch runs of pass 5 and pass 4 on the hand runs' files below, cores 4 and 5).

### Result, 30 samples
- **Result, 30 samples** (`taskset -c 4,5 signoff sim signoff/ilinkctlerx.toml offset --corner tt --samples 30 -j 2
  --out <run folder>` at f03a33f, schematic but ctle1 extracted, the machine shared at a load of about 10 on 8
  cores; 35.4 min of wall): 30 of 30 samples with a value, offset_trimmed 1.0636 to 4.30951 mV (worst sample 17),
  offset_pretrim 26.495 to 161 mV. Every figure's least and greatest in docs/datasheet.md's offset table (the run at
  0cb8f09) came out the same, samples included (code_trimx's greatest 54 in samples 16 and 19, a tie), sample 28's
  odd trim too (2.539 mV, its loop B margin 0.50 against 0.46 uV); retries in samples 7, 14 and 17 as before.
  Samples 1, 2, 7, 14 and 17 printed the same figures as the hand runs at c8ea402 to the last digit. cpu_s 116 to
  182 a sample, 4,158 in all (mean 139); not comparable with the sign-off run's 185 to 287 (another load).

## Offset bench: never run at the slow corners (the typical supplies at every corner, DC points that fail there)
- **What was seen.** The lock's offset rows now run at tt, ss_hot and ss_cold. `signoff sim
  signoff/ilinkctlerx.toml offset --corner ss_hot --samples 30 -j 4` and the same at ss_cold (f6d5940 with the CTLE
  code set to 36/36, schematic, ctle1 extracted): no sample gave a figure. At ss_cold the pretrim DC points printed
  "Warning: singular matrix" and then converged, which the bench counted as a failure, and in 4 of the first 10
  samples a DC point failed outright ("gmin stepping failed"); at ss_hot every DC point from the settled node set
  fell back to dynamic gmin stepping (minutes a sample), and a stop of the loop's transient was reported as
  "doAnalyses: Too many iterations without convergence" followed by "tran simulation interrupted".
- **The supplies.** The deck defined `.param vdd=2.5` and `.param vddl=1.2` after signoff's header, and ngspice keeps
  the last definition (a two-line deck: v(a) = 2.5 V with 2.375 V first); its settling pass ramped vcc to 2.5 V and
  the code pins to 1.2 V, typed in. So every run, at every corner, was at the typical supplies; only tt had been run.
  Now the deck defines neither: the header's values stand, and the ramps and code pins take the sources' values.
- **The DC points.** With the supplies right, a 1 us soak before the DC points (the node set nearer its answer) did
  not help ss_hot (gmin stepping at every point still). Where the DC points do converge by gmin stepping, they are the
  static thresholds: at ss_hot sample 1 a servo held 600 ns gave 61.20 / -81.27 mV against 60.56 / -81.53 mV by DC
  (even / error, pretrim), still moving toward DC.
- **Restarts from a written state.** A transient from wrnodev's state (uic; six digits a node) failed at its first
  time point in 2 of 12 tries at ss_hot ("initial timepoint: trouble with xbias.xq1"), and node sets with .ic lines on
  nodes that only voltage sources set stop ngspice at once ("out of memory").
- **The bench now.** Each threshold is read by a servo on the pads (bench only, in series with the pad source: an
  integrator from the tracking master's difference, about 2 ns; the threshold is the pads where it holds the
  master's nodes equal, the last 2 ns of a slot; 300 ns a trimmed slot, which must have settled within 100 uV over
  its last 50 ns, 150 ns a pretrim slot within 500 uV; then a 2 mV step of the pads gives the gains). Each of three
  runs a sample is one transient from power-up at one clock level: run 1 (ck 0) the pretrim of the even and error
  slicers and the even os phase; run 2 (ck 1) the odd pretrim, the odd os phase, the midpoint, the odd trim and its
  trimmed threshold; run 3 (ck 0) from os, the even and error trims and their thresholds. A 300 ns soak first: at
  zero input the preamplifier's output moved 4.2 mV between 20 ns and 1 us from power-up, 0.16 mV between 160 and
  320 ns and 0.07 mV between 320 and 640 ns (tt sample 1). After a pretrim the pads return to 0 along the servo's own
  exponential: a step of the pads by the threshold lost the time step in the bias block at ss_hot sample 4.
- **Checks.** At tt sample 1, where DC converges: pretrim 49.92 / -31.43 mV by the servo against 49.70 / -31.59 mV by
  DC (even / error). Six samples (tt 1, ss_cold 1 to 3, ss_hot 1 and 2) ran through at 18c5aef; 213 to 227 CPU s a
  sample with the longer slots then, 137 to 175 CPU s at 7703b32 for a run without a retry.
- **The start (not solved by the step).** At 7703b32, 42 of the 270 runs of three corners' 30 samples took a second try (22 at
  ss_hot), and 4 samples failed on both tries (ss_hot 11, ss_cold 18, 28, 30): each time lvl_dac's reference HBT
  (xdfe.xlvl.xqref) lost the time step, all but two of the 46 failed tries at 8.9 to 10.6 ns as vb came up (two at 0.68
  and 0.81 us, in the loop; "The temperature limiting function received NaN"). At ss_cold sample 28 its external nodes were unremarkable there (vb 0.89 V, its collector at 2.14 V, the
  mirror's gate at 0.11 V, its temperature rise 0.04 K). Changed one at a time on those samples: the step held under
  50 ps over the first 20 ns (a pulse's edges as time points) ran samples 18 and 30 through, not 28; the supplies
  ramped over 5 ns made 28 fail on both tries at 12.6 ns; the code pins ramped with vddl (as the old settling pass
  had them) ran 28 through its start, but then tt sample 1, which had run through, failed its first try; gmin 1e-10
  (the old settling pass's failure record: one of the changes that ran its NaN through) made sample 18 fail on both
  tries, and was withdrawn. The bench now: the code pins ramped with vddl, the pulse's edges (under 50 ps over the
  first 20 ns; 10 ps on the second try, with the sparse solver and 100 ps after), and a third try with trapezoidal
  integration. Run by hand (benches/offset.sh on the run's sample netlists, one core each, uncommitted tree on top of
  7703b32): ss_cold 18, 28 and 30 ran through on their first tries (trimmed 1.14, 2.71, 3.09 mV), ss_hot 1 gave
  39.59 mV again, tt 19 1.60 mV (4.56 at 7703b32: its error trim ended a code further, 8 for 7); tt 1, ss_hot 9 and
  ss_hot 11 took a second try in run 1. ss_hot 11 then failed in its last run: its os phase had railed both ways (os
  at code 0), and the even slicer's threshold there, -0.428 V at the pads, lay beyond the servo's check of +-0.4 V;
  the servo's reach is now +-0.6 V and its check +-0.55 V, and the sample gives 428.4 mV (even), 417.3 (error), 259.8
  (odd), pretrim 219.0 mV, loop_status 1 (2314e42 with that change, by hand).

## Offset at ss_hot: which blocks' mismatch reaches the pads (three railed samples)
- Run: `scripts/offset_by_block.py SAMPLE OUT BLOCKS` at e34240c on the netlists of ss_hot samples 1, 2 and 16 of the
  clean-clone run at 4ed183b (the offset bench whole, one core each), the kit's mismatch kept only in the blocks named
  (mm_ok=0 on every other kit instance). Whether each such run draws the very mismatch of the whole sample was not
  checked (the kit draws from the seed in the order of the instances): read each as a draw of those blocks alone.
  The sums below do not add up to the whole sample's figures, which supports that reading.
- Pretrim at the pads, even / odd / error slicer, mV (schematic, ctle1 extracted, CTLE 36/36):

  | sample | no mismatch | ctle1, ctle2, ugbuf | dfe_sum | slicer | the whole sample |
  |---|---|---|---|---|---|
  | 1 | -0.65 / -0.65 / -3.67 | +98.4 / +99.2 / +95.5 | -12.2 / +22.6 / -15.3 | -14.5 / +39.5 / -90.9 | +61.4 / +132.2 / -81.0 |
  | 2 | -0.65 / -0.65 / -3.67 | +32.9 / +32.9 / +29.8 | -9.8 / +8.8 / -12.8 | -64.0 / -32.4 / +15.2 | -100.8 / -79.3 / +87.6 |
  | 16 | -0.65 / -0.65 / -3.67 | -38.2 / -38.2 / -41.2 | -45.2 / -10.0 / -48.2 | +25.9 / -12.2 / -32.2 | -48.7 / +52.0 / -140.2 |

- What it shows: the front end's mismatch is common to the three slicers (the os DAC takes it); the summers' is
  shared by a path's slicers (the even and error slicers move together); the slicers' own mismatch (the preamplifier
  and the master) moves each slicer alone by up to 87 mV at the pads (sample 1's error slicer, -90.9 against
  -3.67 without mismatch), which is what the trims must take. One of the slicer runs (sample 2) took a second try.

## Offset at ss_hot: which of the slicer's devices reach the pads (the master's input pair, the error slicer's loads)
- Run: `scripts/offset_by_block.py SAMPLE OUT slicer/PREFIX` (a BLOCK of NAME/PREFIX keeps the kit's mismatch in those
  instances of the subcircuit only, in every instance of it: the three slicers alike) at 023bd89 with the script's
  prefix form as committed with this note, on the netlists of ss_hot samples 1, 2, 16 and 19 of a 30-sample
  `signoff sim signoff/ilinkctlerx.toml offset --corner ss_hot --samples 30 -j 8` at 023bd89 (the same railed samples
  as the clean-clone run at 4ed183b: 1, 2, 11, 16), one core each, schematic, ctle1 extracted, CTLE 36/36. Each run is
  one draw of the named devices' mismatch (read as such, as before). Without mismatch the pretrim is -0.65 / -0.65 /
  -3.67 mV. Pretrim at the pads, even / odd / error slicer, mV:

  | devices kept | sample 1 | sample 2 | sample 16 | sample 19 |
  |---|---|---|---|---|
  | the master's input pair (xqi_) | +44.6 / -32.0 / -29.6 | -21.2 / +2.6 / -27.3 | +29.6 / +31.0 / +54.0 | -45.3 / +31.8 / -39.5 |
  | the preamplifier's pair and degeneration (xqp_, xrdg_) | +33.2 / -2.4 / -33.4 | -10.7 / -3.8 / -28.2 | +20.0 / -6.2 / +18.3 | -31.3 / +34.8 / -16.0 |
  | the preamplifier's loads (xrlp_) | -1.1 / +3.6 / -5.0 | -1.7 / -8.6 / +4.2 | -15.6 / +1.2 / -77.5 | -4.4 / -15.6 / -29.5 |
  | the master's loads (xrlm_) | -0.3 / +1.9 / -4.1 | -0.5 / -5.0 / -1.7 | no figure (its start failed three tries) | -2.1 / -7.6 / -10.4 |

- What it shows: the master's undegenerated input pair (one Nx=1 device a side, the kit's one area draw of 10 % a
  device) is the largest part of every slicer's own offset, 20 to 58 mV at the pads: its Vbe difference sits at the
  preamplifier's output, 0.18 V/V from the pads for a data slicer and 0.11 for the error slicer at ss_hot. On the error
  slicer the preamplifier's 120 ohm loads (rppd 2 x 0.66 um, each carrying 1 to 1.5 mA) add up to 74 mV (sample 16).

## Offset calibration at the slow corners: attempt 1, the master's input pair as four devices a side (withdrawn)
- Change (uncommitted tree on top of 023bd89): the slicer's master input pair as four Nx=1 instances a side in
  parallel (four draws of the kit's mismatch a side: half the Vbe sigma), the error slicer's preamplifier loads at
  w = 8 um (21 times the area) and epre_dummy's with them, os_dac at 640 uA (iu 5.0 uA); trims unchanged (6 bits).
- Offset: `signoff sim signoff/ilinkctlerx.toml offset --corner ss_hot --samples 30 -j 7` (schematic, ctle1
  extracted, CTLE 36/36): 30 of 30 calibrated, trimmed 1.40 to 5.56 mV (sample 25, the error slicer), pretrim 23.1
  to 199.1 mV, no loop railed; what the trims must take fell from 41.2 to 26.0 mV sigma (a data slicer's: half the
  even-odd difference) and from 83.5 to 40.0 mV sigma (the error slicer's: its pretrim less the even-odd midpoint)
  against the 30 samples of 023bd89. (The instance list changed, so the kit's draws are not the same samples.)
- But the DFE loop: `signoff sim signoff/ilinkctlerx.toml dfe_loop --corner ss_hot -j 1`: at tap code 63 the other
  summer's residual was -301.4 mV with 8 wrong decisions (the run at 9b48150: +1.67 mV, 0 wrong); codes 8 and 32 held
  (4.88 and 3.77 mV). Cause: the three more devices a side put about 12 fF more on each data slicer's preamplifier
  output (200 ohm) and 6 fF on its master's nodes, inside the one-UI loop whose margin at code 63 at ss_hot was
  1.67 mV.
- Withdrawn: no more capacitance on a data slicer's nodes. What the data slicers' trims must take stays at 41.2 mV
  sigma at ss_hot, beyond the 6-bit range of about +-85 mV there at their step; attempt 2 takes the range.

## Offset bench: the start's step (the long form)
- Seen (the ss_hot run of attempt 2): 18 of 30 samples gave a run a second try; 16 of the first tries met lvl_dac's
  reference HBT's NaN at 8.5 to 9.1 ns (2 at the bias block's q1), as vb comes up, with 50 ps steps there.
- Fix: every try holds the step to 10 ps over the first 20 ns (the second try's start). Seven of those first tries
  by hand: 6 ran through (43 to 49 CPU s against about 40), one (sample 8) still met it at 8.46 ns and takes its
  second try. Tried first, not kept: 20 fF on the reference's collector node (6 of 10 ran through).
- Still seen (the clean-clone run at 4ff0b3d): 43 of 270 runs took a second try (5 at tt, 19 at ss_hot, 21 at ss_cold,
  counted by sample), almost all at lvl_dac's reference at 8.5 to 12 ns; the second try (the sparse solver, 100 ps)
  cost about 8,200 of the bench's 24,130 CPU s. By hand on six of those first tries with the trapezoidal rule (and the
  10 ps start): five ran through at 56 to 62 CPU s (Gear's first try 44 s), one (ss_hot sample 8) stopped at 26.5 ns.
  So the second try is now the trapezoidal rule's, the sparse solver's the third.
- Result (the clean-clone run at 85e20e2): 23 runs took a second try; 12 of them ran through with the trapezoidal rule,
  11 took the third (the sparse solver's). The bench's CPU 21,924 s (24,130 at 4ff0b3d). Not mended: the start itself.
- Seen later (by hand, a copy of ss_cold sample 18's run 1 at 85e20e2 stopped at 20 ns): its step ran at 100 to 150 ps
  through 5 to 11 ns; the pulse of 20 ps periods had no width (pw 0) and ngspice set no breakpoint on it, so the
  "10 ps over the first 20 ns" was never in effect, and the figures above came from a step sequence moved by chance.
- Fix: a pulse with 100 ps edges and tops from 5 to 13 ns (a breakpoint every 100 ps while vb comes up). By hand on
  copies of run 1 of all 90 samples of that run, at both clock levels, to 20 ns: 180 of 180 ran through (9 of 9 first
  tries that had collapsed there with the old pulse collapsed again without a change); about 440 time points over the
  first 20 ns against 70. Result (the clean-clone `.ci/run` at 0f9b196): none of the 270 runs took a second try (23
  at 85e20e2); the bench's CPU 22,758 s (21,924 at 85e20e2), with the readings at the reset code (about 30 s a sample).

