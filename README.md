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

The figures below come from one clean-clone run of `.ci/run` at commit 432aaac (a fresh clone with the shared
folder beside it, an empty HOME, CI=true, its own session at nice 0; its `signoff run` of `signoff/ctle1.toml` and
`signoff/ilinkctlerx.toml` at -j 16 on this machine's 8 cores; beside it only a block-bench run pinned to two
cores in a session at nice 19, which the kernel's autogroups give a core only when the run leaves one idle):
ngspice on the blocks' netlists ("transistors" = every block of the data path as kit devices: the first CTLE
stage **extracted from its layout** (capacitance), every other block its schematic with its estimated wire
loads), and the model where the row says so (the C++ model of the corner's own characterisation, with the
logic in Verilator). That run's verdict for ilinkctlerx: **SIGNOFF OPEN**: 25 of 26 spec items met at every
corner they run, the one open the pending flow_setup_slow (-0.075 ns), and the three faults caught (its tests:
476 passed); ctle1's was **SIGNOFF PASS**. The commits after it change documents, signoff/pending's text, the
datasheet, the plots and the AMI package's corner files (generated from that run), and the datasheet generator's
budget-corners option with its Makefile defaults (scripts/datasheet.py, the datasheet target): no bench and no block. The lane
takes its codes and its sampling phase from the logic trained on the model of its corner and runs two segments of
390 bits (576 to 640 bits compared a corner; a short run: it proves no low error rate), at a step limit of 3 ps
(5 ps at ss_hot, where the slicers regenerate about six times slower).

