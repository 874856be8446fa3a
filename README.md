# ilinkctlerx

ilinkctlerx is a 10 GBd NRZ receiver slice on IHP SG13G2, from the pad to the 64-bit word:
npn13G2 CML at 2.5 V for the data path, sg13_lv CMOS at 1.2 V for bias codes, the late deserialiser
and the logic. Two cascaded RC-degenerated CTLE stages feed an **fT-doubler unity-gain buffer whose
current-steering DAC cancels offset at the buffer's outputs**, so the CTLE's response is untouched
by the offset correction. A **half-rate one-tap direct-feedback DFE** follows: each path's tap pair is
driven from the other path's slicer through an emitter follower, with no retiming latch in the loop, so
the loop closes within one unit interval (100 ps; at tap codes 8, 32 and 63 the other slicer's input
keeps the right sign at its sampling instant at every corner, at least +5.35 mV: the DFE loop bench). Each slicer is an **always-on preamplifier ahead of a limiting master**, so a held bit can't be
overpowered by the next input, with its **own trim DAC at the preamplifier's outputs**; an **error
slicer** with a level DAC loads the even summer. Clock buffers, resettable CML dividers and a CML 1:2
tree take each path down to 1.25 Gb/s; CML-to-CMOS converters and CMOS 1:4 demultiplexers give
q[31:0] at 312.5 MHz, and the SystemVerilog logic (`rtl/`) gives data[63:0] at 156.25 MHz, trains the
offset DACs, chooses the CTLE code and adapts the tap and level by sign-sign LMS. One C++ model
(`model/`) stands for the slice in the logic's bench, and the same source is the IBIS-AMI library
(`ami/`).

Every block is hand-written SPICE on the kit's devices (`blocks/`), the parents that join them are in
`parents/`, the benches in `benches/`.

```
 pad_p/n ─ rx_term ─ ctle1 ─ ctle2 ─ ugbuf ─┬─ dfe_sum(even) ─ slicer(even) ─┬─ cml_demux2 tree ─ 4 × 1.25 Gb/s ─┐
              │                 os_dac ─┘   │        ↑ tap_dac     ↑ trim_dac  │                                    │
           vcm (bias)                       │        └── fb ← odd slicer       │                                    ├ 8 × cml2cmos ─ 8 × cmos_demux4 ─ q[31:0] @ 312.5 MHz ─ rx_digital ─ data[63:0] @ 156.25 MHz
                                            ├─ dfe_sum(odd) ─ slicer(odd) ───┴─ cml_demux2 tree ─ 4 × 1.25 Gb/s ─┘
                                            │        ↑ fb ← even slicer
                                            └─ (even summer) ─ slicer(error) + trim_dac + lvl_dac ─ 2 CML flip-flops ─ cml2cmos ─ cmos_demux4 ─ e[3:0]
 ck5q (5 GHz, bench) ─ clkbuf ─ cml_div2 ─ 2.5 GHz I/Q ─ clkbuf ─ cml_div2 ─ 1.25 GHz ─ clkbuf ─ cml2cmos ─ cmos_div4 ─ 625 / 312.5 MHz (ckw)
 ck5i (5 GHz, bench) ─ clkbuf ─ even, odd (inverted) and error slicers
```

## Results

