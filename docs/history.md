# History of the repairs

What the README listed under "What is fixed, and what is not done yet" up to the clean-clone run at 432aaac, moved
here with its text and figures as they stood (each figure with the run the text names). What is open now is in the
README's "What is not done yet", in `signoff/pending` and in docs/failures.md; each repair's cause and its attempts
are in docs/failures.md, the blocks' own figures in docs/notes/.

- **The lane runs on the logic's codes and the model's sampling phase** at all four corners.
  `benches/lane.py` first runs the model bench at its corner (characterise the blocks, build the model and
  the logic's Verilator bench, train from idle exit, the statistical eye with the aggressor's worst edge
  offset, swept at 64 offsets, and the centre of the opening common to both paths as the sampling phase),
  then the transistor lane on the codes found, its clocks at that phase (the clock path's delay of the
  corner: 10.1, 11.7, 13.2 and 8.2 ps at tt, ss_cold, ss_hot and ff_cold, benches/lane.py's CK_PATH_PS, measured by
  the lane's own runs in the clean-clone run at 9b2d03f; in the run at 432aaac the lane measured 10.1, 11.66, 13.3
  and 8.19 ps, and its even instants landed within 0.58 ps of the phase asked for: lane_phase_error_ps 0.41 to 0.58,
  the most at ss_hot), the aggressor at the model's worst edge offset, then the AMI library's eyes on each segment's own
  pad waveform. The error check judges e[3:0] at the deserialiser's structure's alignment (e_k is bit
  8k + e_pos) and searches none: a segment with too few clear decisions leaves the agreement unprinted (the
  row then has no value) and the lane's other figures standing. Development settings (LANE_*,
  `--fixed-codes`, `--model-dir`, `--extra-include`, and CHARAC_RUN_CMD, `--only` and `--start` of the
  characterisation) are refused when SIGNOFF_DIR is set; `--dev-dir` runs them outside a signed run. The
  lane's measurement is in `py/ilink/lanebench.py`, `lanemeas.py` and `lanefig.py` with tests; the
  characterisation's arithmetic in `py/ilink/charac.py`, `chaindelay.py` and `modelbench.py`, likewise.
- **The model's chain carries the stages' excess delay** against their magnitude fits (the group delay of
  each stage's measured AC over its fit, 1 to 5 GHz: 2.17 to 3.40 ps at the trained codes, the model bench's
  chain_delay_ps in the run at 432aaac), so the sampling
  phase of the model, the AMI library and the lane is the one delayed chain's; **the slicers' own noise** is
  measured (the error slicer's input stage at d, 0.99 to 1.52 mV rms at the summer: slicer_noise_v_rms of the model
  benches on exports of 0a2b629 and 9d3ab93, docs/failures.md, "Error slicer: the level's threshold at every code
  measured") and counted.
- **ss_hot has a model.** The noise deck holds no latch (the summers with their tap DACs, the feedback held at
  a stated decision through a slicer's output resistance, the slicers' input stages as the load), so its
  operating point comes from gmin stepping at every corner. The slicer decks at ss_hot start from their
  settling pass's state. The other decks still start from a settling pass's whole-circuit node set: a
  .nodeset on a latch's outputs alone lands ngspice 45 on the latch's balanced point (docs/failures.md).
- **The error slicer** has its own preamplifier through the slicer block's instance parameters (1.6 mA tail,
  300 ohm a side, 120 ohm loads) and its own trim DAC at 160 uA (trim_dac's ifs; 90 uA on the data
  slicers). Its threshold at every level and trim code is measured by the characterisation (deck errthr:
  one transient of the real DACs' code pins, each code held 20 ns, its settling and the mid code's return
  checked; within 0.03 mV of single operating points on the cells of 0a2b629's tt and ss_hot model-bench runs,
  docs/failures.md, "Error slicer's threshold at every code"), no longer interpolated from three codes. The level
  DAC's reference carries 350 uA (was 87.5 uA), so its current settles about 1.6 ns after vb instead of
  about 17 ns: the disagreements of the error slicer at the lane's start came from it (not the sampling
  instant, not self-heating). The odd summer carries the same input stage as a dummy (`epre_dummy`).
- **The tap's range** is about 50 mV (was 0.3 V). At full tap the summer's main pair is **not** within the
  conventions' 0.3 V base-collector rule: its internal Vbc reaches 0.399 / 0.393 / 0.434 / 0.402 V at tap code 63
  and input +-0.2 V (tt / ss_hot / ss_cold / ff_cold; 0.345 / 0.347 / 0.391 / 0.339 V at code 0), the summer's block
  bench (`signoff sim benches/blocks.toml blk_dfe_sum --corner tt,ss_hot,ss_cold,ff_cold` at 0cb8f09, schematic,
  ext_vbc_max_v; not repaired, below). The DFE loop bench (its loop with real latches as loads, not the
  whole dfe parent) closes with the right sign at tap codes 8, 32 and 63 at four corners (the other slicer's
  input at its sampling instant at least +5.35 mV, ss_cold code 8). The logic's LMS phase runs 128 words coarse and 384 in all to reach the finer step.