| row | limit | figure | corner | from | status |
|---|---|---|---|---|---|
| channel_loss | 15.0 to 15.5 dB | 15.253 dB | every corner (a board model: the same at each) | channel model, ngspice AC | met |
| channel_fext | -30.0 to -29.0 dB | -29.506 dB | every corner (the same at each) | channel model, ngspice AC | met |
| prbs_typical, prbs_typical_bits | 0 errors, >= 500 bits | 0 errors in 576 bits | tt | transistors (ctle1 extracted) | met |
| prbs, prbs_bits | 0 errors, >= 500 bits, every corner | 0 errors at each: 576 bits (tt, ss_hot, ss_cold), 640 (ff_cold) | every corner | transistors (ctle1 extracted) | met |
| eye_height_even / odd | >= 40 mV | 186.5 / 194.4 mV (worst, ff_cold); tt 187.7 / 191.4, ss_hot 226.4 / 232.1, ss_cold 292.5 / 291.6 | every corner | transistors (ctle1 extracted) | met |
| eye_width_even / odd | >= 0.35 UI | 0.776 / 0.757 UI (worst, ff_cold); tt 0.803 / 0.792, ss_hot 0.804 / 0.791, ss_cold 0.784 / 0.795 | every corner | transistors (ctle1 extracted) | met |
| energy | <= 18 pJ/bit | 17.51 pJ/bit (68.26 mA from vcc, 3.66 mA from vddl); ss_hot 15.31, ss_cold 16.06, ff_cold 19.85 (the row binds tt only) | tt | transistors (ctle1 extracted) | met |
| ami_agreement | <= 20 % | 8.98 % (worst, ss_cold); tt 6.59, ss_hot 5.78, ff_cold 8.52 | every corner | model against transistors | met |
| error_slicer_agreement | >= 90 % | 95.0 % (worst, ss_hot: 1 of 41 clear decisions disagrees, 20 and 21 a segment); tt 100.0, ss_cold 96.4, ff_cold 100.0 | every corner | transistors (ctle1 extracted) | met |
| return_loss | <= -10 dB | -12.79 dB (worst, ss_hot); tt -13.57, ss_cold -13.11, ff_cold -13.91 | every corner | ctle1 extracted (both configurations) | met |
| ctle_boost_low | <= 4 dB | 1.47 dB (worst, ss_cold); tt 1.11, ss_hot 1.18, ff_cold 1.18 | every corner | transistors (ctle1 extracted) | met |
| ctle_boost_high | >= 12 dB | 17.58 dB (worst, ff_cold); tt 18.72, ss_hot 19.27, ss_cold 19.80 | every corner | transistors (ctle1 extracted) | met |
| offset_trimmed | <= 6 mV, 30 samples | 4.31 mV (worst, sample 17); 1.06 to 4.31 mV over 30 of 30 samples (3 with one retry of a trimmed pass: 7, 14, 17) | tt | transistors (ctle1 extracted) | met |
| offset_pretrim | reported | 26.5 to 161.0 mV at the pads (30 samples) | tt | transistors (ctle1 extracted) | stretch |
| training_time | <= 20 us | 8.25 us (worst, ff_cold); tt 6.39, ss_hot 7.12, ss_cold 7.44 | every corner | model | met |
| margin_1e12 | >= 0.2 UI | 0.375 UI (ff_cold); tt 0.492, ss_hot 0.602, ss_cold 0.602; the model's noise (the corner's .noise run at the summer input, and the slicers' own, measured and counted) and jitter 0.3 ps rms (assumed: the bench clocks are noiseless) | every corner | model (an estimate) | stretch |
| logic_bench | 0 failed checks | 0 of 201 (22 cases and 8 unit checks) | tt | logic, model | met |
| logic_cal_fail | >= 1 case | 2 cases | tt | logic, model | met |
| logic_reset | 0 unknown outputs | 0 | tt | logic | met |
| flow_violations | 0 | 0 markers | tt (the flow times the kit's slow and fast Liberty) | flow (routed) | met |
| flow_setup_slow, flow_hold_slow | >= 0 ns | setup -0.075 ns, hold +0.285 ns | slow Liberty (1.08 V, 125 C), 5 % derate | flow (routed) | setup **pending**, hold met |
| flow_setup_fast, flow_hold_fast | >= 0 ns | setup +1.255 ns, hold +0.086 ns | fast Liberty (1.32 V, -40 C), 5 % derate | flow (routed) | met |

The codes the logic found on the model (CTLE stage 1 rs/cs and stage 2 rs/cs, os, tap, trims even/odd/error,
lvl): tt 0/7, 0/7, 63, 32, 31/31/32, 57; ss_hot 2/7, 2/7, 63, 0, 32/32/32, 50; ss_cold 0/7, 1/7, 63, 6,
31/30/34, 59; ff_cold 0/7, 0/7, 63, 55, 30/31/32, 63. The model's sampling phase 343.4 to 346.9 ps into its
pulse; the lane's even instants land within 0.6 ps of it (the clock path's delay of each corner). Against the
run at 0cb8f09 the chain has changed: ctle2 now carries the 10 fF a leg of wire from ctle1 at its inputs, and
ctle1's drawing its edge ports, contacted rings and a wider via landing (its emitter nodes 0.7 fF more). The
training chose other codes at three corners (ss_hot more boost and no tap, ff_cold tap 55 for 41 and the
level at its top code), and with them the model's margin at ff_cold fell from 0.477 to 0.375 UI and its
training time rose from 7.61 to 8.25 us; every row stays met (docs/failures.md, "The rows that moved").

Faults (`[[fault]]`, each planted by signoff in a copy, in the same run): all four caught. rx_term's
termination sized for 100 ohm a leg (return loss); the SS-LMS sign slip (logic bench); the even trim DAC's
outputs crossed in the dfe (the training ends in its fail status at every corner); and in ctle1's layout a
Via1 left out (lvs).

### What the run cost

The whole `.ci/run` at 432aaac took **72.4 minutes** of wall time and **503 CPU minutes** (29,901 s user, 273 s
system) (`/usr/bin/time -v` around it, exit 0) on this machine's 8 cores: within CI's 120 minutes, but not within
the 60 minutes, nor the 180 CPU minutes, the project aims at, and not fit for a run on 2 cores (at this CPU, about
four hours). This machine runs the same benches in about 0.6 of the CPU seconds of the one behind the run at
0cb8f09 (108.1 minutes, 757 CPU minutes there): the tt lane bench at c8ea402 (`signoff sim
signoff/ilinkctlerx.toml lane --corner tt`) gave that run's tt figures to the last digit here in 3,759 CPU s
against 5,539. The two sign-off runs took 4,180 s: ilinkctlerx's rows 3,704 s, its faults 457 s; ctle1's about
30 s. With 16 slots, the lanes' ngspice runs and each model bench's four at once the machine ran at a load of
21 to 32 for its first hour, so the run is bound by its CPU, not by its longest bench. By bench (wall from
signoff's files, `scripts/bench_times.py`, printed by `.ci/run`; CPU from the benches' own lines):