The figures below come from one clean-clone run of `.ci/run` at commit 40214a4 (its `signoff run
signoff/ilinkctlerx.toml`, -j 8 on this machine's 8 cores), schematic netlists in ngspice ("transistors" =
every block of the data path as kit devices; no block is drawn, so none is after extraction), and the model
where the row says so (the C++ model of the corner's own characterisation, with the logic in Verilator). That
run's verdict was SIGNOFF FAIL, for two items: the new row error_slicer_agreement, missed at ss_cold and
ss_hot and not yet on the pending list, and the trim fault's pending row, under which nothing failed any more
(the fault was caught). The lane rows and training_time, met at every corner, still stood on that commit's
pending list (signoff flagged only the fault's row). The next commits hold the pending list
as that run found it (signoff/pending) and add the benches' own CPU lines; a second clean-clone `.ci/run`
at 9b2d03f printed the same figures in every row and ended **SIGNOFF OPEN** (everything that failed is on
the pending list), exit 0, in 54.3 minutes of wall and 369 CPU minutes. The lane takes its codes and its sampling phase from the logic trained on the model of its
corner and runs two segments of 390 bits (576 to 640 bits compared a corner; a short run: it proves no low
error rate).

| row | limit | figure | corner | from | status |
|---|---|---|---|---|---|
| channel_loss | 15.0 to 15.5 dB | 15.253 dB | every corner (a board model: the same at each) | channel model, ngspice AC | met |
| channel_fext | -30.0 to -29.0 dB | -29.506 dB | every corner (the same at each) | channel model, ngspice AC | met |
| prbs_typical, prbs_typical_bits | 0 errors, >= 500 bits | 0 errors in 576 bits | tt | transistors, schematic | met |
| prbs, prbs_bits | 0 errors, >= 500 bits, every corner | 0 errors at each: 576 bits (tt, ss_hot, ss_cold), 640 (ff_cold) | every corner | transistors, schematic | met |
| eye_height_even / odd | >= 40 mV | 174.8 / 182.5 mV (worst, ff_cold); tt 227.4 / 230.2, ss_hot 213.5 / 211.2, ss_cold 291.4 / 292.7 | every corner | transistors, schematic | met |
| eye_width_even / odd | >= 0.35 UI | 0.768 / 0.749 UI (worst, tt); ss_hot 0.770 / 0.752, ss_cold 0.796 / 0.794, ff_cold 0.776 / 0.754 | every corner | transistors, schematic | met |
| energy | <= 18 pJ/bit | 17.32 pJ/bit (67.52 mA from vcc, 3.69 mA from vddl); ss_hot 15.20, ss_cold 15.89, ff_cold 19.68 (the row binds tt only) | tt | transistors, schematic | met |
| ami_agreement | <= 20 % | 14.49 % (worst, ff_cold); tt 6.04, ss_hot 8.84, ss_cold 6.16 | every corner | model against transistors | met |
| error_slicer_agreement | >= 90 % | 84.0 % (ss_cold), 87.5 % (ss_hot); tt 91.7, ff_cold 90.0 (the worse segment; 47 to 53 clear decisions a corner) | every corner | transistors, schematic | **pending** |
| return_loss | <= -10 dB | -13.10 dB (worst, ss_hot); tt -13.92, ss_cold -13.44, ff_cold -14.24 | every corner | transistors, schematic | met |
| ctle_boost_low | <= 4 dB | 1.33 dB (worst, ss_cold) | every corner | transistors, schematic | met |
| ctle_boost_high | >= 12 dB | 17.33 dB (worst, ff_cold) | every corner | transistors, schematic | met |
| offset_trimmed | <= 6 mV, 30 samples | signoff counts 2 of 30 as giving no value (sample 7: no operating point in its trimmed pass at ck 1; sample 23: its settling pass ran again after a collapsed step, 2.15 mV from the rerun); samples 19 and 28 at 20.8 and 12.0 mV (the error slicer's trim railed); the other 26 at 0.66 to 2.49 mV | tt | transistors, schematic | **pending** |
| offset_pretrim | reported | 18.1 to 166.4 mV at the pads (29 samples) | tt | transistors, schematic | stretch |
| training_time | <= 20 us | 7.57 us (worst, tt); ss_hot 6.50, ss_cold 7.55, ff_cold 7.49 | every corner | model | met |
| margin_1e12 | >= 0.2 UI | 0.375 UI (ff_cold); tt 0.516, ss_hot 0.539, ss_cold 0.602; assumed noise 1.40 to 1.60 mV rms at the summer input (the corner's .noise run, the slicers' input stages as the summers' load) and 1.82 to 1.86 mV rms at the slicer, the slicers' own noise not counted (not characterised yet), jitter 0.3 ps rms (assumed: the bench clocks are noiseless) | every corner | model (an estimate) | stretch |
| logic_bench | 0 failed checks | 0 of 53 | tt | logic, model | met |
| logic_cal_fail | >= 1 case | 2 cases | tt | logic, model | met |
| logic_reset | 0 unknown outputs | 0 | tt | logic | met |
| flow_* | 0 / >= 0 ns | not measured: no flow yet | tt | flow | pending |

The codes the logic found on the model (CTLE stage 1 rs/cs and stage 2 rs/cs, os, tap, trims even/odd/error,
lvl) and the model's sampling phase: tt 1/7, 0/7, 63, 33, 31/31/32, 55; ss_hot 0/7, 0/7, 63, 19, 31/31/33,
50; ss_cold 1/7, 0/7, 63, 8, 31/30/34, 58; ff_cold 0/7, 0/7, 63, 59, 30/31/31, 62; the sampling phase 337.9
to 348.4 ps into the model's pulse (ck5i's source delay 17.5 to 28.0 ps in the lane, the even instants within
0.1 to 3.3 ps of it); the aggressor's worst edge offset 87.5 (tt, ss_cold), 6.25 (ss_hot) and 56.25 ps
(ff_cold). The os code 63 at every corner is one code under the DAC's mid code (64).

Faults (`[[fault]]`, each planted by signoff in a copy, in the same run): all three caught. rx_term's
termination sized for 100 ohm a leg: return_loss -6.72 dB at ss_hot; the SS-LMS sign slip in rx_sslms:
logic_bench 16 of 53 checks failed; the even trim DAC's outputs crossed in the dfe: the training ends in its
fail status at all four corners, so no train_us is printed (training_time has no value).

### What the run cost

The whole `.ci/run` took 55.1 minutes of wall time and 352 CPU minutes (20,999 s user, 98 s system, from
`/usr/bin/time` around it; 349 of them in the sign-off run, bash's `times` in the test command), 53.8 minutes
of it in `signoff run`. A machine of 2 cores would need about three hours for the same CPU. By bench (wall
from signoff's files, `scripts/bench_times.py`; CPU from the benches' own lines where they print it; at that
commit only the lane and the model bench printed theirs):

| bench | runs | wall s each | CPU s | note |
|---|---|---|---|---|
| channel | 4 corners | 1 to 2 | | ngspice AC |
| frontend | 4 corners | 0 to 2 | | |
| ctle | 4 corners | 13 to 14; ss_hot 126 | | |
| logic | 1 | 82 | | Verilator and Icarus |
| model | 4 corners | tt 376, ss_hot 739, ss_cold 413, ff_cold 388 | characterisation 312 / 851 / 390 / 371; at 9b2d03f the whole bench 2173 over the four | characterisation, training, statistical eye |
| lane | 4 corners | tt 2336, ss_hot 2529, ss_cold 2578, ff_cold 2625 | 2846 / 3260 / 3361 / 3493 (its model bench included); at 9b2d03f 3128 / 3449 / 3629 / 3807 | 3.65 to 4.48 CPU s a bit simulated, 780 bits a corner |
| offset | 30 samples | 165 to 303 (6185 summed) | at 9b2d03f 137 a sample on average, 157 at most (29 samples; sample 7 stops before its line) | nine ngspice runs a sample |
| faults | 3 | 598 for the three | | the trim fault's model bench at four corners |

Not met of the cost aimed at: the lane's 2.5 CPU s a bit (3.65 to 4.48 with every core busy; 2.9 alone at
tt: no step limit over 3 ps holds, docs/failures.md), the characterisation's 6 CPU minutes at ss_hot (851 s;
312 to 390 s at the other corners), the offset bench's 60 CPU s a sample (about 126 s alone, 165 to 303 s of
wall with every core busy), and the 240 CPU minutes aimed at for the whole run (352).

Plots, each from the run above: the eyes at ff_cold, the corner of the least eye (`docs/plots/eyes_ff_cold.png`,
`scripts/plot_eyes.py` on the lane's eyes.npz; transistors, schematic), the training trace at tt
(`docs/plots/training_tt.png`, `scripts/plot_training.py`; model), the bathtub of the model's statistical eye
at ff_cold, the corner of the least margin (`docs/plots/bathtub_ff_cold.png`, `scripts/plot_bathtub.py`; an
estimate of the model, with the noise and jitter it assumed in its title), and the channel's loss and
crosstalk (`docs/plots/channel_loss.png`, `scripts/plot_channel.py`). The eye plot shows the summers'
widest opening some 15 to 25 ps after the sampling instant the model chose: the model's phase lacks part of
the transistors' delay (its CTLE fits take the magnitude only; docs/failures.md).

![channel](docs/plots/channel_loss.png)
![eyes at ff_cold](docs/plots/eyes_ff_cold.png)
![training at tt](docs/plots/training_tt.png)
![bathtub at ff_cold](docs/plots/bathtub_ff_cold.png)

## Fresh machine

The main job, the transistor lane at the typical corner with its eye plot: the model bench first (the
characterisation's short ngspice runs, two at a time, 6 to 12 minutes here), then two concurrent ngspice
runs of 47 ns each (one core each; 20 to 40 minutes here, 39 minutes at tt in the run above with every core
busy):

    make venv && make lane

Everything built from source (the venv, the C++ model, the AMI library, the logic's Verilator bench):

    make all

The tests (what CI runs: `signoff run` whole on each configuration in signoff/, the pending list, the
project's pytest tests):

    make test

The datasheet's tables from a sign-off run and the block benches (`make blocks` first):

    make datasheet SPEC=build/signoff/ilinkctlerx/spec SPEC_RUN="..." SPEC_COMMIT=...

A short run proves no low error rate: the lane compares 576 to 640 bits a corner, no more.

## Tools

- `signoff` (on the machine's PATH) is the project's sign-off command and a tool the project needs.
  Its last line is the verdict: only **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that all that
  failed is on the pending list, `signoff/pending`, which CI prints. The project writes no check of
  its own that duplicates one of signoff's.
- ngspice 45 with the kit's models (`$PDK_ROOT/ihp-sg13g2`), one thread a run.
- Verilator 5 (the logic's bench, with the model through DPI), Icarus Verilog (the reset test), g++
  (the model and the AMI library; never `-march=native`).
- Python 3 with numpy, scipy, matplotlib, pytest and pyibis-ami (`requirements.txt`, into `.venv`;
  pyibis-ami hosts the AMI library in the tests).

## Layout of the repository

| folder | what |
|---|---|
| `blocks/` | the leaf blocks, one `.subckt` a file, kit devices only, with a header: topology, bias, swing, sizes (formulas as `.param` lines) |
| `parents/` | cml_div2, cml_demux2, dfe, clkgen, deser, rx_slice: leaf blocks joined, no devices of their own |
| `benches/` | `channel.sh` with its deck `channel.sp`, `ctle.sp`, `frontend.sp`, `lane.py` (the lane), `offset.sh` with `offset.sp`, `logic.sh`, `charac.py` and `model.py` (the model bench: characterisation, training on the model, statistical eye), `blocks/` (one bench a block), `dev/` (the behavioural development deck) |
| `rtl/` | the SystemVerilog logic: rx_digital, rx_train_seq, rx_offset_loop, rx_updn, rx_sslms, rx_gearbox, rx_prbs_check, rx_regs |
| `tb/` | the logic's Verilator bench around the model (cases of tests/cases/logic), the training executable, the Icarus reset test |
| `model/` | the C++ model of the slice (rx_model), its DPI entry points and its statistical eye |
| `ami/` | the IBIS-AMI library built from the model's source, its .ami and .ibs |
| `channel/` | the project's coupled stripline model (generated by `py/ilink/channel.py`) |
| `py/ilink/` | measurement code: PRBS, PWL transmitter, wrdata reader, eye, energy, the lane's measurements (lanemeas), the AMI comparison (amicmp), channel analysis, characterisation and fits |
| `signoff/` | the sign-off configuration, the locked limits (a copy), the pending list |
| `docs/` | datasheet, conventions, design failures, block notes, plots |
| `tests/` | pytest tests; `cases/` (inputs the project writes), `fixtures/`, `faults/` (the planted slips) |

## What is fixed, and what is not done yet

- **The lane runs on the logic's codes and the model's sampling phase** at all four corners.
  `benches/lane.py` first runs the model bench at its corner (characterise the blocks, build the model and
  the logic's Verilator bench, train from idle exit, the statistical eye with the aggressor's worst edge
  offset and the centre of the opening common to both paths as the sampling phase), then the transistor lane
  on the codes found, its clocks at that phase (the clock path's 10.4 ps measured at tt), the aggressor at
  the model's worst edge offset, then the AMI library's eyes on each segment's own pad waveform. Development
  settings (LANE_*, `--fixed-codes`, `--model-dir`, `--extra-include`, and CHARAC_RUN_CMD, `--only` and
  `--start` of the characterisation) are refused when SIGNOFF_DIR is set; `--dev-dir` runs them outside a
  signed run. The lane's measurement (code pins, the error threshold, the summers, the worst AMI segment,
  the plan from the model bench) is in `py/ilink/lanebench.py` with tests that catch each slip a mutation run
  of the bench code left alive; the characterisation's arithmetic is in `py/ilink/charac.py` and
  `py/ilink/modelbench.py`, likewise.
- **ss_hot has a model.** The noise deck holds no latch (the summers with their tap DACs, the feedback held at
  a stated decision through a slicer's output resistance, the slicers' input stages as the load), so its
  operating point comes from gmin stepping at every corner; at tt its noise agrees with the whole-dfe deck's
  to six digits. The slicer decks at ss_hot start from their settling pass's state. The other decks still
  start from a settling pass's whole-circuit node set: a .nodeset on a latch's outputs alone lands ngspice
  45 on the latch's balanced point (docs/failures.md).
- **The error slicer** has its own preamplifier through the slicer block's instance parameters (1.6 mA tail,
  300 ohm a side, 120 ohm loads) for the level DAC's 0.70 mA and its trim: its threshold at every level
  code is inside +-0.35 V and monotonic at four corners (the level DAC bench), every decision of the slicer
  bench's +-0.35 V pattern right at the DAC extremes. The odd summer carries the same input stage as a dummy
  (`epre_dummy`). The lane's agreement of e[3:0] with the even summer is the row error_slicer_agreement,
  a figure and no longer a stop: 84.0 % at ss_cold and 87.5 % at ss_hot, under the 90 % asked; the
  disagreements are decisions of 1 with the summer's sample 21 to 60 mV under the model's threshold, cause
  not separated yet. The level's threshold per code is still interpolated from three measured codes in the
  characterisation (a DC sweep of the chain with the latches holding finds no operating point).
- **The tap's range** is about 50 mV (was 0.3 V): at full tap the summer's main pair stays under its
  base-collector limit at every corner, and the DFE loop bench now closes with the right sign at tap codes
  8, 32 and 63 at four corners (the other slicer's input at its sampling instant at least +5.35 mV, ss_cold
  code 8). The logic's LMS phase runs 128 words coarse and 384 in all to reach the finer step.
- **Offset**: the loop runs as the logic's counters in three transients, each at one clock level (no run
  changes the clock level). 29 of 30 samples give figures, but signoff counts two as giving no value and the
  error slicer's trim rails in two (see the table): its trim range at the summer with the larger
  preamplifier is short of its offset. Not met: the 60 CPU s a sample (the DC-only loop was tried: ngspice
  45 reaches neither the code steps nor the static-clock operating points by DC continuation).
- **Other repairs**: cml2cmos's input tail a current source at every corner; the 1.25 GHz clock buffer benched
  with its real load (22 latches and a cml2cmos, vb from the bias block); the start-up bench prints the bit
  order, e_pos = 6 and the dividers' start phases from both starts (tt, ss_hot); the headers of ugbuf,
  slicer, dfe, cmos_div4 and tap_dac agree with their netlists. Each slicer keeps its threshold at mid code
  as its offset, and the odd and error slicers have their own trim tables in the model. A failed training
  prints no train_us. The recorded tt parameter set of the logic's bench comes from a committed run.
- **Not repaired**: the clocked tails of the slicer and cml_latch at ss_cold (base-collector forward by 0.48
  to 0.62 V with the clocks static, over the conventions' 0.3 V: three stacked levels can't keep it at 2.375 V
  and -40 C), the slicer's thermal memory (not measured again), the clock buffer's Vce while the bias starts
  (1.62 V at tt around 9 ns), the summer's main pair against the 0.3 V rule (0.34 to 0.39 V at tap code 0),
  e_pos taken from the deserialiser's header (the start-up bench shows it; the characterisation does not run
  it), the slicers' own noise (the model takes it; the characterisation does not measure it yet), the lane's
  step limit (5, 6 and 8 ps stop at tt, cause not found).
- Not built: the OpenROAD flow, the drawn first CTLE stage and its layout fault. Each open item is a row or
  key of `signoff/pending`, with its reason.