- **Offset**: the loop runs as the logic's counters in three transients, each at one clock level, in seven
  ngspice runs a sample (was nine: each level's pretrim at the start of its first loop run, the gains from one
  DC sweep), the loop at a 300 ps step limit and the resistors' zero thermal nodes out of the node sets; a
  trimmed pass that finds no operating point runs once more from a node set 60 ns further on at the same codes
  (pass 5; the bench prints only the messages of the pass whose figures it uses, and fails when both tries
  fail). 30 of 30 samples give figures, all under the 6 mV (see the table). Not met: the 60 CPU s a sample
  (side by side on one core each, 290 to 175 and 260 to 173 CPU s, samples 1 and 28 by hand, 54a147c's bench against
  956b414's: docs/failures.md, "Offset bench: CPU a sample, attempt 2"; about 5.5 s of each run is the netlist's
  parse and about 2 s each operating point from the full node set; the loop as long-step quasi-DC points
  stopped after code steps: docs/failures.md).
- **The slicer's thermal memory** is measured in its bench: the tracking threshold moves 2.0 to 2.6 mV toward
  a held bit after 3 ns and 6.8 to 9.2 mV after 20 ns (four corners: the slicer bench at tt and ss_hot on
  uncommitted trees on top of 33153ef and 2eac70a, the other corners from stand-alone decks of the bench, schematic:
  docs/failures.md, "The slicer's threshold after a run of one bit"); the clocked decision's shift, where the
  hold pair dominated, fell from 7.0 to 8.7 / 17.4 to 20.9 mV to 5.2 / 14.0 to 15.7 mV (3 / 20 ns) with the hold
  pair at Nx=4 (no current added; clock-to-q 0.2 to 2.3 ps longer). The rest stays (docs/notes/slicer.md).
- **Other repairs**: cml2cmos's input tail a current source at every corner; the 1.25 GHz clock buffer benched
  with its real load (22 latches and a cml2cmos, vb from the bias block); the start-up bench prints the bit
  order, e_pos = 6 and the dividers' start phases from both starts (tt, ss_hot); the headers of ugbuf,
  slicer, dfe, cmos_div4 and tap_dac agree with their netlists. Each slicer keeps its threshold at mid code
  as its offset, and the odd and error slicers have their own trim tables in the model. A failed training
  prints no train_us. The recorded tt parameter set of the logic's bench comes from a committed run.
- **The measurement's own slips** (this tree): the AMI comparison and the summers' eyes take the instants'
  common phase out before rounding their bit index (lanemeas.bit_index), so instants exactly half a UI after a
  bit boundary (ss_hot's AMI phase, 350.000 ps on its UI/64 grid) no longer take either neighbour by rounding
  noise: ami_agreement has its ss_hot value again (docs/failures.md). Every fit that decides a figure is
  refused below a stated physical floor (tau under half of 1/(2 pi fT), gains, steps, currents, noise), not by
  its sign; no timer of the project's own ends a run (signoff's minutes are the only clock); under SIGNOFF_DIR
  PY, CHARAC_JOBS and a characterisation run command other than the model bench's own are refused too; tests
  on seconds and farads carry a tolerance in their own unit; the fault patches are made again by git diff and a
  test applies each with `git apply --check`; the logic bench reads every register once and its unit checks
  catch a restart without the offset loop's start and zero words counted toward the PRBS lock (each caught
  its slip planted in a copy); the lane's tests count three flipped bits as three errors and set the AMI's
  summers beside the lane's own.
- **Not done**: the model bench's cost (498 to 1,123 CPU s of characterisation a corner in the run at 432aaac,
  against the 3 minutes aimed at; one start per deck tried three times and withdrawn, the transient operating
  point after a failed Newton start dropped, and this round's attempt 2: a start from the nodeset stops at the HBT
  model's NaN message, the pulse and sensitivity decks no longer simulate time no figure uses, about 3 % at tt;
  docs/failures.md), the lane's cost (its step limit, bound by the slicers' regeneration: the NaN's source is
  found, below; breakpoints at the clock edges withdrawn this round), the flow's slow-corner setup (-0.075 ns;
  this round q registered at the port, the CTLE score judged a cycle later and the e_pos test registered gave
  -0.146 ns routed (run 5, 0b37c01 with 69c00bd's rtl/), the register port's read path, the os accumulator and the level's decision then the worst:
  not merged; pending), and the per-corner current budget at ss_hot: `make blocks J=8` at ce4f521 (29 minutes on this machine alone)
  ran every block bench at every corner but the trim DAC's at ss_hot, which found no operating point, so the
  datasheet's budget (`make datasheet BUDGET=1 BUDGET_CORNERS=tt,ss_cold,ff_cold`) holds tt, ss_cold and ff_cold:
  the blocks' sum within 1 % of the lane's whole-slice vcc current (docs/failures.md).