| bench | runs | wall s each | CPU s | note |
|---|---|---|---|---|
| channel | 4 corners | 1 | | ngspice AC |
| frontend | 4 corners (and 4 in signoff/ctle1.toml) | 3 to 25 | | ctle1 extracted |
| ctle | 4 corners | tt 153, ss_cold 188, ff_cold 192, ss_hot 1,250 | | ss_hot's 320 AC runs each reach their operating point only by gmin stepping |
| logic | 1 | 338 | | Verilator and Icarus, 22 cases |
| flow | 1 | 822 | 2,158 (the flow's stages) | the stock OpenROAD flow to the routed design, OpenSTA a corner; up to 4 threads |
| model | 4 corners | tt 1,370, ss_hot 1,584, ss_cold 1,401, ff_cold 1,380 | 546 / 1,159 / 609 / 624 (2,938); of it the characterisation 498 / 1,123 / 559 / 580 | characterisation, training, statistical eye |
| lane | 4 corners | tt 3,260, ss_hot 2,807, ss_cold 3,680, ff_cold 3,703 | 3,965 / 3,440 / 4,807 / 4,849 (17,061; its model step 665 / 1,306 / 758 / 763) | 4.4 to 6.2 CPU s a bit simulated, 780 bits a corner |
| offset | 30 samples | 615 to 958 | 125 to 180 a sample (4,308) | seven ngspice runs a sample (eight with a retry: samples 7, 14, 17) |
| faults | 3 (and 1 in ctle1.toml) | 457 for the three | | the trim fault's model bench at four corners |

Not met of the cost aimed at, each with its attempts in docs/failures.md: the 60 minutes of wall (72.4) and the
180 CPU minutes (503); the lane's 1.5 CPU s a bit (4.4 to 6.2: the step limit is bound by the slicers'
regeneration, and about 60 % of a time point is the 2,048 PSP MOSFETs' evaluation, in copies of the tt segment-0
deck of the clean-clone run at 0567099: docs/failures.md, "The lane's NaN at larger step limits"; breakpoints at
the clock edges with an 8 ps limit were tried this round and withdrawn); the characterisation's 3 CPU minutes a corner (498 to
1,123 CPU s; this round's attempt 2 cut about 3 % at tt and stops ss_hot's failed starts after 7 to 13 CPU s,
against the baselines at c8ea402 on cores 2 and 3: docs/failures.md, "The characterisation's CPU: attempt 2");
the offset bench's 60 CPU s a sample (125 to 180; this round's cut 9 to 14 % a sample with the same figures, tt
samples 1, 2 and 17 by hand at c8ea402 and f03a33f side by side: about a quarter of a sample is ngspice re-evaluating
the kit's HBT temperature expression at every resume, a scratch copy of tt sample 1's loop at c8ea402:
docs/failures.md, "Offset bench: the loop's stops"). A characterisation shared between the lane and the model bench
(about 70 CPU minutes a run, from the model folders of the clean-clone run at 0567099) was built and withdrawn:
the project's conventions say benches share no results.

Plots, from the run above at 432aaac: the eyes at ff_cold, the corner of the least eye height
(`docs/plots/eyes_ff_cold.png`, `scripts/plot_eyes.py` on the lane's eyes.npz of its worse segment; transistors,
ctle1 extracted), the training trace at tt (`docs/plots/training_tt.png`, `scripts/plot_training.py`; model), the
bathtub of the model's statistical eye at ff_cold, the corner of the least margin (`docs/plots/bathtub_ff_cold.png`,
`scripts/plot_bathtub.py`; an estimate of the model, with the noise and jitter it assumed in its title); the
channel's loss and crosstalk (`docs/plots/channel_loss.png`, `scripts/plot_channel.py`), and the drawn ctle1
at 89e5cf5, the tree of that run (`docs/plots/ctle1_layout.png`, `scripts/plot_layout.py`).

![channel](docs/plots/channel_loss.png)
![eyes at ff_cold](docs/plots/eyes_ff_cold.png)
![training at tt](docs/plots/training_tt.png)
![bathtub at ff_cold](docs/plots/bathtub_ff_cold.png)
![ctle1 layout](docs/plots/ctle1_layout.png)

