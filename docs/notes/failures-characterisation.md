# The characterisation and the model bench: long analyses of design failures

The full text of the entries of docs/failures.md on benches/charac.py and the model bench (their decks' starts,
their DAC sweeps, ss_hot's model, their CPU), moved here unchanged under each entry's own heading; docs/failures.md
keeps each entry's cause, fix and run in a short note that points here.

## Characterisation: an operating point of the whole dfe from a settling pass (the noise, static and slicer decks)
- Seen: the noise deck, the DC sweeps of the tap, trim and level codes and the slicer transient's operating point
  (benches/charac.py, the whole dfe with the clocks held) found no DC operating point at tt (the entry "Offset deck
  (and the noise deck's operating point): no DC operating point at tt and ss_hot" above). Tries of a settling pass
  (a transient from zero with `uic`, its end written by ngspice's `wrnodev`, as a `.nodeset` of every node of the
  deck proper), tt, uncommitted tree on top of f66581a: 4 ns and 8 ns with the supplies and iref ramped over 1 ns:
  the bias block not up (vb 0.65 V at 8 ns: 100 uA charges the reference's 0.5 pF and the loads on vb slowly) and
  Newton failed from the nodeset; 30 ns: the bias up, but every latch stayed at its symmetric, metastable point (a
  transient of a symmetric circuit keeps it there); with a 1 mA kick on iref for 0.4 ns and 25 ns the same; the
  nodeset from a symmetric state converged by plain Newton (6.4 s) but is not the circuit's held state.
- Fix: the settling pass gives iref 1 mA from 0.2 to 0.6 ns (the bias up by 2 ns), holds the pads at a tip level
  (50 mV for the noise deck, 4 mV for the static deck, so that the odd slicer's own decision comes from its pulse) with
  one clock pulse at 2.5 to 3.0 ns, and runs 25 ns (the HBTs' self-heating settled): every latch holds a decision
  (de, do, dx at +-0.29 V) and the deck's operating points converge by plain Newton: the noise deck's three
  (CTLE codes 0/0, 36/36, 63/63) with no gmin stepping, 38 s with the noise and AC runs; the settling pass takes
  15 to 27 s a deck. The nodeset is generated data of the corner's own first pass, so it is the corner's at every
  corner and sample.
- Also seen: from such an operating point, a `dc` sweep of a code (vcode_tap 0 63 21) fell into gmin and source
  stepping at its first point and did not end within 90 s, and an `op` at tap code 32 from the tap-0 nodeset failed
  Newton too: each code step is a jump of the DAC's switches. The h1 and threshold figures now come from one
  transient with the clocks held (the static deck: one clock pulse a held odd decision, pad levels held 0.3 ns each).

## Characterisation: the DACs deck at ss_cold, and a tap sweep run downwards
- Seen: at ss_cold (`taskset -c 1 signoff sim signoff/ilinkctlerx.toml model --corner ss_cold`, uncommitted tree on
  top of f66581a) the dacs deck stopped: the level DAC's major carries (codes 56, 40, 48, 24) still moved by 1.7 to
  2.3 LSB, an os carry (112) by 1.1 LSB, over the last 30 % of their 2.2 ns slots (tt: 0.2 LSB). At tt the tap DAC,
  swept upwards from code 0, still moved by 2.1 LSB at codes 11 to 15. Swept downwards (63 to 0) instead, its current
  at code 0 read 7 % of full scale (the fall to zero current is slower still), tap_v[0] came out 22 mV, and the logic's
  offset phase failed on that parameter file (status fail in the offset phase at 4.93 us, os at 63, tap 0): with a
  false h1 at tap code 0 the idle decisions follow the feedback, not the offset. The same file with tap_v made linear
  through zero trained (done at 6.0 us; a diagnostic copy, not used).
- Fix: 2.8 ns slots, one os code a slot, each tap, trim and level code two slots (5.6 ns), every DAC swept upwards
  from code 0 (where the tap DAC's current is zero by construction).
- Then (the same fix, `signoff sim signoff/ilinkctlerx.toml model --corner tt` and `--corner ss_cold`, uncommitted
  tree on top of d0a137b): the tap DAC swept upwards still moved by 0.79 LSB (code 7, tt) and 0.73 LSB (code 8,
  ss_cold) over the last 30 % of a 5.6 ns code, over the 0.5 LSB the deck allows; the characterisation stops there.
  Open: the tap DAC's current per code from a DC sweep of the DAC alone (no latch in that deck), or a faster tap DAC
  at its low codes.

## Characterisation: the tap DAC's transient read no current at codes 1 to 6; its current per code now from a DC sweep
- Seen: `taskset -c 0 signoff sim signoff/ilinkctlerx.toml model --corner tt` (the `model` bench newly declared in
  the sign-off configuration, the characterisation otherwise as committed, uncommitted tree on top of 015dded,
  schematic) stopped in the dacs deck as before: "tap's current moved by 0.79 of an LSB over the last 30 % of code
  7's slot (5.6 ns)". Against a DC sweep of the tap DAC alone (itap held at 1.1268 V, the static deck's operating
  point; codes through 1 kohm) that transient was far worse than its settling check said: codes 1 to 6 read the
  code-0 leak (0.02 uA) where DC gives 40.7 uA at code 1 and 197.5 uA at code 6 (1.6 to 7.9 LSB low), code 7 read
  4.0 LSB low, code 8 2.0, codes 16 to 63 0.1 to 0.4 LSB low. A DAC that has not started does not move either, so
  a check of the movement over a code's last 30 % cannot see it.
- Cause: from code 0 (no current) the tap DAC's mirror gates (pf, gno) charge from the code's own current (its
  header: slower at the lowest codes); at codes 1 to 6 they do not come up within 5.6 ns.
- Fix (benches/charac.py): the tap DAC's current per code from a DC sweep of the DAC alone (deck dc_tap, 64
  points in about 3 s; no latch in the deck, every point converged); tap_v = h1 at tap code 32 (static deck) times
  I(code) / I(32). The os, trim and level DACs keep the transient and its 0.5 LSB check (at tt they moved by 0.13
  LSB at most; their transient currents agree with DC sweeps of each DAC alone within 0.05, 0.01 and 0.04 LSB, but
  those DC sweeps cost 27 to 63 s each in gmin stepping, more than the transient).
- Then: `taskset -c 0,1 signoff sim signoff/ilinkctlerx.toml model --corner tt`, uncommitted tree on top of
  9bbc3dc at 22:28 UTC (schematic; the tree also held others' uncommitted edits of cml_latch, cml_demux2 and
  deser): ran through: train_us 7.245 (status done), margin_1e12_ui 0.4609, eye height 71.4 mV, codes c1 48, c2 56,
  os 64, tap 6, trims 33/33/32, lvl 53. Again at 23:24 UTC with the final characterisation (`taskset -c 0 ...
  --corner tt`; the tree by then also held others' uncommitted redesign of trim_dac and an edited tb/rx_train.cpp):
  train_us 6.496 (done), margin_1e12_ui 0.5703, eye height 164.1 mV, codes c1 58, c2 58, os 65, tap 2, trims
  30/30/30, lvl 53; the logic bench on that parameter set (tests/cases/logic/tt.params): 45 checks, 0 failures.
- Open for tap_dac (its owner): the INL at the low codes (code 1 is 1.6 of the average LSB; the lane's tap code 6
  sits there) and the slow start from code 0, which the model does not carry (it takes each code's DC figure).

## Characterisation at the other corners: no operating point from the settling pass's nodeset (static at ss_hot, slicer_sens at ss_cold)
- Seen: `taskset -c 0 signoff sim signoff/ilinkctlerx.toml model --corner ss_hot` and `taskset -c 1 ... --corner
  ss_cold` (uncommitted tree on top of 9bbc3dc, schematic): the DACs now pass, but the decks that start from an
  operating point found from the settling pass's .nodeset did not find one: at ss_hot the static deck, at ss_cold
  the slicer sensitivity deck (the static deck at ss_cold, both slicer decks at ff_cold and every deck at tt found
  theirs by plain Newton). ngspice: "The temperature limiting function received NaN" (an HBT's self-heating), then
  dynamic and true gmin stepping, source stepping and the transient op failed ("trouble with xbias.xq1"), after
  290 s (ss_hot, static) and 111 s (ss_cold, slicer_sens) of CPU.
- Tried: the transient started from the settling pass's end state, every node held for the initial solution (.ic
  without uic): at ss_hot the static deck's time step then collapsed at 0.32 ns (lvl_dac's reference HBT); at
  ss_cold the sensitivity deck ran, but an offset of some 7 mV grew at the even slicer's input over its first ns
  (0.2 mV at tt from the operating point), and the regeneration slope came out negative ("clock-to-q does not grow
  as the input falls"): not used for the slicer decks. At tt the same start moved the static deck's trim thresholds
  by up to 2.7 mV (a node of the trim path relaxes over tens of ns from the pass's end).
- Fix for the static deck only (benches/charac.py): when its operating point fails, it runs from the settling
  pass's end state with uic, its first slot 15 ns later (the devices' internal nodes start at zero; the jolt
  settles within about 12 ns); at tt that start against the operating point's: h1 within 0.13 mV, level thresholds
  within 0.3 mV, trim thresholds within 2.4 mV (trim code 1, 11 % of trim_v at code 0; 0.8 mV at code 63); the
  parameter file's comment says so when it is used. The slicer decks stop with the operating point's message.
- Then (the final characterisation, uncommitted tree on top of 9bbc3dc, 23:21 and 23:35 UTC): ss_hot ran its
  static deck so (after 266 s of the failed operating point) and its DACs, then stopped at slicer_sens: no
  operating point (about 390 s of CPU in the attempt); ss_cold stopped at slicer_sens the same way. Neither
  reached the pulse, AC and noise decks, the training or the statistical eye.
- Open: the operating point itself at ss_hot and ss_cold (the bias block's q1 in the NaN; not analysed further).
  The failed attempts cost 4 to 6.5 min of CPU a deck; with `option gminsteps=0 srcsteps=0` the ss_hot
  slicer_sens attempt failed after 94 s (only ngspice's transient op left), and every deck that found its
  operating point at tt, ss_cold and ff_cold found it by plain Newton: a candidate, not applied (not rerun at
  the corners that pass).

## Characterisation at ss_hot and ss_cold: the thermal nodes in the nodeset; ss_hot's slicer decks still without an operating point
- Seen: the slicer sensitivity deck at ss_cold and the static and both slicer decks at ss_hot found no DC operating
  point from the settling pass's .nodeset ("The temperature limiting function received NaN", then gmin stepping,
  source stepping and ngspice's transient op failed, "trouble with xbias.xq1"). Runs: `signoff sim
  signoff/ilinkctlerx.toml model --corner ss_hot` and `--corner ss_cold`, uncommitted tree on top of 9bbc3dc,
  schematic.
- Cause, ss_cold: the nodeset pinned the kit devices' thermal nodes (t of every npn13G2, dt of every r3_cmc resistor,
  632 of the 1849 nodes) while each HBT's internal nodes start Newton at zero. The op alone from the same nodeset
  without those nodes converged by plain Newton in 11 s (one core, the ss_cold run's files); the sparse solver
  instead of KLU changed nothing (ngspice already used Sparse 1.3 in these decks, and Newton from the full nodeset
  failed on it too), nor did gmin = 1e-10.
- Fix (benches/charac.py, py/ilink/charac.py thermal_nodes): the nodeset leaves out the thermal nodes, and the decks
  started from it run with `.options gminsteps=0 srcsteps=0` (Newton, then only the transient op: a failed
  operating point now costs 65 to 96 s of CPU a deck at ss_hot, was 266 to 390 s). At tt every figure stayed the
  same but the slicer's, which moved by under 1e-4 of their value (slicer_sens_v 1.086747 against 1.086800 mV):
  `taskset -c 1 signoff sim signoff/ilinkctlerx.toml model --corner tt` (uncommitted tree on top of 660986b,
  schematic): train_us 6.496, margin_1e12_ui 0.5703, as before. ss_cold (`taskset -c 1 ... --corner ss_cold`, same
  tree) ran through with every deck from its operating point: train_us 7.194 (done), margin_1e12_ui 0.5625.
- Not fixed, ss_hot: the static deck and both slicer decks still meet the NaN without the thermal nodes, also with
  s1 left out, with gmin = 1e-10, and with a nodeset of the dfe's and the deserialiser's nodes only (op alone, the
  ss_hot run's files). The static deck keeps its start with uic. The slicer decks started the same way (uic, clocks
  held for 15 ns, then the deck's schedule) ran, but the even slicer's input sat 25 mV off at the first decision
  with no input (162 mV at 1 ns, 40 mV at 10 ns, still falling; 0.2 mV at tt from the operating point) and the
  regeneration check failed ("clock-to-q does not grow as the input falls (slope 0 s)"): that start was withdrawn;
  the slicer decks at ss_hot stop with the operating point's message. Run: `taskset -c 0 signoff sim
  signoff/ilinkctlerx.toml model --corner ss_hot`, uncommitted tree on top of 660986b, schematic. Open: an
  operating point at ss_hot (the bias block's q1 in the NaN at 125 C); candidates not run: a settling pass whose
  end state is written with the devices' internal nodes (ngspice's savesnap / loadsnap), or a slicer start with
  uic and a settle of some 60 ns (six times the deck's CPU).

## Characterisation at ss_hot: the slicer decks start from .ic with the tap DACs' filter nodes left to the operating point
- Seen: at ss_hot the slicer sensitivity and loop-time decks found no DC operating point from the settling pass's
  .nodeset ("The temperature limiting function received NaN", then "Transient op failed ... trouble with xbias.xq1").
  Started instead with uic from the pass's end state (clocks held 15 ns), the even slicer's input sat 25 mV off and
  the regeneration check failed. Runs: `taskset -c 0 signoff sim signoff/ilinkctlerx.toml model --corner ss_hot`,
  committed tree 9ddd172, schematic; and single decks run by hand with ngspice from that run's files (one core).
- Measured while looking for the cause (single decks, ss_hot, schematic):
  - The NaN message is not the failure. It also shows in the tt and ss_cold logs of decks that converge (ac, dacs_os,
    dacs_trim_lvl, dc_os, dc_tap). "trouble with xbias.xq1" just names the first npn13G2 in the device list: by the end
    of the failed transient op every node is NaN. The bias block's nodes at ss_hot (iref 1.687 V, vb 0.978 V, q1's Vce
    0.86 V, q1's temperature rise 0.82 K) match the block's header; nothing in the bias block is wrong.
  - The settling pass has not settled at ss_hot by 25 ns. A pass run to 60 ns and one to 120 ns showed:
    - the HBTs' self-heating has a time constant of about 10 ns, not 5: ctle1's pair is 22.8 K up at 25 ns and 26.1 K
      at 60 ns;
    - ctle1's capacitor nodes ca2/cc2 are at 0.146 V at 25 ns and 0.004 V at 60 ns;
    - the trim DACs' vbn is at 0.430 V at 25 ns and 0.476 V at 60 ns;
    - above all, each tap DAC's filter node pf and mirror gate gno at tap code 0: pf 0.754 V at 25 ns and 0.871 V at
      120 ns, gno 0.255 V and 0.166 V, still moving (only subthreshold currents move them). The tap DAC's own operating
      point at code 0 (the block alone, ss_hot) is pf 1.138 V and gno 0.010 V, sinking 0.27 uA.
    The slicer's input in the pass stays at 0.19 mV only because the pass's slaves sit at their symmetric point (d = 0).
  - Newton still found no operating point (op alone, default gmin stepping off as in the decks, stopped once
    ngspice's transient op began) from any of these: the 60 ns pass's nodeset, with or without the thermal nodes; the
    nodeset without the tap DACs' nodes; the nodeset with pf and gno at their DC. So what stops Newton at ss_hot is
    still not found. ngspice-45 as installed has no savesnap / loadsnap (neither string is in the binary).
  - From .ic of every node without uic (ngspice's initial operating point with every node held: dynamic gmin
    stepping completed) the deck ran through in 4.0 min. Once the slave resolved, the even slicer's input sat 13 mV
    off: the tap DAC's h1 at code 0 in the held state (se -13 mV with d = -1, 0.01 mV at tt from the operating point),
    and the 10, 3 and 1 mV decisions were wrong.
  - From .ic of every node but the tap DACs' pf, its MIM plate and gno (six nodes, which the initial operating point
    then puts at their DC): 4.6 min, and the decisions at 30, 10 and 3 mV came out right. |d| was 20.5 / 22.8, 8.8 / 8.1
    and 3.1 / 2.8 mV; clock-to-q grew from 35 to 43 ps. One of the two 1 mV decisions was wrong (d +0.41 / -1.10 mV: a
    residual near -0.35 mV, against 0.2 mV at tt from the operating point).
  - Freeing every node that moved more than 1 mV (363) or 5 mV (134, thermal nodes held) over the pass's last 5 ns:
    the initial operating point did not finish within 5.5 min.
- Cause (of the withdrawn uic start's residual, and of the 13 mV with .ic): the settling pass leaves the tap DACs at
  code 0 far from their DC. A start held at that state gives the DFE an h1 of about 13 mV at tap code 0. The uic start
  adds the jolt of the devices' internal nodes, which start at zero. What stops Newton from the nodeset at ss_hot is
  still not known (see above).
- Tried in a copy of the tree, NOT in the project's benches/charac.py (the trial stopped at the noise deck, so it is not taken in yet): IC_FREE, run_settled(ic_start=True) for the slicer decks: when no operating point is found,
  the slicer deck itself starts from .ic of the settling pass's end state. Every node is held except IC_FREE (each tap
  DAC's pf, xcpf.1 and gno). The start uses no uic, and the deck's schedule and every check are unchanged. The
  characterisation's note names the start. The static deck keeps its uic start. At tt, ss_cold and ff_cold the decks
  still start from the operating point, so nothing changes there.
- Run: `taskset -c 0 signoff sim signoff/ilinkctlerx.toml model --corner ss_hot`, uncommitted tree on top
  of 9ddd172, schematic: both slicer decks ran from that start. slicer_sens took 302 s and slicer_loop
  314 s, after 100 s and 101 s spent on the failed operating points; meas_slicer's checks passed, and pulse and ac
  followed. |d| per amplitude: 20.5 / 22.8, 8.8 / 8.1, 3.1 / 2.8 mV, then 0.41 / 1.10 mV with the first 1 mV
  decision wrong. So the sensitivity is at the 3 mV amplitude (about 2.8 mV), against 1.09 mV at tt. The run then
  stopped at the noise deck: it too found no operating point from its nodeset ("Transient op started"), and it has no
  fallback (.noise needs a DC operating point). The deck was stopped by hand after 3.5 min, so train_us, status,
  codes and margin_1e12_ui at ss_hot are still not measured. tt was not rerun with the change; its decks take the
  operating point's path, which the change does not touch.
- Open: the noise deck's operating point at ss_hot; what stops Newton at ss_hot; the remaining -0.35 mV at the slicer
  (the trim DACs' vbn and the thermal nodes are still held at the 25 ns values); a short test of IC_FREE's selection.

## Characterisation without the whole-circuit nodeset, and at ss_hot: attempt 3 of the ss_hot model bench (not met)
- Aim: no deck depends on an operating point found from a whole-circuit .nodeset (a latch that is only a load
  gets a .nodeset on its two output nodes at a stated decision; the latches and the DFE loop run transients
  from a stated start), and the model bench runs through at ss_hot. Runs: single decks by hand with ngspice,
  one core each (cores 2 and 3), each deck written by benches/charac.py's own deck functions at fc3e3a3 on
  the netlist of `signoff sim signoff/ilinkctlerx.toml model --corner tt` at fc3e3a3 (committed tree,
  schematic), with that run's header and the same header's lines set to the ss_hot, ss_cold and ff_cold
  corners of the locked list (models, .temp, vdd, vddl).
- Seen, the noise deck (whole dfe, clocks held, no deserialiser) with a .nodeset on the three holding
  latches' outputs alone (the even and error slaves' q at +1, the odd master's mp/mn at +1): no operating
  point at tt and at ss_hot (plain Newton met "The temperature limiting function received NaN", then dynamic
  and true gmin stepping, source stepping and ngspice's transient op failed: 5.5 min of CPU a deck).
- Seen, one slicer alone at ss_hot (its input through 200 ohm from a source at +10 mV, clocks held, output
  loaded by 5 kohm): with no .nodeset Newton found the held slave at +0.280 V; with a .nodeset on q_p/q_n at
  either decision (also at the exact values of that solution) Newton ended at the slave's symmetric point
  (q = -4 uV), the unstable one. So a .nodeset on a latch's outputs alone does not give ngspice 45 the stated
  decision.
- Seen, what stops Newton at ss_hot is not a latch: plain Newton (gmin and source stepping off) fails at
  ss_hot as soon as os_dac sits at ugbuf's outputs (bias, rx_term, ctle1, ctle2, ugbuf alone converge; with
  os_dac the NaN), and fails there also from a .nodeset of every node at that circuit's own operating point
  (found by dynamic gmin stepping in 1.9 s). Decks without a latch (ac, dc_os, the DAC decks) converge at
  ss_hot only by gmin stepping. With a latch that holds, gmin stepping fails at every corner tried (the
  latch is symmetric at large gmin and the continuation meets its bifurcation as gmin falls), even from
  the exact operating point with the latches held (the noise deck at ss_hot: 10 min, stopped by hand).
- Seen, a start with `.ic` on the three holding latches' outputs alone (no uic: ngspice's transient
  operating point holds those six nodes): the noise deck's circuit found its operating point at ss_hot by
  dynamic gmin stepping in 26 s, but not at tt (gmin and source stepping and the transient op failed, 44 s;
  also with noopiter and with gmin 1e-10). The slicer sensitivity deck (the deserialiser's first stage on
  the outputs: ten latches hold at t = 0, each given `.ic` at +1) found none at tt or at ss_hot ("singular
  matrix" at the even slave's hold device at tt, 1.7 to 1.9 min each).
- Cause: ngspice 45's Newton at 125 C meets a NaN in the HBTs' self-heating from any start, so the
  operating point must come from gmin stepping, which a holding latch stops; no ngspice option tried (itl1
  1000, rshunt 1e9, gmin 1e-10, noopiter, an optran line) changed that. The linear decks (.ac, .noise) need
  that operating point, so .noise at the summer with the slicers as its load has no operating point at
  ss_hot by any start tried.
- Not fixed: the decks keep the settling pass and its nodeset (tt, ss_cold, ff_cold run through with it);
  ss_hot's slicer and noise decks still find no operating point, so the model bench and the lane run no
  bits there (training_time, margin_1e12 and the lane's rows at ss_hot pending). This is the third failed
  attempt at the ss_hot model bench (after 660986b and 9ddd172, the entries above). Left to try: a noise
  deck whose slicers' latches are monostable by construction during the continuation (not found with a
  static clock: every static clock level leaves one latch of each slicer holding); a newer ngspice whose
  VBIC self-heating survives the first Newton step at 125 C.

## Model bench at ss_hot: attempt 4 (the slicer decks run; the noise deck finds no operating point)
- Runs: `taskset -c 2,3 signoff sim signoff/ilinkctlerx.toml model --corner ss_hot --out <run folder>` twice, in a
  clone of a03dc57 with the changes of this entry on top (uncommitted there, schematic).
- Seen: every deck but noise ran through. The static deck took its start with uic (no operating point from its
  nodeset). The two slicer decks found no operating point from their nodesets and started from .ic of every node of
  their settling pass but the tap DACs' pf, its MIM plate and gno (no uic; the trial of 9ddd172, taken into the bench:
  run_settled's ic_start, ic_free), 157 and 155 CPU s; their checks pass: slicer_sens_v 2.12 mV (at the 3 mV step; one
  of the two 1 mV decisions wrong), slicer_ckq_s 48.4 ps, slicer_tau_s 4.77 ps, dfe_loop_s 48.6 ps (figures of the
  bench's own analysis on the run's waveforms; the run wrote no parameter file). The noise deck found no operating
  point from its nodeset. Its failed operating point ran on through all seven analyses of its control section, each
  failing again (8 min, the first run, stopped by hand).
- Tried for the noise deck (the second run): ngspice's transient operating point (`optran 0 0 0 0.1n 30n 0`, no
  Newton, no gmin or source stepping) from .ic of the three holding latches at +1: "Transient op failed, timestep too
  small" after 5 min. The same deck by hand with 50 ns had not finished its first operating point after 3 min (cores
  busy); on fc3e3a3's netlist the 50 ns transient op had found one at tt and ss_hot in 45 s, with the tap DACs' pf at
  0.81 V against 1.14 V at DC (5.4 mV at the summer at tap code 0), and 5 us in 2 ns steps lost its time step. Not
  taken into the bench.
- Fix: a run now stops at its first failed operating point (py/ilink/charac_ng.py, STOP): that failure costs one
  operating point, not seven. The slicer decks' start from .ic (ic_start) stays. Not fixed: the noise deck's operating
  point at ss_hot, so the model bench still stops there (training_time and margin_1e12 at ss_hot, and the lane's
  rows there, pending: the fourth failed attempt).

## Model bench at ss_hot: attempt 5 (the noise deck without a latch; the bench runs through)
- Cause met in attempt 4: `.noise` at the even summer needed a DC operating point of the whole dfe, where three
  latches hold under the static clock; at ss_hot Newton meets the NaN of the HBTs' self-heating and gmin stepping
  stops at a holding latch. The summer sees of each slicer only its preamplifier's input (an always-on degenerated
  pair ahead of the master), so the noise deck needs no latch.
- Fix (benches/charac.py, df56143): the noise deck's circuit is frontend()'s new mode "preamps": the chain (pads,
  ctle1, ctle2, ugbuf, os_dac), both summers with their tap DACs (code 0, as before), each feedback input held at
  the decision +1 like a slicer's output (fb_p through 320 ohm from vcc, fb_n through 320 ohm from vcc - 0.29 V:
  rls and the slave's 0.9 mA), the dfe's wire loads (18 fF a feedback leg, 15 fF a summer output leg), and on each
  summer's outputs two epre_dummy (the error slicer's input stage with its loads): on se for the even and error
  slicers, on so for the odd slicer and the odd summer's dummy. No latch, no settling pass and no nodeset: ngspice's
  dynamic gmin stepping finds every operating point of the deck. The figure is still .noise at the even summer's
  output referred to its input by the summer's own AC gain. The whole-dfe deck stays as deck_noise(dfe="noload")
  for comparison.
- How the load differs: the data slicers' own preamplifier is 0.9 mA, rdg 292 ohm, rlp 200 ohm, tail Nx=1;
  epre_dummy is the error slicer's 1.6 mA, 300 ohm, 120 ohm, Nx=2 (its gain to the collectors 0.33 against 0.52,
  so less Miller capacitance: 3.6 against 4.1 fF a leg in the slicer bench). The trim and level DACs' currents on
  the preamplifiers' outputs are not in the deck either.
- Measured, the noise deck by hand at tt (one core, `charac.py`'s own deck_noise / meas_noise at df56143 on the
  model bench's cells with epre_dummy concatenated as the netlist and a header of the locked tt corner,
  schematic), side by side:

  | circuit | noise_in_v_rms (0/0, 36/36, 63/63) | sum_k | sum_p_hz | buf_k | buf_p_hz | odd summer k, pole | CPU s |
  |---|---|---|---|---|---|---|---|
  | whole dfe, three latches held (settling pass + nodeset) | 1.109 / 1.337 / 1.5152022 mV | 1.22417 | 19.19 GHz | 1.07119 | 27.78 GHz | 1.2242, 19.23 GHz | 16 + 20 |
  | preamps (epre_dummy x 4) | 1.109 / 1.337 / 1.5152026 mV | 1.22403 | 19.59 GHz | 1.07126 | 27.76 GHz | 1.2240, 19.59 GHz | 6 |
  | preamps, a copy of the data slicers' input stage for them (a run-folder subcircuit, not a block) | 1.109 / 1.337 / 1.5152709 mV | 1.22427 | 19.30 GHz | 1.07126 | 27.77 GHz | 1.2243, 19.30 GHz | 6 |

  The input-referred noise is the same to 6 digits (the summer's output pole divides out when the noise is referred
  by the summer's own gain); the summer's pole is 2.1 % higher, 1.5 % of it the data slicers' larger preamplifier
  capacitance, 0.6 % the rest (DAC currents, the latches behind). Not worth a new leaf with the data slicers'
  input stage.
- The same deck at the other corners (by hand, same netlist, the locked corners' headers): converged at all four,
  each operating point by dynamic gmin stepping: noise_in_v_rms 1.601 mV (ss_hot, 17 CPU s), 1.493 mV (ss_cold,
  7 s), 1.400 mV (ff_cold, 8 s), 1.515 mV (tt, 6 s).
- Runs of the model bench, `taskset -c 2,3 signoff sim signoff/ilinkctlerx.toml model --corner C --out RUNFOLDER`
  in a clone of df56143 (committed tree, schematic; the clone's .venv a link to the project's):
  ss_hot ran to the end: charac_cpu_s 791.2 (the noise deck 16 s; ac 118 s; slicer_sens and slicer_loop 177 and
  167 s from their .ic start, after 54 and 50 s of a failed nodeset start; static from its uic start), train_us 5.882,
  train_done 1, codes CTLE 56 / 56, os 63, tap 15, trims 31 / 31 / 33, lvl 50, margin_1e12_ui 0.5391,
  eye_height_1e12_mv 132.55, assumed noise 1.601 mV rms (wall 475 s, 820 CPU s for the whole bench).
  tt: charac_cpu_s 227.0, train_us 6.950 (done), codes CTLE 57 / 56, os 63, tap 37, trims 31 / 31 / 32, lvl 56,
  margin_1e12_ui 0.5156, eye_height_1e12_mv 136.30 (wall 137 s). ss_cold: charac_cpu_s 301.1, train_us 6.938
  (done), tap 16, margin_1e12_ui 0.6016. ff_cold: charac_cpu_s 277.1, train_us 6.877 (done), tap 57,
  margin_1e12_ui 0.3750.
- tt against the tree before (the same command in a clone of e01405d, the whole-dfe noise deck): the parameter
  files differ only in buf_*, sum_* and noise_in_v_rms as in the table, and in off_even_v / off_odd_v / off_err_v
  by 0.012 % (the thresholds are referred to the input by sum_k); train_us 6.950 both, margin_1e12_ui 0.5156
  both, codes the same but tap 35 there against 37 here. eye_height_1e12_mv moved 128.02 -> 136.30: rx_stateye on
  both parameter files at taps 35 and 37 (the other codes the same) gave 128.02 / 145.67 (before) and 144.49 /
  136.30 (here), with the worst aggressor edge offset jumping between 0, 81, 87 and 94 ps: that figure moves by
  up to 14 % between two neighbouring tap codes on the same blocks, because the aggressor's worst edge is found on
  a 16-step grid; margin_1e12_ui was 0.5156 in all four.
- ff_cold against the tree before (the same command in a clone of e01405d): the parameter files differ only in
  buf_*, sum_* (sum_p_hz 21.95 -> 22.40 GHz, +2.0 %), noise_in_v_rms (1.39963 -> 1.39953 mV) and the offsets
  (0.003 %); train_us 6.877 both, margin_1e12_ui 0.3750 both, tap 56 there against 57 here. So ff_cold's
  margin_1e12_ui of 0.375 UI (0.523 UI at 06b9058) and its tap code near the top of the range come with the tree
  of e01405d, not with this deck: not run down here.

## Error slicer: the level's threshold at every code measured (not the agreement's cause), and the slicers' own noise
- Seen before: lvl_v came from the static deck's thresholds at level codes 8, 32 and 56 through the level DAC's
  current (a quadratic in the current), trimx_v from trim codes 1, 32 and 63 through the even slicer's trim DAC's
  current; the lane's error_slicer_agreement missed 90 % at ss_cold and ss_hot, every disagreement an e = 1 with
  the even summer 21 to 60 mV under the model's threshold, at level codes 50 to 62.
- Attempt 1 (not kept): the preamps circuit (the noise deck's, no latch) with the real error slicer and the even
  data slicer in place of their epre_dummy copies, their trim DACs and the level DAC on their it nodes, clocks
  held: dynamic and true gmin stepping, source stepping and then ngspice's transient op failed or did not end at
  tt and ss_hot, with a .nodeset on the slicers' outputs as well (stand-alone ngspice on the tt and ss_hot headers
  and cells of the clean-clone run at 9b2d03f, decks from benches/charac.py of the uncommitted tree on top of
  3465571, schematic; one core each, stopped after 1 to 2 minutes).
- Attempt 2 (not kept): the level and trim DACs on the error slicer's input stage in the preamps circuit (its load
  nodes, xpre_x.o_p / o_n) with their code pins swept by the bench in DC (nested with the pad level, then with a
  threshold servo): almost every code step failed Newton's method and went to gmin stepping, 2 to 5 s a point at
  tt; pins moved in quarter codes did not help (the DAC's CMOS decoders switch within a step); lvl_dac alone
  (deck_dac_dc's deck, its outputs held at 2.3 V, tt) sent 55 of its 64 points to gmin stepping.
- Fix (benches/charac.py deck_errthr / meas_errthr; py/ilink/charac.py servo_thresholds, join_sweeps, own_noise;
  eff24fa, 0a2b629): the preamps circuit at CTLE 0/0 with the real level DAC and the error slicer's trim DAC (its
  dfe instance parameters) at their mid codes on the error slicer's input stage (epre_dummy on the even summer),
  and on its load nodes each code's differential current less the mid code's (each DAC alone at every code, the
  dacs transient, which now carries the error slicer's own trim DAC as a DAC of its own) from a bench source
  indexed by a code source; a bench servo (100 V/V, +-1 V) in series with the pad source holds the stage's
  outputs equal; DC sweeps of the level code (trim at mid) and of the trim code (level at mid), each from the mid
  code down and then up (with the servo on, the operating point at code 0 was not found at ss_hot; at code 32 it
  was); the threshold is the summer's output there less the servo's residual over the stage's gain. lvl_v and
  trimx_v are its shifts from the mid code's threshold; off_err_v stays the static deck's (the error slicer itself
  in the whole dfe). The master behind the stage is balanced where the stage's outputs cross (no offset at a
  corner without mismatch) and is not in the deck. At 1000 V/V the deck took 49 s at ff_cold (one core), at 100
  V/V 24.5 s, every threshold within 0.09 mV.
- Measured (the model bench, `taskset -c 0,1 signoff sim signoff/ilinkctlerx.toml model --corner C --out
  RUNFOLDER`, schematic; tt, ff_cold and ss_hot on an export (`git archive`) of 0a2b629, ss_cold of 9d3ab93, the
  same deck at 1000 V/V): the new lvl_v against the interpolated one of the clean-clone run at 9b2d03f (its lane
  folders' model parameter files), at the level codes the lane used: tt code 55 -2.51 mV (186.12 against 188.63
  mV), ss_hot code 50 -1.35 mV (160.20 / 161.55), ss_cold code 58 -4.30 mV (210.32 / 214.62), ff_cold code 62 -3.26 mV (221.91 /
  225.17); over codes 50 to 63 -1.2 to -5.4 mV at the four corners. Against the static deck's own thresholds (each
  as its shift from code 32) at level codes 8 / 56: +1.86 / -2.57 mV (tt), +0.91 / -1.49 (ss_hot),
  +0.38 / -3.90 (ss_cold), +2.23 / -2.83 (ff_cold); the mid-code thresholds themselves (the errthr deck's
  against the static deck's) differ by 0.2 to 2.6 mV. The level's step is 8.3 mV a code at tt (6.3 mV at the
  major carry 31 to 32) and 9.3 mV at ss_hot, even to the end codes. So near the logic's codes the measured
  threshold lies 1 to 5 mV under the interpolated one, not 20 to 60 mV: the interpolation is not the cause of the
  agreement's misses (they lie before 26 ns of the lane: the entry "The error slicer's disagreements at the
  lane's start").
- The slicers' own noise, slicer_noise_v_rms (now written; the model counts it, slicer_noise_counted = 1): the
  same deck with the servo off, pads at 0, level and trim at mid: .noise at the error slicer's input stage's
  outputs less the even summer's output noise carried through the stage's gain, referred to d by that gain, 1 MHz
  to 20 GHz: 1.216 mV rms (tt), 1.520 (ss_hot), 1.134 (ss_cold), 0.987 (ff_cold), against 1.16 to 1.25 mV of the
  summer's own at d in the same deck. One figure for every slicer: the data slicers' input stage (0.9 mA, 292 ohm,
  200 ohm) is no block of its own and not in the deck, nor is the master's input pair behind either stage (its
  noise reaches d divided by the stage's gain, about 0.32). With it at tt: margin_1e12_ui 0.4922 (the same
  without it at 04c3b03), eye_height_1e12_mv 73.91 (81.50 there), noise_at_slicer_v_rms 2.218 mV.
- CPU (charac_cpu_s of these runs, on this machine shared by 8 workers; before: the clean-clone run's model
  folders at 9b2d03f, and 04c3b03's model bench at tt): tt 252.6 s (250.6 / 328), ss_hot 902.2 (892;
  841.9 at 1000 V/V), ss_cold 381.8 at 1000 V/V (389), ff_cold 425.2 (377). Of it the errthr deck 12 / 30 / 39 (at
  1000 V/V) / 31 CPU s, and the dacs transient with the third DAC 20 / 31 / 25 / 34 s (20, 20, 19, 18
  before). The rest moves with the machine's load more than that: the same slicer_sens deck took 159 and 230 CPU s
  in the two ss_hot runs here.

## Characterisation at ss_cold: the static deck's transient from its operating point stopped at 0.33 ns
- Seen: `taskset -c 0,1 signoff sim signoff/ilinkctlerx.toml model --corner ss_cold --out RUNFOLDER` in the
  working tree at eff24fa (other files' changes uncommitted) and again on an export of eff24fa (schematic):
  charac FAILED at the static deck: its transient from the operating point found from the settling pass's
  nodeset stopped at 0.327 ns, the time step collapsed at xdfe.xlvl.xqref (lvl_dac's reference HBT) as the pads
  ramp to the first decision's level. The deck's text is the clean-clone run's at 9b2d03f, which ran at ss_cold;
  of the cells only trim_dac differs (its ifs parameter, 160 uA on the error slicer's instance: e87dfc1).
- Fix (benches/charac.py run_settled, 48f1239 and 9d3ab93): a deck that has a start from the settling pass's
  end state (the static deck) takes it also when its transient from the operating point meets a collapsed time
  step, as when no operating point is found; the parameter file's start note says why. The first wording quoted
  ngspice's message, which the sign-off tool read as the bench's failure (the bench ran through, the rows not
  measured); the reason names the time and the device only now, and a failed operating point (ngspice's
  transient op ending in a small time step, as at ss_hot) is still named as one (104b922; the ss_hot run of
  0a2b629 above still called it a stopped transient). Run at 9d3ab93 (an export): the static deck
  started with uic, the bench met both rows: train_us 6.483, margin_1e12_ui 0.5859, charac_cpu_s 381.8 (static
  13 s of its failed start and 62 s from the pass's end state; 69 s from its operating point at 9b2d03f). The
  start's effect at tt (the note's IC_EFFECT): h1 within 0.13 mV, level thresholds within 0.3 mV, trim thresholds
  within 2.4 mV.

## Error slicer's threshold at every code: the real DACs' code pins stepped in a transient (no bench current source)
- Seen before: deck errthr (eff24fa, 0a2b629) held the level DAC and the error slicer's trim DAC at code 32 and added
  each other code's differential current (from the DACs alone, the dacs transient) on the error slicer's input
  stage's load nodes with a bench current source: an ideal source standing in for the DACs' code steps.
- Checked against single operating points of the real code pins (a deck of the new circuit with DC code sources,
  one `op` a code, servo on: level codes 0, 8, 16, 24, 31, 32, 33, 40, 48, 56, 63 and trim codes 0, 63; 24 s at tt,
  51 s at ss_hot, many points through gmin stepping; stand-alone ngspice on the header and cells of the earlier
  model-bench run folders of 0a2b629 at tt and ss_hot, schematic, one core): the bench-source deck's level shifts
  (from code 32) lay off them by up to 0.41 mV at tt (code 56) and 1.25 mV at ss_hot (codes 8 and 56: its list's range
  0.9 % too wide); its trim shifts within 0.01 mV.
- Attempt 1 (not kept): the same circuit with the real code pins through 1 kohm from pwl sources, one transient from
  the operating point at the mid codes (level 32, 31 .. 0, 32, 33 .. 63, then the trim likewise), 3 ns a code,
  a 100 ps largest step, the servo of the DC deck given one pole (5 ns) so the loop crosses near 0.7 GHz: 132 CPU s
  at tt (5,675 points, 23 ms each, mostly the devices' load), and the level's shifts off by up to -3.2 mV; the mid
  code read after code 0 lay 2.0 mV from its first reading. Cause: a slow tail. After the jump 0 -> 32 the
  threshold overshoots by 2.6 mV and decays over some 15 ns (about 1 % of the step); in a walk of single steps each
  code lags by its predecessors' tails (with 4 ns a code: -0.44 mV down, up to +0.95 mV up at tt against the
  operating points; 6 ns at ss_hot: -0.24 / +0.66 mV). The settling check over a hold's last 30 % did not see it
  (0.03 to 0.1 of a step).
- Fix (benches/charac.py deck_errthr, errthr_schedule, meas_errthr; py/ilink/charac.py hold_tables; 61a1996): 20 ns a
  code, 80 ns after each jump (back to 32 after code 0, and the trim list's first hold with the level back from 63);
  code edges 300 ps; the figures are read where the circuit has settled, so the time step may grow (trtol 40, largest
  step 10 ns): about 2,200 points, the same CPU as 4 ns a code. Each code's figure is the mean of its hold's last
  10 %; the run fails when a hold's threshold moved by more than 0.02 of its list's mean step over its last 30 %, or
  when the mid code read after code 0 is more than 0.1 mV from its first reading (the slow tail's own check).
  Against the operating points above: every checked code within 0.031 mV at tt and 0.028 mV at ss_hot (the same
  run folders' cells). Against the bench-source deck's lvl_v and trimx_v on the same cells: tt 0.42 mV at most
  (level), 0.04 (trim); ss_hot 1.26 / 0.04 mV; ff_cold 0.25 / 0.03 mV (errthr alone, stand-alone ngspice, one core:
  45.4 CPU s at tt, 58.6 at ss_hot, 57.8 at ff_cold, the noise runs included; the DC deck took 12 / 30 / 25 s).
  errthr needs nothing from the DACs' runs now and runs beside them.
- Model bench (`taskset -c 0,1 signoff sim signoff/ilinkctlerx.toml model --corner C --out RUNFOLDER`, schematic):
  tt (uncommitted tree on top of 646293e, this deck and the lvl_dac of 0436334 uncommitted): met, errthr 50.7 CPU s,
  the bench 715 CPU s, 432 s wall; lvl_v within 0.27 mV, trimx_v within 0.04 mV of the bench-source deck's run at
  0a2b629. ss_hot (61a1996 with the lvl_dac of 0436334 uncommitted): met, errthr 59.7 CPU s, the bench 831 CPU s, 454
  s wall; lvl_v -2.29 mV (code 0) to +2.17 mV (code 63) from that run's, trimx_v within 0.04 mV: the level DAC's new
  reference in these cells (on the same cells as that run this deck gave +1.16 / -1.19 mV there, the paragraph
  above), not the deck. ss_cold (97be06c): met, errthr 58.5 CPU s, the bench 400 CPU s, 255 s wall; lvl_v within 0.57
  mV (code 0) and trimx_v within 0.06 mV of the run at 9d3ab93 (the DC deck at 1000 V/V). ff_cold (dffbb21): met,
  errthr 54.2 CPU s, the bench 448 CPU s, 242 s wall; lvl_v +2.57 (code 0) to -2.52 mV (code 63) from the run at
  0a2b629, trimx_v within 0.03 mV (on that run's cells this deck gave 0.25 mV at most: the level DAC's reference
  again). Against operating points of the real code pins on the tt and ss_hot runs' own cells (the check above,
  stand-alone, one core; 20 / 39 s): every checked code within 0.033 mV (tt) and 0.029 mV (ss_hot). The errthr deck
  costs 51 to 60 CPU s a corner against the DC deck's 12 to 39 s.

## The model bench's cost: where its CPU goes (tt, ss_hot)
- Runs: `taskset -c 4 env CHARAC_JOBS=1 signoff sim signoff/ilinkctlerx.toml model --corner ss_hot --out RUNFOLDER`
  and the same at tt on core 5, side by side, at 54a147c (committed tree, ctle1 extracted, the rest schematic).
- tt: 891 CPU s for the whole bench (charac 819, the two builds and rx_stateye the rest). Per deck (CPU s): static
  116, errthr 132, slicer_sens 120, slicer_loop 113, ac 84, dacs_trim_lvl_trimx 64, pulse 36, the three settling
  passes 29 + 31 + 28, dacs_os 28, noise 12, dc_os 8, dc_tap 4. Its parameter file is the one of `.ci/run` at
  8beda61 (ami/ilinkctlerx_tt.params) key by key, so ami/ilinkctlerx_ss_hot.params (that run's ss_hot file) stands
  for ss_hot's figures before.
- ss_hot (one core, shared part of the time with the trials below): signoff stopped it at its 30 minutes before
  ac and noise. Per deck: static's failed start 61 and its start with uic 130; slicer_sens's failed start 111
  and its .ic start 335; slicer_loop's 106 and 319; errthr 153, dacs 30 + 63, pulse 42, the passes 20 + 24 + 23,
  dc_os 19, dc_tap 7 (about 1,450 CPU s so far; ac took 118 s and noise 16 s in attempt 5's run).
- Where a failed start's CPU goes: Newton from the nodeset meets the self-heating NaN within seconds; ngspice's
  transient operating point (on by default: `optran 1 1 1 100n 10u 0`) then runs until its step collapses.
- Found: at ss_hot the settling pass leaves every latch at its symmetric point (de_p = de_n = 2.22432 V,
  the odd master's 2.22138 / 2.22139, dx 2.2249 / 2.2249 at the pass's end; at tt the error slicer's too): the
  tip at 2.5 ns comes while the bias block's vb is 0.63 V (0.90 V at 5 ns, 0.98 V at 25 ns), its tails nearly off.

## The decks' one start at every corner: three attempts, withdrawn (the start stays as it was)
- Aim: the static, slicer_sens and slicer_loop decks each from one stated start at every corner, no second try.
  Trials by hand on the ss_hot and tt headers and netlists of the runs above (the bench's own deck functions,
  scripts outside the project), then one tt model bench, all at 54a147c with the change on top (schematic).
- Attempt 1, a .nodeset on the holding latches' outputs alone at a stated decision (the even and error slaves
  +1, the odd master -1), the operating point by ngspice's own steps (static deck, ss_hot): plain Newton, dynamic
  and true gmin stepping and source stepping all failed; the transient operating point was still running after
  about 9 min (stopped).
- Attempt 2, the settling pass's tip moved to 6.0 ns (the bias up) and the deserialiser's clocks pulsed twice
  after it: every latch decided at ss_hot (de -0.297 V, dx -0.297 V, the odd master +0.277 V), but Newton from
  that nodeset still met the NaN (static, ss_hot, over 100 s, stopped). The pass then needs reltol 1e-4, gmin
  1e-10 and 50 ps steps: with the default reltol and 100 ps (gmin 1e-10 or not, 20 or 100 ps edges) its time step
  collapsed at lvl_dac's reference HBT (xdfe.xlvl.xqref) at the tip's clock edge (6.05 ns), at ss_hot and tt;
  so a pass costs 42 to 65 CPU s instead of 20 to 30.
- Attempt 3 (ad4c28a, 8d0daf6), every deck from .ic of its tipped pass's nodes but the tap DACs' free nodes,
  without uic: at ss_hot the static deck ran through (thresholds within 0.35 mV, h1 within 0.08 mV of the old
  start's), slicer_sens resolved all 8 decisions (slicer_sens_v 0.51 mV at the 1 mV step, a bound; ckq 57.5 ps;
  tau 4.74 ps; the old start's file: 1.82 mV, 48.8 ps, 12.1 ps, one 1 mV decision wrong) but cost 456 CPU s (its
  initial operating point, the .ic nodes held, went to gmin stepping). At tt
  (`taskset -c 4 env CHARAC_JOBS=1 signoff sim signoff/ilinkctlerx.toml model --corner tt`, 8d0daf6) the
  slicer_sens pass's time step collapsed at 3.61 ns at xlx.xqf_n: the bench failed.
- Withdrawn (25c39b7): the decks start as before (the nodeset's operating point, else the .ic or uic start). Not
  met: one start at every corner. Next: a DC operating point of the whole dfe at ss_hot (the NaN of Newton's
  first steps), or slicer decks that measure far enough from the start that its residue does not matter.

## The model bench's CPU: what was tried besides the start
- noopiter (taken, 25c39b7): the decks without a latch (ac, noise, dc_os, the DACs alone, errthr) go straight to
  ngspice's gmin stepping, which found every one of the ac deck's 64 operating points at tt after plain Newton had
  failed at each. The ac deck at tt by hand (`ngspice -b ac.sp`, the tt run's deck with `option noopiter`, core 4,
  schematic): 55.5 CPU s against 84; its 64 responses within 3e-9 of the run without it.
- errthr with 10 ns holds (40 ns after a jump) in place of 20 (80), tt, by hand on the tt run's netlist: 108 CPU s
  against 132, and its settling check failed (level code 32 moved by 0.030 of a mean step over its last 30 %,
  0.02 allowed). Not taken.
- The os DAC alone in a DC sweep of its code in place of its transient (tt, by hand): 75 CPU s against 28 (gmin
  stepping at each of the 128 codes), currents within +-0.08 LSB. Not taken; the trim and level DACs not tried.
- Not reached (a reason each): the slicer decks' 2 ps step and reltol 1e-4 (the clock-to-q figures' resolution);
  the static deck's 19 pad levels (fewer failed its zero crossings in an earlier attempt); the builds (make -C
  model and tb, about 55 CPU s, not the characterisation's).

## The characterisation's own clock and its sign tests (fixed)
- Seen: py/ilink/charac_ng.py ended an ngspice run after 1500 s of wall clock (a threading.Timer), and the model
  bench's make, rx_train and rx_stateye after 1200 / 900 / 900 s; py/ilink/charac.py slicer_figures accepted any
  tau > 0, so exactly flat clock-to-q rows (a fitted slope of 1.05e-27 s on one machine) passed there and
  tests/test_charac.py::test_slicer_figures_worst_clock_to_q_and_tau failed on that machine.
- Fix (74bce55): no clock of the project's own ends a run (ngspice's decks are bounded by their simulated time and
  its iteration limits, rx_train by its microseconds); tau is refused under TAU_FLOOR_S, half of 1 / (2 pi fT) at
  fT 300 GHz (0.27 ps; the slicers' own is 2 to 12 ps); the other fits and ratios that decide a figure have floors
  of their own with their reasons in py/ilink/charac.py (gains 0.01, noise 10 uV rms, steps 1 mV, threshold steps
  10 uV a code, DAC currents 0.1 uA, pulse peak 1e-3 V/V, an input at a decision 10 uV; the noise deck's one-pole
  fits k >= 0.01 and a pole in the band). Tests feed exactly flat rows and flat rows with 1e-18 s of noise (both
  refused), a slope just either side of the floor, and rounding-level inputs to each floor.

## The model bench at the four corners on 25c39b7 (after the changes above)
- Runs: `taskset -c 4,5 signoff sim signoff/ilinkctlerx.toml model --corner C --out RUNFOLDER`, tt with ss_hot,
  then ss_cold with ff_cold, two benches at a time on two cores (CHARAC_JOBS 2 each), 25c39b7 (committed tree;
  ctle1 extracted, the rest schematic), on a machine loaded by other runs (load about 10 on 8 cores).
- Wall / CPU of the whole bench: tt 1058 s / 896 s (charac 814; before, at 54a147c on one core alone: 1374 s /
  891 s, charac 819); ss_hot 1687 s / 2036 s (charac 1958; its failed starts 105 + 151 + 136 s; ac 242 s);
  ss_cold 1004 s / 996 s (charac 924); ff_cold 1128 s / 1063 s (charac 988). The same deck's CPU moved by up to
  40 % between the before and after runs at tt where nothing in it changed (pulse 36 -> 51 s): the aim of 3 CPU
  minutes a corner (6 at most) is not met, by a factor of 5 to 11.
- Figures against the files before (tt: this session's run at 54a147c; the others: the ami files, `.ci/run` at
  8beda61, whose tt file is this session's key by key): every key the same to its last digit but one ctle fit at
  one code a corner (tt ctle1 code 17, ss_hot ctle2 16, ss_cold ctle2 16, ff_cold ctle1 25: z by 0.2 to 1.6 %,
  p1 by 0.5 to 3.6 %, that code's delay by up to 0.12 ps, the fit's worst error within 0.003 dB; the entry above).
  Training: tt the same codes, train_us 6.342 and margin 0.4922 UI as before; ss_hot CTLE 0/7, 0/7, os 62, tap
  18, trims 33 / 34 / 34, lvl 51 (the codes of the 0ac77a2 run), train_us 6.394, margin 0.5312 UI; ss_cold
  train_us 6.579, margin 0.5859 UI; ff_cold 7.610, 0.4766 UI (their codes not compared: no run before here).

## The characterisation twice a corner in one sign-off run: a shared result tried, and withdrawn
- Seen: in the clean-clone run at 0567099 the model bench and the lane bench's own model step each ran benches/charac.py
  at each corner (the lane's model folder beside the model bench's: about 700 CPU s at tt and 1,840 at ss_hot each
  time, schematic), from the same header text and the same netlist but its first comment line ("* The cells of bench
  model" / "... lane"): one computation done twice (the trim fault's model benches run on a patched copy, another
  input, and stay their own).
- Tried (b43b04d, on its own branch, not merged): py/ilink/charcache.py; benches/model.py's step 1 through it. The second of the two benches waits on
  a lock (flock, held by the first while it computes; no timer) and copies the first one's parameter file when the
  entry is whole: its key is a SHA-256 of the header, the netlist without comment lines, benches/charac.py,
  py/ilink/*.py, parents/*.sp, channel/*.sp, every SIGNOFF_* setting but the three paths, PDK_ROOT, CHARAC_JOBS,
  ngspice, Python and numpy, the command line, and the run's own `.signoff` mark (inode and time); the entry lives in
  charac_cache/ of the run's folder (the nearest folder above SIGNOFF_DIR with that mark), which signoff empties when
  a run starts (seen: `signoff sim ... channel --out` into the folder below left .signoff, spec and spice only). A
  failed first run writes no entry; a missing or garbled entry (manifest, key, status, the file's SHA-256, a file
  that charac.read_params refuses) is removed and recomputed, never read. The bench prints charac_reused (1 when read)
  and, then, charac_source_cpu_s; charac_reused.txt in its folder names the folder whose decks and logs made the file.
  tests/test_charcache.py: the two benches' inputs give one key, each input changed gives another (header, netlist,
  each source kind, a new source file, six settings, the command line, numpy, another run's mark), a missing input
  fails, the second reads the first's, a failed first run (and one that exits) is not reused, eight kinds of spoiled
  entry are recomputed, the second waits on the lock, no run folder shares nothing.
- Run: `taskset -c 2,3 signoff sim signoff/ilinkctlerx.toml model lane --corner tt -j 2 --out RUNFOLDER` at b43b04d
  (schematic, ctle1 extracted): the model bench computed (charac_cpu_s 693.8, 524.8 s wall; cpu_s 747), the lane's
  model step waited 524.6 s on the lock and read it (charac_cpu_s 0.0, charac_reused 1; its cpu_s 53 for the builds,
  training and eye); both parameter files the same byte for byte, and the same as the run at 5e5c7f0 before (below)
  key by key; both trained to the same codes (CTLE 0/7, 0/7, os 63, tap 33, trims 31 / 31 / 32, lvl 57; train_us 6.342,
  margin_1e12_ui 0.4922, as the clean-clone run's). The lane was then stopped by hand in its transistor segments
  (not this change's): so no lane figure from a reused file was judged by signoff in this run.
- Saving: one characterisation a corner in each sign-off run (about 700 / 1,790 / 820 / 850 CPU s at tt / ss_hot /
  ss_cold / ff_cold in the clean-clone run's model folders), about 70 CPU minutes of the run's 692; not the aim of 3
  CPU minutes a characterisation, which no change here meets (the entries below).
- Withdrawn, not merged: the project's conventions for its sign-off benches (the shared tool and kit notes beside the
  project) say that benches share no results and write no cache, each run starting from the sources, and that the
  lane script measures the blocks and runs the model itself (that much is the model bench). A result one bench reads
  from another's folder breaks that, however it is keyed. b43b04d and 304176a stay on their branch only; the lane
  bench keeps its own characterisation, and the run its two a corner.

## The characterisation's CPU at tt: where it goes, and three trials not taken (the aim of 3 CPU minutes not met)
- Before: `taskset -c 2,3 signoff sim signoff/ilinkctlerx.toml model --corner tt --out RUNFOLDER` at 5e5c7f0
  (schematic, ctle1 extracted; two ngspice runs at once, the machine shared with other work): charac_cpu_s 664.3
  (434 s wall): static 103, errthr 102, slicer_loop 94, slicer_sens 91, dacs_trim_lvl_trimx 53, ac 48, pulse 38,
  dacs_os 28, the three settling passes 27 + 27 + 24, noise 7, dc_os 6, dc_tap 2 CPU s; its parameter file the
  clean-clone run's at 0567099 key by key, the same codes (CTLE 0/7, 0/7, os 63, tap 33, trims 31 / 31 / 32, lvl 57),
  train_us 6.342, margin_1e12_ui 0.4922.
- Where a deck's CPU goes (slicer_sens of that run by hand, `taskset -c 3 ngspice -b` with `rusage all`, core 3):
  7,825 equations, 1,563 time points (the 2 ps step limit over 2.8 ns), 5,331 iterations; 78 of its 86 s in the
  transient, 60 s of them loading the devices. perf (`perf record` of the same deck): psp103.osdi 35 %, libm 13 % (pow,
  log, exp of the models), ngspice itself 44 % (the npn13G2's model and the matrix), r3_cmc.osdi 3 %. Of the deck's
  about 850 MOS devices (PSP103) about 800 are in the DACs (os_dac 150, three trim_dac and lvl_dac 137 each, two
  tap_dac 48 each), which hold static codes there; about 216 npn13G2. Fewer devices a deck, or fewer decks that carry
  the whole dfe, is the lever; steps and tolerances move little.
- Trial 1, slicer_sens with a 5 ps step limit (by hand, same deck): 76 CPU s against 86 (902 points accepted, 156
  rejected). Not taken: 12 % of one deck for moved figures.
- Trial 2, slicer_sens from .ic of its settling pass but the tap DACs' free nodes (the ss_hot start, ic_start) at tt
  (by hand): ran through, 106 CPU s against 86 from the operating point; |d| at the 1 mV step 0.914 / 0.961 mV against
  0.976 / 0.907, slicer_ckq_s 31.5 against 30.5 ps, slicer_tau_s 2.17 against 2.06 ps. Not taken as the one start
  (more CPU at tt, other figures).
- Trial 3, the slicer decks on the parts of the dfe they measure (benches/charac.py frontend variants, uncommitted
  tree on top of 81f3fd5; `env SIGNOFF_HEADER=... SIGNOFF_NETLIST=... CHARAC_JOBS=2 taskset -c 2,3 .venv/bin/python
  benches/charac.py --only slicer --dev-dir RUNFOLDER` on the tt header and netlist of the clean-clone run):
  (a) the sensitivity deck with the even slicer, its trim DAC, both summers and tap DACs, epre_dummy in place of
  the error slicer and of the odd slicer, the even summer's feedback inputs held at a decision: settling pass 12.1
  CPU s (27.6), deck 48.4 (91); (b) the loop deck with both data slicers, epre_dummy in place of the error slicer:
  18.0 (26.2) and 77.7 (94). The loop figure moved little (dfe_loop_s 35.40 against 35.49 ps), but at the
  sensitivity deck's 3 mV and 1 mV steps the even slicer's input carried a residual of about 0.23 mV (|d| 1.17 /
  0.72 mV at the 1 mV step; 0.98 / 0.91 in the whole dfe), and about 0.22 mV of the other sign with the odd slicer
  kept and only the error slicer replaced (1.50 / 1.05 mV): slicer_sens_v 0.716 and 1.049 against 0.907 mV. So the
  odd slicer's toggling output (on the even summer's feedback pair, at tap code 0) and the error slicer's own
  decisions beside the even slicer (what epre_dummy does not copy) each reach the even slicer's input at that level:
  they are loads of the measured slicer, not blocks to leave out. Withdrawn (the decks keep the whole dfe).

## The start's failed attempts: the transient operating point off (81f3fd5), and why Newton fails from the nodeset
- Seen: in the clean-clone run at 0567099, where Newton from the settling pass's nodeset failed (ss_hot: static,
  slicer_sens, slicer_loop; ss_cold: slicer_sens) ngspice went on to its transient operating point, which failed
  too ("Transient op failed"); it found no operating point at any corner of that run (the model benches, the lanes'
  model folders, the faults'), and the decks that found one found it by plain Newton. Those failed attempts cost 80,
  129 and 133 CPU s at ss_hot, 41 s at ss_cold, before each deck's other start.
- Fix (81f3fd5): the deck run from the nodeset has `optran 1 0 0 0 1e-6 0` first in its control section (Newton on,
  no gmin or source stepping, as before, and a transient-op step of 0, which turns it off); the other starts are as
  they were. tests/test_charac_errthr.py: the deck from the nodeset carries it right after `.control`, the settling
  pass and the .ic / uic starts do not, and ngspice's "operating point could not be simulated" takes the other start.
- Runs: by hand on the clean-clone run's files (`taskset -c 2 ngspice -b`): tt slicer_sens with it, its output file
  the same byte for byte; ss_hot static with it, failed at once with that message after 54 CPU s. Then `taskset -c 2,3
  signoff sim signoff/ilinkctlerx.toml model --corner tt --out RUNFOLDER` at 01cc944 (code of 81f3fd5): its parameter
  file the same as 5e5c7f0's key by key, the same codes, train_us 6.342, margin_1e12_ui 0.4922; and `... --corner
  ss_hot` at 81f3fd5 (schematic, ctle1 extracted): the failed attempts 73.8 / 99.5 / 104.6 CPU s (static / slicer_sens
  / slicer_loop; 79.6 / 129.1 / 132.8 before), the same starts after them; its parameter file the same as the
  clean-clone run's at 0567099 key by key, the same codes (CTLE 0/7, 0/7, os 62, tap 18, trims 33 / 34 / 34, lvl 51),
  train_us 6.394, margin_1e12_ui 0.5312 (charac_cpu_s 2184.5 there against 1786.1: the load below). Again at d7aa4b5
  (`... --corner ss_hot`, cores 2 and 3 alone for this work, the machine at load 10 to 11): failed attempts 51.8 /
  85.2 / 98.6 CPU s (static / slicer_sens / slicer_loop), charac_cpu_s 1663.8 against the clean-clone run's 1786.1
  (903 s of wall; the bench's cpu_s 1730 against 1841), its parameter file again the same key by key, the same codes,
  train_us 6.394, margin_1e12_ui 0.5312.
  Both runs shared cores 2 and 3 with each other and with trials by hand (up to six ngspice processes on the two
  cores, the machine at load 12 on 8): their decks' CPU ran 10 to 50 % over the same decks' in quieter runs (tt
  charac_cpu_s 784.4 against 664.3 at 5e5c7f0 with nothing in it changed), so only the failed attempts' own figures
  above compare.
- Why Newton fails from the nodeset (by hand, `op` alone from each deck's nodeset of the clean-clone run, no stepping,
  no transient op, one core): at tt, ss_cold and ff_cold every deck converges in 20 to 28 iterations at the decks'
  reltol 1e-4, but slicer_sens at ss_cold runs to ngspice's limit (101 iterations, "temperature limiting function
  received NaN") at reltol 1e-4 and converges in 27 at the default 1e-3; from that converged solution as the nodeset
  (with or without the thermal nodes) Newton at 1e-4 again fails. At ss_hot slicer_sens and slicer_loop fail at 1e-3
  too. So the tight tolerance (set for the smallest slicer inputs) is what fails ss_cold's start, and something else,
  not found, ss_hot's; a failed Newton costs its full iteration limit, about 20 CPU s at ss_cold and 75 to 100 s at
  ss_hot (NaN in the models' arithmetic). `.options itl1=50` in the nodeset's file did not shorten it (101 iterations
  again; not taken).
- Not met: one start at every corner, and 3 CPU minutes a corner. Next, in this order: the decks' operating point at
  the default reltol and their transient at 1e-4 (two ngspice runs, or one run whose transient starts from the op),
  which would give ss_cold its operating point; what stops Newton at ss_hot at any tolerance; decks whose circuits
  hold fewer of the DACs' MOS devices without leaving out a load of the measured slicer (the entry above).

## The characterisation's CPU: attempt 2 (what each deck simulates that no figure uses; the failed start's cost)
- Aim: benches/charac.py at most 3 CPU minutes a corner, each deck from one stated start at every corner; else any
  large real cut. Baselines at c8ea402 (schematic netlists of signoff, ctle1 extracted), cores 2 and 3 only, both runs
  beside each other: tt `env SIGNOFF_HEADER=... SIGNOFF_NETLIST=... SIGNOFF_CORNER=tt SIGNOFF_VDD=2.5
  SIGNOFF_VDDL=1.2 CHARAC_JOBS=2 taskset -c 2,3 .venv/bin/python benches/charac.py --dev-dir RUNFOLDER` on the header
  and netlist of a tt lane run: 573 CPU s, 707 s wall (static 90 + its pass 18, slicer_loop 100 + 19, slicer_sens 93 +
  19, errthr 88, dacs_trim_lvl_trimx 43, pulse 37, ac 31, dacs_os 23, noise 6, dc_os 4, dc_tap 3); ss_hot `taskset -c
  2,3 signoff sim -j 2 signoff/ilinkctlerx.toml model --corner ss_hot --out RUNFOLDER`: charac_cpu_s 1410 (2219 s
  wall): slicer_sens 305 and slicer_loop 283 (their .ic starts), their failed starts from the nodeset 68 and 98,
  static's 36 and its start with uic 111, ac 185, errthr 116, dacs 22 + 51, pulse 37, noise 25, dc_os 15, the passes
  15 to 18 each. (This machine ran the same decks about 1.6 times faster than the one of ami/*.params: 905 / 2243.)
- Where a failed start's CPU goes (ss_hot, by hand: the static deck's operating point alone from its nodeset, `rusage
  all`): 101 iterations, each load about 1.3 s against about 0.02 s for a converging iteration of the same circuit:
  from an early iterate on, every node is NaN (the HBT model's "temperature limiting function received NaN") and the
  models' arithmetic on NaN is that slow. ngspice's NIiter keeps at least 100 iterations whatever itl1 says
  (`option itl1=30` in the control section: 101 iterations again). Without the tap DACs' free nodes (pf, gno) in the
  nodeset: the same NaN, 101 iterations.
- Taken (b388caf): the deck from the nodeset is Newton alone (gminsteps=0 srcsteps=0, optran off), which never
  retries an iterate, so the run is stopped at that message and takes its other start as on the failure itself. By hand
  at ss_hot on the baseline's decks (charac_ng.run with the stop): static 7.9, slicer_sens 12.4, slicer_loop 12.8 CPU
  s against 36.2, 67.9 and 98.2. The message alone is no failure elsewhere: at tt dc_os, dc_tap and errthr print it
  and converge (in dc_tap ngspice's gmin stepping starts right after it), at ss_hot the dacs, pulse and errthr too;
  no deck from the nodeset printed it at tt, where Newton from the nodeset converges. Not the aim: ss_hot's decks
  still start a second time.
- Tried and withdrawn (b388caf, da48652; out at e74d99d): the .ic start without uic (ss_hot's slicer
  decks) straight to gmin stepping (noopiter), its log at ss_hot showing "Starting dynamic gmin stepping" first. In the
  ss_hot run of the whole characterisation at cb525d4 (below) the slicer figures were the same to the last digit, but
  slicer_sens took 345 CPU s against 305 and slicer_loop 271 against 283: no saving shown (the same two decks without
  it took 383 and 381 at fa528bb, a run whose unchanged decks took about 12 % more than the baseline's: the spread from
  run to run is larger than what the change could save). Where their CPU goes (that run's
  rusage): slicer_sens's initial operating point, the .ic nodes held, 168 iterations of gmin stepping whose load time
  was 540 s of the log's 650 (wall, two runs a core), the 1,407 time points of its transient 109 s; slicer_loop 148
  and 1,704 likewise. The operating point of the .ic start, not its transient, is ss_hot's cost.
- Taken (d41c167): the sensitivity deck ends 20 ps after the period that follows its last decision (it ran 0.5 ns
  after that edge; charac.decisions reads q to the period's end): 2.52 ns instead of 2.8. tt (run at d41c167): every
  slicer figure the same to its last digit.
- Taken (8a2a40f): the pulse deck's first pulse at 0.08 ns instead of 1 ns (the deck at DC before it: about 400 time
  points at the 2.5 ps step limit), its run 15 ns instead of 16: pulse_victim_v and pulse_fext_v within 1e-10 V/V at
  tt and 1e-9 at ss_hot (the file's last digit). Tried with it and withdrawn (79c1f45): the slicer decks from their DC
  operating point clocked from 0.05 ns instead of 0.3 (about 125 time points at DC fewer at the 2 ps limit): the same
  circuit shifted in time, yet at tt slicer_ckq_s moved by -0.35 ps (30.469 -> 30.117 ps, -1.2 %), slicer_tau_s by
  -1.2 % (2.0595 -> 2.0347 ps), dfe_loop_s by -0.036 ps: another grid of time points, whose crossings are read by
  linear interpolation between 2 ps points. Not numerical noise of a size to accept; the decks keep 0.3 ns.
- Taken (4237033): vl (the code pins' high level) from the header's vddl by `.csparam`, not from an operating point of
  its own (one of 65 in the ac deck, of 7 in the noise deck); dc_os runs one operating point where it ran two. dc_os
  and the noise deck's outputs by hand at tt: the same to the last digit.
- Tried and withdrawn (d41c167, cb525d4): the ac deck's 64 operating points by Newton from a .nodeset of the mid codes'
  operating point (a first run, ac_op, by gmin stepping). tt by hand: 780 iterations against 7,500, 32 against 41 CPU
  s, the responses within 1.2e-7 (relative), ctle2's fit at code 24 on its other minimum (z 5.868 -> 5.883 GHz, p1
  12.67 -> 12.74 GHz, the entry "The ctle fits at one code move with the data's last bits"). ss_hot by hand: Newton
  from the nodeset met the NaN at the first codes and gmin stepping followed; with noopiter the dynamic gmin stepping
  from the nodeset failed at 3 of the first 8 codes (true gmin stepping then), 3 codes in about 4 minutes of a
  contended core against 185 CPU s for all 64 from ngspice's default start. The deck is as before.
- Tried and withdrawn: `.options klu` on slicer_loop (tt): "KLU mode cannot create a new element" for the nodeset,
  the run ended at once ("out of memory"). The DACs' transients at a 1 ns step limit instead of 200 ps (dacs_os, tt,
  by hand): 20.5 against 23.0 CPU s, the per-code currents moved by up to 0.053 LSB. The pulse deck at a 5 ps step
  limit instead of 2.5 ps (tt, by hand): 19.6 CPU s, but the victim's pulse moved by up to 0.50 mV (peak 148 mV) on
  its edge. Neither taken: figures moved beyond numerical noise.
- Not reached: the slicer decks (1,707 time points, 5,754 iterations for slicer_loop at tt, 73 % of its time the
  devices' load, 16 % the factor: the 2 ps limit and reltol 1e-4 the figures need), the static deck's 95 held pad
  levels, errthr's 128 holds of 20 ns; the DACs' 800 MOS devices at static codes in every deck that carries the dfe.
- Figures of the tree as left (fa528bb: the stop at Newton's NaN, the sensitivity deck's end, the pulse deck's start,
  vl by .csparam, dc_os's one operating point, rusage in every deck), each run beside the other on cores 2 and 3. tt:
  `env SIGNOFF_HEADER=... SIGNOFF_NETLIST=... SIGNOFF_CORNER=tt SIGNOFF_VDD=2.5 SIGNOFF_VDDL=1.2 CHARAC_JOBS=1
  taskset -c 3 .venv/bin/python benches/charac.py --dev-dir RUNFOLDER` at fa528bb against the same on core 2 at
  c8ea402: 638 against 655 CPU s (1197 / 1215 s wall): slicer_sens 91.5 against 105.4, pulse 28.3 / 31.8, ac 37.3 /
  40.3, noise 4.8 / 5.6, dc_os 4.7 / 5.4, the rest within 3 %. ss_hot (`... SIGNOFF_CORNER=ss_hot SIGNOFF_VDD=2.375
  SIGNOFF_VDDL=1.14 CHARAC_JOBS=2 taskset -c 2,3 ...` at fa528bb, beside the tt pair) against the baseline's model bench
  above: 1457 against 1410 CPU s, 1589 against 2219 s wall; the failed starts 7.0 + 12.5 + 13.0 against 36.2 + 67.9 +
  98.2 CPU s; the decks that did not change took 5 to 13 % more (static 124 / 111, errthr 131 / 116, dacs 26 + 57 /
  22 + 51), the slicer decks' .ic starts 383 + 381 against 305 + 283.
- The parameter files: at tt every key the same to its last digit but pulse_victim_v and pulse_fext_v (at most 1e-10
  V/V: the shifted run's last digit); at ss_hot likewise (at most 1e-9 V/V); the slicer figures, thresholds, DAC
  lists, ctle fits, noise and offsets the same to the last digit at both corners. The two baselines (tt at c8ea402 run
  twice, 2 and 1 ngspice runs at once) the same key by key.
- Not met: 3 CPU minutes a corner (tt 638, ss_hot about 1,300 to 1,460 CPU s on this machine), one start at every
  corner (ss_hot's three decks still start a second time, now after 7 to 13 CPU s), and no large cut: tt -3 %, ss_hot
  the 170 CPU s of the failed starts (about 12 %) within a run-to-run spread of the same size. What the CPU is: at tt the
  static and slicer decks with their passes (about 370 s: 1,700 to 2,000 time points each at 3.4 iterations a point,
  the 2 ps / 50 ps limits and reltol 1e-4 their figures need, 73 % of it the devices' load), errthr 96, the DACs alone
  81, ac 37, pulse 28; at ss_hot the slicer decks' .ic start, whose operating point by gmin stepping (about 150
  iterations on NaN-slow loads) costs more than their transients. Next: a DC operating point of the whole dfe at ss_hot
  without the NaN of the HBT model's first iterates (the devices' internal nodes start from ngspice's junction guesses
  while the thermal and external nodes are pinned), which would give ss_hot tt's start and cost.