- **ff_cold's level at its top code**: in the run at 432aaac the sign-sign LMS ended the level DAC at code 63 at
  ff_cold (its range's end; 61 at 0cb8f09), with the error slicer's agreement at 100 %; the level's range has no
  room left there for a lossier channel (not repaired).
- **Not repaired**: the clocked tails of the slicer and cml_latch at ss_cold (base-collector forward by 0.48
  to 0.62 V with the clocks static, over the conventions' 0.3 V: three stacked levels can't keep it at 2.375 V
  and -40 C), the rest of the slicer's thermal memory (above), the clock buffer's Vce while the bias starts
  (1.62 V at tt around 9 ns), the summer's main pair against the 0.3 V rule (0.39 to 0.43 V at tap code 63, 0.34 to 0.39 V at code 0, above),
  the bias block's slow start (vb within 10 mV only 11 to 15 ns after the supplies; a start-up pair was tried
  and withdrawn: it broke the level DAC bench's DC sweep at ss_hot), e_pos taken from the deserialiser's header
  (the start-up bench shows it; the lane's error check now judges at that e_pos, so a wrong one would lower
  the row; the characterisation does not run the start-up bench),
  and the lane's step limit (3 ps, 5 ps at ss_hot where the slicers regenerate slower: larger steps meet
  Newton's oscillation on the slicers' hold and slave pairs at their regeneration, then the self-heating NaN;
  docs/failures.md). The error slicer's agreement at ss_hot is judged on 20 and 21 clear decisions a segment
  in the run at 432aaac (41 in all, 20 needed; 21 and 22 in the clean-clone run at 2ec66e9 read again with b69bcfc's
  code): met, with little room in the count.
- **The first CTLE stage is drawn** (`layout/ctle1.py`, the kit's PCells; 7442.5 um2; DRC clean, LVS match,
  capacitance extracted; the datasheet's section on it) and every bench of the lane's configuration that
  holds ctle1 simulates its extracted netlist; a layout fault (a Via1 left out) is caught by lvs. Its
  script's header tables every DC path of a half against the kit's process specification (SG13G2 Process
  Specification Rev. 1.2, section 2.15, "Maximum Current Densities", given at 105 C): the pair's emitter strap
  reached the tail's collector bar through 4 Via1 cuts, 0.65 mA a cut against 0.4, and now through 14 (0.19 mA);
  the highest use left is 87 % (the collector's 3 um of Metal1). The code ports (bottom edge) and vb (left
  edge) now reach the block's edge, and the four HBTs' own substrate rings are contacted and joined to the
  ties; the 125 C of the hot corners is beyond the table's temperature, and no ring round the whole block was
  added. ctle2 carries at its inputs the 10 fF a leg of wire from ctle1 that was in no netlist once ctle1
  was drawn.
- **The logic's repairs**: a start in any phase of the training begins a new run; the PRBS checker does not
  lock on all-zero words; quiet_req agrees at reset; the 32-bit counters read whole (a snapshot); the framing
  is re-checked; every phase's time-out can fire; and the loops' per-word counts and votes are formed a cycle
  ahead (rx_wordstat), with the training traces unchanged word for word on the shipped parameter files but
  ss_cold's (quiet_req's fix moves its codes). Each has its own case in the logic bench (docs/failures.md).
- **The AMI package** runs from its own defaults (one parameter file a corner from a named run, the trained
  codes) and refuses bad input with a message (the datasheet's section on it). `corner` alone switches the corner
  (its own file and its trained codes: the codes' default is -1); AMI_Init's victim row carries the DFE's tap as an
  ideal decision for hosts that work from Init alone (the Init-only eye within 20 % of GetWave's in a test);
  GetWave returns one continuous waveform (the summers blended across the clocks' crossing), no negative clock
  time and the root alone as its output parameters; the parameter file's values are held to physical ranges
  (jitter, noise, the slicer's and the loop's times) and a FIFO is refused; eye_height_1e12_mv is the least over the
  aggressor's alignments (ami/README.md). PyBERT is not run here.
- **The stock OpenROAD flow** on rx_digital (`flow/`, `make flow`; the bench `flow` prints the route's
  violations and the setup and hold slack at the kit's slow and fast corners, one corner loaded at a time). The
  register port's inputs and the ckw outputs count from the registers' mean clock arrival, the SDC is read again
  after the clock tree with the stock repair there and a second setup pass (flow/post_cts.tcl), the asynchronous
  inputs carry -ignore_clock_latency: setup at the slow corner from -0.195 (the clean-clone run at 0567099) to
  -0.075 ns, hold +0.285 / +0.086 ns (the routed flow bench at e5d8c43; flow/README.md).
  Each open item is a row or key of `signoff/pending`, with its reason.