## Fresh machine

The main job, the transistor lane at the typical corner with its eye plot: the model bench first (the
characterisation's short ngspice runs, four at a time), then two concurrent ngspice
runs of 47 ns each (one core each; 54 minutes at tt in the run above at a machine load of 21 to 32):

    make venv && make lane

Everything built from source (the venv, the C++ model, the AMI library, the logic's Verilator bench, and
the drawn first CTLE stage, build/layout/ctle1.gds, by `make layout`):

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
| `py/ilink/` | measurement code: PRBS, PWL transmitter, wrdata reader, eye, energy, the lane's measurements (lanemeas), the AMI comparison (amicmp), channel analysis, characterisation and fits |
| `signoff/` | the sign-off configurations (`ilinkctlerx.toml`, kind models, every row; `ctle1.toml`, kind analog, the drawn ctle1 and its return-loss row), the locked limits (a copy), the pending list |
| `docs/` | datasheet, conventions, design failures (and their long analyses in notes/failures-*.md), block notes, the history of the repairs (history.md), plots |
| `tests/` | pytest tests; `cases/` (inputs the project writes), `fixtures/`, `faults/` (the planted slips) |

## What is not done yet

The history of the repairs up to the run at 432aaac (what each changed, with its figures) is in docs/history.md;
each failure's cause, fix and attempts are in docs/failures.md. Each open item is a row or key of `signoff/pending`,
with its reason, or an aim or rule not met:

- **flow_setup_slow** (pending): setup -0.075 ns at the slow Liberty in the run at 432aaac; its attempts are in
  `signoff/pending` and docs/failures.md, "flow_setup_slow: the port budgets from the mean clock arrival routed"
  and "flow_setup_slow: q registered at the port".
- **dfe_tap2** and **tx_slice** (pending): the specification's second DFE tap and matching transmitter, not built.
- **The cost aimed at** (the section "What the run cost" above): the 60 minutes of wall, the 180 CPU minutes, the
  lane's 1.5 CPU s a bit, the characterisation's 3 CPU minutes a corner and the offset bench's 60 CPU s a sample;
  the attempts are in docs/failures.md.
- **The current budget at ss_hot**: in `make blocks J=8` at ce4f521 the trim DAC's bench found no operating point
  at ss_hot, so the datasheet's budget holds tt, ss_cold and ff_cold (docs/failures.md, "The block benches at four
  corners: the trim DAC's bench finds no operating point at ss_hot").
- **The held slicer's output dip** (the slicer's output while its slave closes, which the direct feedback carries
  to the other summer): measured by the loop bench on the dfe parent (49 to 70 mV peak to peak, its effect on the
  sampled summer 2.2 to 8.1 mV at four corners at 29cdda7), not reduced: the one attempt, series resistors in the
  master's clock bases, made it larger (docs/failures.md, "DFE tap range: the held slicer's output dip").
- **The DFE loop's timing at ss_hot, code 63**: the other summer's output is right-signed at its slicer's instant
  (+1.67 mV of +10 mV), but reaches a quarter of the decision 8.5 ps after that instant (loop bench at 29cdda7): the
  thinnest point of the loop; the trained codes (0 to 10 of 63) sit far below it.
- **Corners of the specification's range outside the four**: the characterisation stops at tt_hot and ff_hot
  (125 C) on a slicer deck's time step, so the model bench and the lane do not run there (docs/failures.md, "The
  lane's clock path and step at corners outside the four"); the AMI package's `corner` list offers the four shipped
  corners only (a parameter file of another corner loads when given by name).
- **The error slicer's agreement at ss_hot**: met, judged on 41 clear decisions in the run at 432aaac (20 and 21 a
  segment, 20 needed), with little room in the count.
- **Not repaired** (docs/history.md, docs/failures.md): the clocked tails of the slicer and cml_latch at ss_cold
  over the conventions' 0.3 V base-collector rule, the clock buffer's
  Vce while the bias starts, the bias block's slow start, the rest of the slicer's thermal memory, e_pos taken from
  the deserialiser's header (the characterisation does not run the start-up bench), and the lane's step limit
  (half the slicers' regeneration time constant, within 3 to 5 ps: 3 ps at the four corners).
