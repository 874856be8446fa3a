# ilinkctlerx

ilinkctlerx is a 10 GBd NRZ receiver slice on IHP SG13G2, from the pad to the 64-bit word:
npn13G2 CML at 2.5 V for the data path, sg13_lv CMOS at 1.2 V for bias codes, the late deserialiser
and the logic. Two cascaded RC-degenerated CTLE stages feed an **fT-doubler unity-gain buffer whose
current-steering DAC cancels offset at the buffer's outputs**, so the CTLE's response is untouched
by the offset correction. A **half-rate one-tap direct-feedback DFE** follows: each path's tap pair is
driven from the other path's slicer through an emitter follower, with no retiming latch in the loop, so
the loop closes within one unit interval (100 ps). h1 at tap code 63 is 156 to 176 mV over the four corners, and
the other slicer's input keeps the right sign at its sampling instant at tap codes 8, 32 and 63 at every corner (at
least +1.67 mV of the +10 mV it decides, at ss_hot, code 63), in the DFE loop bench on the dfe parent itself (both
summers, the three slicers with the error slicer's sizes and its dummy, every DAC: benches/dfe_loop.sp, rows of the
project's own in signoff/ilinkctlerx.toml; `signoff sim signoff/ilinkctlerx.toml dfe_loop --corner
tt,ss_hot,ss_cold,ff_cold` at 29cdda7, schematic; the sign-off run's figures are in Results). Each slicer is an **always-on preamplifier ahead of a limiting master**, so a held bit can't be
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

The figures below come from one clean-clone run of `.ci/run` at commit 47b6646 (a fresh clone with the shared folder
beside it, an empty HOME, CI=true, alone on this machine's 8 cores; its `signoff run` of `signoff/ctle1.toml` and
`signoff/ilinkctlerx.toml` at -j 24): ngspice on the blocks' netlists ("transistors" = every block of the data path
as kit devices: the first CTLE stage **extracted from its layout** (capacitance), every other block its schematic
with its estimated wire loads), and the model where the row says so (the C++ model of the corner's own
characterisation, with the logic in Verilator). That run's verdict for ilinkctlerx: **SIGNOFF OPEN**, 31 of 32 spec items met at every corner they run; open, in signoff/pending: flow_setup_slow (-0.1044 ns); ctle1's
**SIGNOFF PASS**; faults 3 of 3 and 1 of 1 caught; 598 tests passed; `.ci/run` exit 0. The run before it, at 0f9b196 (the
same circuits, benches and logic but for the lane's segments, signoff's slots and the offset samples' priority, and
the decks' 1 dB linear-range test), gave the same figures for every row but the lane's, its ami_agreement at
6.56 to 8.90 %, and failed only on the pending row of ami_agreement, met by then (removed since). Since the run at
47b6646 only this README, the datasheet, docs/failures.md, docs/notes/ctle2.md (its 1 dB figures from that run's ctle
bench), docs/notes/failures-lane.md and three plots (from that run) changed; a clean-clone run of that tree, at
8954d7a, gave every figure the same (its cost below). After it: the cost section and lines of this README, failures
notes and a comment in benches/lane.py; and ed29165, which stops the shared model run's copy of model.out into the
asking bench's folder (the bench writes its own output there) and names bench_env's raise_priority set_priority. That
commit was not run in a clean clone: the tests pass, and `signoff sim signoff/ilinkctlerx.toml offset --corner tt
--samples 2` on it gave those two samples' figures of the run at 8954d7a to the last digit.

What changed since the clean-clone run at 85e20e2 (docs/failures.md, "The offset trims at the reset code, the slice at the trained code",
"AMI agreement at ff_cold after the 7-bit trims" and "Offset bench: the start's step"):
- The sequencer runs the offset loop again at the CTLE codes its search chose, before LMS (rtl/README.md,
  Training, 3a): the slicers' thresholds at the pads move with the CTLE code, up to 22.34 mV between the trained code
  and the reset code 36/36 with the codes held (the row offset_code_shift below).
- The offset bench runs its loop and reads the offsets at the CTLE code the training leaves at its corner (58/56 at
  tt, 58/58 at ss_hot, 56/56 at ss_cold), from the model bench's run at that corner.
- The model bench runs once a corner in a sign-off run (py/ilink/modelstep.py): the first of the model bench, the
  lane and the offset bench to ask runs it on the nominal circuit, the others wait for it and take its output.
- The lane's eye window opens at 30 ns from power-up, where the tap DAC's current has come to within a few % of its
  code's value (benches/blocks/tap_dac_start.sp; the window had opened at 13 ns, inside that start, and the lane's
  eyes at ff_cold, trained to the largest tap of the four corners, took their worst instants from it), in one segment
  of 820 bits (90 ns).
- The offset bench's start: breakpoints every 100 ps from 5 to 13 ns (its earlier pulse had no width and set none):
  none of the 270 runs took a second try.

The lane takes its codes and its sampling phase from the logic trained on the model of its corner and runs one
segment of 820 bits (544 to 576 bits compared a corner; a short run: it proves no low error rate), at a step limit of
half the slicers' regeneration time constant within 3 to 5 ps (3 ps at each of the four corners). Its aggressor runs
at the model's edge offset of least timing margin (the model bench's agg_edge_offset_ps, the lane's
model_agg_edge_offset_ps: 92.19 ps after the victim's edges at tt, 95.31 at ss_hot, 89.06 at ss_cold, 54.69 at
ff_cold); the eyes below hold at that alignment. The model's offset of least eye height (eye_height_agg_edge_offset_ps:
54.69, 45.31, 53.13 and 56.25 ps) was not run on transistors.

| row | limit | figure | corner | from | status |
|---|---|---|---|---|---|
| channel_loss | 15.0 to 15.5 dB | 15.253 dB | every corner (a board model: the same at each) | channel model, ngspice AC | met |
| channel_fext | -30.0 to -29.0 dB | -29.506 dB | every corner (the same at each) | channel model, ngspice AC | met |
| prbs_typical, prbs_typical_bits | 0 errors, >= 500 bits | 0 errors in 544 bits | tt | transistors (ctle1 extracted) | met |
| prbs, prbs_bits | 0 errors, >= 500 bits, every corner | 0 errors at each: 544 bits at tt, ss_cold and ff_cold, 576 at ss_hot | every corner | transistors (ctle1 extracted) | met |
| eye_height_even / odd | >= 40 mV | 163.7 / 156.8 mV (worst, ff_cold); tt 189.6 / 185.6, ss_hot 179.0 / 179.8, ss_cold 244.0 / 238.0; each at the corner's least-margin aggressor alignment above (the least-height alignment not run on transistors) | every corner | transistors (ctle1 extracted) | met |
| eye_width_even / odd | >= 0.35 UI | even 0.742 UI (worst, tt), odd 0.747 (worst, ff_cold); tt 0.742 / 0.754, ss_hot 0.774 / 0.788, ss_cold 0.765 / 0.776, ff_cold 0.755 / 0.747; at the same alignments | every corner | transistors (ctle1 extracted) | met |
| energy | <= 18 pJ/bit | 17.37 pJ/bit (68.02 mA from vcc, 3.06 mA from vddl); ss_hot 15.36, ss_cold 16.07, ff_cold 19.63 (the row binds tt only); the slice's analog path, clocks, dividers and deserialiser to q[31:0], not the logic (rx_digital, its own supply and flow) | tt | transistors (ctle1 extracted) | met |
| ami_agreement | <= 20 % | 10.21 % (worst, tt: the AMI's even eye 208.93 mV against the lane's 189.57); ss_hot 7.39, ss_cold 8.05, ff_cold 6.79 (21.88 % at ff_cold at 85e20e2, with the window from 13 ns) | every corner | model against transistors | met |
| error_slicer_agreement | >= 90 % | 100 % at every corner (50, 46, 49 and 61 clear decisions checked at tt, ss_hot, ss_cold and ff_cold) | every corner | transistors (ctle1 extracted) | met |
| return_loss | <= -10 dB | -12.79 dB (worst, ss_hot); tt -13.57, ss_cold -13.11, ff_cold -13.91 | every corner | ctle1 extracted (both configurations) | met |
| ctle_boost_low | <= 4 dB | 1.47 dB (worst, ss_cold); tt 1.11, ss_hot 1.18, ff_cold 1.18 | every corner | transistors (ctle1 extracted) | met |
| ctle_boost_high | >= 12 dB | 17.58 dB (worst, ff_cold); tt 18.72, ss_hot 19.27, ss_cold 19.80 | every corner | transistors (ctle1 extracted) | met |
| offset_trimmed | <= 6 mV, 30 samples a corner | 3.79 mV (worst, ss_hot sample 18); ss_hot 1.08 to 3.79, ss_cold 0.19 to 2.33, tt 0.64 to 2.28 mV; every sample calibrated; read at the CTLE code the training leaves (58/56 tt, 58/58 ss_hot, 56/56 ss_cold), where the loop ran | tt, ss_hot, ss_cold | transistors (ctle1 extracted) | met |
| offset_pretrim | reported | at the trained code: tt 13.3 to 113.0 mV at the pads, ss_hot 13.0 to 175.5, ss_cold 9.1 to 114.5 | tt, ss_hot, ss_cold | transistors (ctle1 extracted) | stretch |
| offset_loop_railed (the project's own) | 0 railed loops, 30 samples a corner | 0 of 30 at each of tt, ss_hot, ss_cold | tt, ss_hot, ss_cold | transistors (ctle1 extracted) | met |
| offset_code_shift (the project's own) | reported | the worst slicer's threshold at 36/36 with the trims of the trained code: tt 0.81 to 20.02 mV (sample 11), ss_hot 0.62 to 12.07 (sample 15), ss_cold 0.70 to 22.34 (sample 15) | tt, ss_hot, ss_cold | transistors (ctle1 extracted) | stretch |
| training_time | <= 20 us | 8.48 us (worst, tt); ss_hot 8.37, ss_cold 7.30, ff_cold 7.45 (the offset loop run twice) | every corner | model | met |
| margin_1e12 | >= 0.2 UI | 0.367 UI (ff_cold); tt 0.523, ss_hot 0.563, ss_cold 0.578; the model's noise (the corner's .noise run at the summer input, and the slicers' own, measured and counted) and jitter 0.3 ps rms (assumed: the bench clocks are noiseless) | every corner | model (an estimate) | stretch |
| logic_bench | 0 failed checks | 0 of 351 (24 cases, 335 checks, and 16 unit checks) | tt | logic, model | met |
| logic_cal_fail | >= 1 case | 2 cases | tt | logic, model | met |
| logic_reset | 0 unknown outputs | 0 | tt | logic | met |
| flow_violations | 0 | 0 markers | tt (the flow times the kit's slow and fast Liberty) | flow (routed) | met |
| flow_setup_slow, flow_hold_slow | >= 0 ns | setup -0.1044 ns, hold +0.274 ns | slow Liberty (1.08 V, 125 C), 5 % derate | flow (routed) | setup **pending**, hold met |
| flow_setup_fast, flow_hold_fast | >= 0 ns | setup +1.283 ns, hold +0.097 ns | fast Liberty (1.32 V, -40 C), 5 % derate | flow (routed) | met |
| dfe_h1_range (the project's own) | >= 150 mV | 156.2 mV (worst, ss_hot); tt 169.2, ss_cold 160.0, ff_cold 175.9 | every corner | transistors (the dfe parent, benches/dfe_loop.sp) | met |
| dfe_loop_residual_c8 / c32 / c63 (own) | >= 1 mV (right-signed) | 5.15 / 3.73 / 1.64 mV (worst, ss_hot); tt 8.21 / 6.62 / 4.94, ss_cold 7.71 / 6.20 / 3.87, ff_cold 8.44 / 6.95 / 6.23 | every corner | transistors (the dfe parent) | met |
| dfe_loop_decisions (own) | 0 wrong | 0 of 60 at each corner | every corner | transistors (the dfe parent) | met |

The codes the logic found on the model (CTLE stage 1 rs/cs and stage 2 rs/cs, os, tap, trims even/odd/error (7-bit,
64 zero), lvl; the offset codes those of the rerun at the chosen CTLE codes): tt 2/7, 0/7, 64, 4, 62/63/65, 50;
ss_hot 2/7, 2/7, 63, 1, 64/65/64, 46; ss_cold 0/7, 0/7, 63, 2, 64/63/66, 54; ff_cold 0/7, 0/7, 64, 14, 62/62/64, 56.
The model's sampling phase 342.97 to 348.83 ps into its pulse; the lane's even instants land on it (the clock path's
delay measured at each corner by the lane's own clock-path deck).

Faults (`[[fault]]`, each planted by signoff in a copy, in the same run): all four caught. rx_term's
termination sized for 100 ohm a leg (return loss); the SS-LMS sign slip (logic bench); the even trim DAC's
outputs crossed in the dfe (the training ends in its fail status at every corner); and in ctle1's layout a
Via1 left out (lvs).

### What the run cost

Two clean-clone runs of the same work (the same benches, circuits and logic; their figures the same to the last
digit): the run at **8954d7a** (this tree but for this section, the cost lines of "What is not done yet", its
failures note and a code comment of benches/lane.py) took **80.5 minutes** of wall time and **599 CPU minutes**
(35,724 s user, 234 s system; `/usr/bin/time -v` around `.ci/run`, exit 0; its sign-off runs 4,726 s of it), and the
run at 47b6646 **94.7 minutes** and 703 CPU minutes (41,868 s user, 283 s system; sign-off runs 5,579 s), both on
this machine's 8 cores with nothing else running: the same runs took 15 % less CPU in the later run (every bench
alike), so the wall's margin under the 90 minutes the project keeps to is not one a slower hour keeps. Far from the
60 minutes and 180 CPU minutes aimed at; not tried on 2 cores. By bench in the run at 8954d7a (wall from signoff's
files, `scripts/bench_times.py` as `.ci/run` prints it; CPU from the benches' own lines; with 24 slots the machine
ran at a load of about 24 for most of the run, so each bench's wall is far above its CPU):

| bench | runs | wall s each | CPU s | note |
|---|---|---|---|---|
| channel | 4 corners | 0 | | ngspice AC |
| frontend | 4 corners (and 4 in signoff/ctle1.toml) | 1 to 3 | | ctle1 extracted |
| ctle | 4 corners | tt 44, ss_cold 53, ff_cold 62, ss_hot 231 | | ss_hot's AC runs reach their operating point only by gmin stepping |
| dfe_loop | 4 corners | tt 581, ss_hot 565, ss_cold 630, ff_cold 627 | | one ngspice run a corner, from 62 minutes into the run |
| logic | 1 | 51 | | Verilator and Icarus, 24 cases |
| flow | 1 | 492 | | the stock OpenROAD flow to the routed design, OpenSTA a corner, from 62 minutes in |
| model | 4 corners | 0 (each takes the corner's one model bench run) | 0 | the runs themselves: 321 / 612 / 356 / 370 CPU s at tt / ss_hot / ss_cold / ff_cold (characterisation, training, statistical eye), counted in the bench that ran them: the lane at ss_hot, ss_cold and ff_cold, tt's offset sample 1 at tt |
| lane | 4 corners | tt 2,211, ss_hot 2,196, ss_cold 2,672, ff_cold 2,751 | 10,176 (1,901 / 2,551 / 2,811 / 2,913, the model run included but at tt) | one segment of 820 bits a corner, 2.3 to 3.6 CPU s a bit |
| offset | 90 samples (30 at tt, ss_hot, ss_cold) | 427 to 1,366 | 19,878 (tt 6,652, ss_hot 6,797, ss_cold 6,429; about 220 a sample) | three runs a sample, none with a second try |
| faults | 3 (and 1 in ctle1.toml) | 321 for the three | | the trim fault's model bench at four corners |

The run at 0f9b196 (two lane segments of 64 ns, 16 slots) took 103.2 minutes and 770 CPU minutes; the one at 85e20e2
98.7 minutes and 726 CPU minutes (docs/failures.md, "The clean-clone run at 0f9b196: 103 minutes"). Where the time
goes: the offset bench's 90 samples (about a third of the CPU), the lane (each corner's single transient of 90 ns, 30
ns of it the slice's start before the eye window), and the DFE loop's and the flow's long single runs, which start
only once the offset samples have all been given a slot (62 minutes in at 8954d7a, 72 at 47b6646) and end the run
(at 73 and 87 minutes), then the faults' 5 minutes.

Not met of the cost aimed at, each with its attempts in docs/failures.md: the 90 minutes in the run at 47b6646 (94.7;
80.5 at 8954d7a), the 60 minutes of wall and the 180 CPU minutes (599 to 703); the lane's 1.5 CPU s a bit (2.3 to 4.2:
the step limit is bound by the slicers' regeneration, and about 60 % of a time point is the 2,048 PSP MOSFETs'
evaluation, in copies of the tt segment-0 deck of the clean-clone run at 0567099: docs/failures.md, "The lane's NaN at
larger step limits"); the characterisation's 3 CPU minutes a corner (about 300 to 900 CPU s); the offset bench's 60
CPU s a sample (220 to 245).

Plots, from the run above at 47b6646: the eyes at ff_cold, the corner of the least eye height
(`docs/plots/eyes_ff_cold.png`, `scripts/plot_eyes.py` on the lane's eyes.npz of its one segment; transistors,
ctle1 extracted), the training trace at tt (`docs/plots/training_tt.png`, `scripts/plot_training.py`; model), the
bathtub of the model's statistical eye at ff_cold, the corner of the least margin (`docs/plots/bathtub_ff_cold.png`,
`scripts/plot_bathtub.py`; an estimate of the model, with the noise and jitter it assumed in its title; the eyes
from the lane bench's folder of that run, the training and bathtub from the model bench's folders, the corners' one
model run); the
channel's loss and crosstalk (`docs/plots/channel_loss.png`, `scripts/plot_channel.py`), and the drawn ctle1
at 89e5cf5 (its drawing unchanged since) (`docs/plots/ctle1_layout.png`, `scripts/plot_layout.py`).

![channel](docs/plots/channel_loss.png)
![eyes at ff_cold](docs/plots/eyes_ff_cold.png)
![training at tt](docs/plots/training_tt.png)
![bathtub at ff_cold](docs/plots/bathtub_ff_cold.png)
![ctle1 layout](docs/plots/ctle1_layout.png)

## Fresh machine

The main job, the transistor lane at the typical corner with its eye plot: the model bench first (the
characterisation's short ngspice runs, four at a time), then one ngspice
run of 90 ns (one core; 45 minutes at tt in the run above at a machine load of about 24):

    make venv && make lane

Everything built from source (the venv, the C++ model, the AMI library, the logic's Verilator bench, and
the drawn first CTLE stage, build/layout/ctle1.gds, by `make layout`):

    make all

The tests (what CI runs: `signoff run` whole on each configuration in signoff/, the pending list, the
project's pytest tests):

    make test

The datasheet's tables from a sign-off run and the block benches (`make blocks` first):

    make datasheet SPEC=build/signoff/ilinkctlerx/spec SPEC_RUN="..." SPEC_COMMIT=...

A short run proves no low error rate: the lane compares 544 to 576 bits a corner, no more.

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
- KLayout's Python (`$PYTHON_EXE`, with the klayout module and the kit's PCells under `$PDK_ROOT`) draws
  ctle1 (`layout/ctle1.py`); signoff's drc (the kit's KLayout deck), lvs (Magic and Netgen) and pex
  (Magic, capacitance) judge it. `.ci/run` checks that all of them are there.

## Layout of the repository

| folder | what |
|---|---|
| `blocks/` | the leaf blocks, one `.subckt` a file, kit devices only, with a header: topology, bias, swing, sizes (formulas as `.param` lines) |
| `parents/` | cml_div2, cml_demux2, dfe, clkgen, deser, rx_slice: leaf blocks joined, no devices of their own |
| `benches/` | `channel.sh` with its deck `channel.sp`, `ctle.sp`, `frontend.sp`, `lane.py` (the lane), `offset.sh` with `offset.sp`, `logic.sh`, `charac.py` and `model.py` (the model bench: characterisation, training on the model, statistical eye), `blocks/` (one bench a block), `dev/` (the behavioural development deck) |
| `layout/` | `ctle1.py`: the first CTLE stage drawn from the kit's PCells, every wire at its coordinates (`make layout` writes build/layout/ctle1.gds, never committed) |
| `rtl/` | the SystemVerilog logic: rx_digital, rx_train_seq, rx_offset_loop, rx_updn, rx_sslms, rx_wordstat, rx_gearbox, rx_prbs_check, rx_regs (the register map: rtl/README.md) |
| `flow/` | the kit's stock OpenROAD flow on rx_digital, run as installed under $FLOW_HOME: its config.mk, constraint.sdc and per-corner timing script (`make flow`; the sign-off bench benches/flow.sh) |
| `tb/` | the logic's Verilator bench around the model (cases of tests/cases/logic), the training executable, the Icarus reset test |
| `model/` | the C++ model of the slice (rx_model), its DPI entry points and its statistical eye |
| `ami/` | the IBIS-AMI library built from the model's source, its .ami and .ibs, and one parameter file a corner (from a named sign-off run, written by `scripts/ami_params.py`); how to use it: ami/README.md |
| `channel/` | the project's coupled stripline model (generated by `py/ilink/channel.py`) |
| `py/ilink/` | measurement code: PRBS, PWL transmitter, wrdata reader, eye, energy, the lane's measurements (lanemeas), the AMI comparison (amicmp), channel analysis, characterisation and fits; the model bench's one run a corner shared by the benches (modelstep) |
| `signoff/` | the sign-off configurations (`ilinkctlerx.toml`, kind models, every row; `ctle1.toml`, kind analog, the drawn ctle1 and its return-loss row), the locked limits (a copy), the pending list |
| `docs/` | datasheet, conventions, design failures (and their long analyses in notes/failures-*.md), block notes, the history of the repairs (history.md), plots |
| `tests/` | pytest tests; `cases/` (inputs the project writes), `fixtures/`, `faults/` (the planted slips) |

## What is not done yet

The history of the repairs up to the run at 432aaac (what each changed, with its figures) is in docs/history.md;
each failure's cause, fix and attempts are in docs/failures.md. Each open item is a row or key of `signoff/pending`,
with its reason, or an aim or rule not met:

- **flow_setup_slow** (pending): setup -0.1044 ns at the slow Liberty in the run at 47b6646 (-0.3845 ns in the runs at
  4ff0b3d and 85e20e2, -0.075 ns before the trim codes went to 7 bits; the worst path now the LMS level's
  accumulator into the level, then the os counter's step logic); its attempts are in `signoff/pending` and
  docs/failures.md, "flow_setup_slow: the port budgets from the mean clock arrival routed" and "flow_setup_slow: q
  registered at the port".
- **dfe_tap2** and **tx_slice** (pending): the specification's second DFE tap and matching transmitter, not built.
- **The run's cost** (the section "What the run cost" above): the clean-clone runs took 94.7 minutes (47b6646) and
  80.5 minutes (8954d7a) for the same work, the first over the 90 minutes the project keeps to; the 60 minutes and 180
  CPU minutes aimed at, the lane's 1.5 CPU s a bit, the characterisation's 3 CPU minutes a corner and the offset
  bench's 60 CPU s a sample are not met; the attempts are in docs/failures.md.
- **The offset bench's first run is the rerun's**: the bench runs the offset loop at the trained CTLE code from mid
  codes in the coarse gear; the sequencer runs it first at 36/36 and then again at the trained code in the fine gear
  from the first run's codes. The first run at 36/36 is not simulated on transistors (its codes are only the rerun's
  start); the logic bench's case ctle_offset checks the rerun on the model.
- **The tap DAC's start**: its current comes within 10 % of a new code's only 10 to 15 ns after a step from code 0 (the
  offset phase's forced zero) and within a few % 30 ns after power-up (benches/blocks/tap_dac_start.sp, the tap_dac
  note): the LMS after each offset run starts on a tap still rising for a few words, which the model's tap (at once)
  does not show; the lane opens its window at 30 ns for it. Not repaired.
- **The model's summer has no output limit**: the transistors' summer limits its output at about +-0.2 V (seen in the
  lane's waveforms at ff_cold by hand, not a committed measurement); the model's and the AMI's summer are linear.
- **Block benches after the 7-bit trims** (run again at d45b83a, their notes): the error slicer's threshold with its
  level and trim DACs both at their end codes reaches -0.38 / +0.37 V at tt and -0.40 / +0.39 V at ss_hot, beyond the
  summer's +-0.35 V, so the slicer bench's cases at those codes (ep, en) never toggle and their hold and clock-to-q are
  not measured; ugbuf's input devices reach a Vbc of 0.428 V at ss_hot with the 704 uA os DAC, 16 mV over the
  conventions' limit (not repaired); lvl_dac's bench found no operating point at ss_hot after its threshold sweeps (its
  tracking gain and transfer not measured there); its range at mid trim is short of +-250 mV at ff_cold (-233 / +225
  mV), as before.
- **The current budget at ss_hot**: in `make blocks J=8` at ce4f521 the trim DAC's bench found no operating point
  at ss_hot, so the datasheet's budget holds tt, ss_cold and ff_cold (docs/failures.md, "The block benches at four
  corners: the trim DAC's bench finds no operating point at ss_hot").
- **The held slicer's output dip** (the slicer's output while its slave closes, which the direct feedback carries
  to the other summer): measured by the loop bench on the dfe parent (49 to 70 mV peak to peak, its effect on the
  sampled summer 2.2 to 8.1 mV at four corners at 29cdda7), not reduced: the one attempt, series resistors in the
  master's clock bases, made it larger (docs/failures.md, "DFE tap range: the held slicer's output dip").
- **The DFE loop's timing at ss_hot, code 63**: the other summer's output is right-signed at its slicer's instant
  (+1.64 mV of +10 mV in the run at 47b6646), but reaches a quarter of the decision 8.5 ps after that instant (loop
  bench at 29cdda7): the thinnest point of the loop; the trained codes (1 to 14 of 63 in the run at 47b6646) sit far
  below it.
- **Corners of the specification's range outside the four**: the characterisation stops at tt_hot and ff_hot
  (125 C) on a slicer deck's time step, so the model bench and the lane do not run there (docs/failures.md, "The
  lane's clock path and step at corners outside the four"); the AMI package's `corner` list offers the four shipped
  corners only (a parameter file of another corner loads when given by name).
- **Not repaired** (docs/history.md, docs/failures.md): the clocked tails of the slicer and cml_latch at ss_cold
  over the conventions' 0.3 V base-collector rule, the clock buffer's
  Vce while the bias starts, the bias block's slow start, the rest of the slicer's thermal memory, e_pos taken from
  the deserialiser's header (the characterisation does not run the start-up bench), and the lane's step limit
  (half the slicers' regeneration time constant, within 3 to 5 ps: 3 ps at the four corners).
