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

The figures below come from one clean-clone run of `.ci/run` at commit 9b48150 (a fresh clone with the shared folder
beside it, an empty HOME, CI=true, alone on this machine's 8 cores; its `signoff run` of `signoff/ctle1.toml` and
`signoff/ilinkctlerx.toml` at -j 16): ngspice on the blocks' netlists ("transistors" = every block of the data path
as kit devices: the first CTLE stage **extracted from its layout** (capacitance), every other block its schematic
with its estimated wire loads), and the model where the row says so (the C++ model of the corner's own
characterisation, with the logic in Verilator). That run's verdict for ilinkctlerx: **SIGNOFF FAIL**, 29 of 31 spec
items met at every corner they run: flow_setup_slow (-0.075 ns, pending) and error_slicer_agreement, which had no
figure at ss_hot (at most 19 clear error decisions a segment, 20 needed to judge it), now pending too, so the same
tree and pending list give SIGNOFF OPEN (that run of the tree with both rows pending was not made here); ctle1's
was **SIGNOFF PASS**. The commits after it change documents, signoff/pending, the datasheet, the plots, the AMI
package's corner files (generated from that run) and one test's expectation of the step those files' tau give
(tests/test_lanebench.py): no bench and no block. The lane takes its codes and its sampling
phase from the logic trained on the model of its corner and runs two segments of 390 bits (576 to 640 bits
compared a corner; a short run: it proves no low error rate), at a step limit of half the slicers' regeneration
time constant within 3 to 5 ps (3 ps at each of the four corners: tau 1.2 to 4.1 ps).

**The latest clean-clone run, at 4ed183b** (the same set-up): the locked offset rows now bind at tt, ss_hot and
ss_cold, read at the CTLE code the training leaves, and the offset bench reads each threshold by a servo on one
transient from power-up (it had run at tt alone, at the typical supplies: docs/failures.md, "Offset bench: never run
at the slow corners"). Its verdict for ilinkctlerx: **SIGNOFF OPEN**, 28 of 32 spec items met; open, each in
signoff/pending: offset_trimmed and offset_loop_railed (ss_hot and ss_cold samples whose trims rail, below),
flow_setup_slow (-0.0747 ns) and error_slicer_agreement (again no figure at ss_hot); ctle1's **SIGNOFF PASS**; faults
3 of 3 and 1 of 1 caught; 551 tests passed; `.ci/run` exit 0. Every figure of the table below that is not an offset
row is the same in both runs (no block, bench or model of theirs changed), so the table keeps the run at 9b48150 for
them; the offset rows are the run at 4ed183b's. After that run only benches/offset.sp's comments, this README and the
closing documents changed.

| row | limit | figure | corner | from | status |
|---|---|---|---|---|---|
| channel_loss | 15.0 to 15.5 dB | 15.253 dB | every corner (a board model: the same at each) | channel model, ngspice AC | met |
| channel_fext | -30.0 to -29.0 dB | -29.506 dB | every corner (the same at each) | channel model, ngspice AC | met |
| prbs_typical, prbs_typical_bits | 0 errors, >= 500 bits | 0 errors in 576 bits | tt | transistors (ctle1 extracted) | met |
| prbs, prbs_bits | 0 errors, >= 500 bits, every corner | 0 errors at each: 576 bits (tt, ss_hot, ss_cold), 640 (ff_cold) | every corner | transistors (ctle1 extracted) | met |
| eye_height_even / odd | >= 40 mV | 152.6 / 144.2 mV (worst, ff_cold); tt 184.8 / 180.7, ss_hot 158.0 / 162.2, ss_cold 231.7 / 232.6 | every corner | transistors (ctle1 extracted) | met |
| eye_width_even / odd | >= 0.35 UI | 0.756 / 0.717 UI (worst, ff_cold); tt 0.762 / 0.756, ss_hot 0.809 / 0.794, ss_cold 0.788 / 0.786 | every corner | transistors (ctle1 extracted) | met |
| energy | <= 18 pJ/bit | 17.17 pJ/bit (67.20 mA from vcc, 3.05 mA from vddl); ss_hot 15.17, ss_cold 15.82, ff_cold 19.36 (the row binds tt only) | tt | transistors (ctle1 extracted) | met |
| ami_agreement | <= 20 % | 17.04 % (worst, ff_cold); tt 8.78, ss_hot 11.02, ss_cold 9.08 | every corner | model against transistors | met |
| error_slicer_agreement | >= 90 % | tt 95.5 % (43 clear decisions), ss_cold 95.7 (49), ff_cold 100.0 (65); ss_hot not judged: at most 19 clear decisions a segment, 20 needed | every corner | transistors (ctle1 extracted) | **pending** (ss_hot) |
| return_loss | <= -10 dB | -12.79 dB (worst, ss_hot); tt -13.57, ss_cold -13.11, ff_cold -13.91 | every corner | ctle1 extracted (both configurations) | met |
| ctle_boost_low | <= 4 dB | 1.47 dB (worst, ss_cold); tt 1.11, ss_hot 1.18, ff_cold 1.18 | every corner | transistors (ctle1 extracted) | met |
| ctle_boost_high | >= 12 dB | 17.58 dB (worst, ff_cold); tt 18.72, ss_hot 19.27, ss_cold 19.80 | every corner | transistors (ctle1 extracted) | met |
| offset_trimmed | <= 6 mV, 30 samples a corner | **at ss_hot some samples fail to calibrate**: 4 of 30 samples railed (the error trim in samples 1, 2 and 16: 39.59, 28.21 and 2.21 mV; the os phase both ways in sample 11: 428.40 mV; the logic's offset loop ends in its fail status there), the rest 1.23 to 5.52 mV; ss_cold 1 of 30 railed (sample 2, the error trim at 0: 1.76 mV), the rest 1.14 to 4.24 mV; tt 30 of 30 at 1.39 to 5.51 mV; read at CTLE 36/36, the code the offset loop runs at, not at the code the training leaves | tt, ss_hot, ss_cold | transistors (ctle1 extracted), the run at 4ed183b | **pending** |
| offset_pretrim | reported | tt 19.0 to 149.5 mV at the pads, ss_hot 31.8 to 219.0, ss_cold 20.7 to 160.9 | tt, ss_hot, ss_cold | transistors (ctle1 extracted), the run at 4ed183b | stretch |
| offset_loop_railed (the project's own) | 0 railed loops, 30 samples a corner | ss_hot 4 of 30, ss_cold 1 of 30, tt 0 of 30 | tt, ss_hot, ss_cold | transistors (ctle1 extracted), the run at 4ed183b | **pending** |
| training_time | <= 20 us | 8.49 us (worst, tt); ss_hot 8.37, ss_cold 6.36, ff_cold 6.52 | every corner | model | met |
| margin_1e12 | >= 0.2 UI | 0.359 UI (ff_cold); tt 0.531, ss_hot 0.578, ss_cold 0.578; the model's noise (the corner's .noise run at the summer input, and the slicers' own, measured and counted) and jitter 0.3 ps rms (assumed: the bench clocks are noiseless) | every corner | model (an estimate) | stretch |
| logic_bench | 0 failed checks | 0 of 310 (23 cases and 15 unit checks) | tt | logic, model | met |
| logic_cal_fail | >= 1 case | 2 cases | tt | logic, model | met |
| logic_reset | 0 unknown outputs | 0 | tt | logic | met |
| flow_violations | 0 | 0 markers | tt (the flow times the kit's slow and fast Liberty) | flow (routed) | met |
| flow_setup_slow, flow_hold_slow | >= 0 ns | setup -0.075 ns, hold +0.285 ns | slow Liberty (1.08 V, 125 C), 5 % derate | flow (routed) | setup **pending**, hold met |
| flow_setup_fast, flow_hold_fast | >= 0 ns | setup +1.255 ns, hold +0.086 ns | fast Liberty (1.32 V, -40 C), 5 % derate | flow (routed) | met |
| dfe_h1_range (the project's own) | >= 150 mV | 156.2 mV (worst, ss_hot); tt 169.2, ss_cold 160.0, ff_cold 175.9 | every corner | transistors (the dfe parent, benches/dfe_loop.sp) | met |
| dfe_loop_residual_c8 / c32 / c63 (own) | >= 1 mV (right-signed) | 5.17 / 3.76 / 1.67 mV (worst, ss_hot); tt 8.24 / 6.66 / 5.00, ss_cold 7.73 / 6.23 / 3.91, ff_cold 8.47 / 7.01 / 6.18 | every corner | transistors (the dfe parent) | met |
| dfe_loop_decisions (own) | 0 wrong | 0 of 60 at each corner | every corner | transistors (the dfe parent) | met |

The codes the logic found on the model (CTLE stage 1 rs/cs and stage 2 rs/cs, os, tap, trims even/odd/error,
lvl): tt 2/7, 0/7, 63, 4, 31/32/33, 50; ss_hot 2/7, 1/7, 64, 1, 31/31/33, 45; ss_cold 0/7, 0/7, 63, 3, 32/31/34,
54; ff_cold 0/7, 0/7, 63, 12, 31/31/32, 57. The tap's LSB is about 3.3 times the earlier one (h1 at code 63 156 to
176 mV), so the trained tap codes are small; the level ends at 57 of 63 at ff_cold (it ended at 63 in the run at
432aaac). The model's sampling phase 344.1 to 348.8 ps into its pulse; the lane's even instants land within 0.1 ps
of it (the clock path's delay measured at each corner by the lane's own clock-path deck). Against the run at
432aaac: the summer's gain is 2 dB lower and the os DAC's range 1.28 times larger, the eyes at ff_cold fell from
186.5 / 194.4 to 152.6 / 144.2 mV, the AMI's agreement there from 8.52 to 17.04 %, the model's margin at ff_cold
from 0.375 to 0.359 UI; the energy at tt from 17.51 to 17.17 pJ/bit.

Faults (`[[fault]]`, each planted by signoff in a copy, in the same run): all four caught. rx_term's
termination sized for 100 ohm a leg (return loss); the SS-LMS sign slip (logic bench); the even trim DAC's
outputs crossed in the dfe (the training ends in its fail status at every corner); and in ctle1's layout a
Via1 left out (lvs).

### What the run cost

The whole `.ci/run` at 9b48150 took **56.4 minutes** of wall time and **403 CPU minutes** (23,965 s user, 198 s
system) (`/usr/bin/time -v` around it, exit 2: the SIGNOFF FAIL above, its one unlisted row now pending; its
tests 543 passed, its faults 3 of 3 and 1 of 1 caught) on this machine's 8 cores, nothing else running: within CI's 120
minutes and the 90 minutes the project keeps to, but not within the 60 minutes, nor the 180 CPU minutes, it aims
at, and not fit for a run on 2 cores (not tried). By bench, in that run (the run at 4ed183b's table follows; wall
from signoff's files, `scripts/bench_times.py`, printed by `.ci/run`; CPU from the benches' own lines; with 16 slots
the machine ran at a load of about 20 to 30 for most of the run, so each bench's wall is far above its CPU):

| bench | runs | wall s each | CPU s | note |
|---|---|---|---|---|
| channel | 4 corners | 0 to 1 | | ngspice AC |
| frontend | 4 corners (and 4 in signoff/ctle1.toml) | 1 to 8 | | ctle1 extracted |
| ctle | 4 corners | tt 80, ss_cold 84, ff_cold 99, ss_hot 690 | | ss_hot's AC runs reach their operating point only by gmin stepping |
| dfe_loop | 4 corners | tt 1,472, ss_hot 1,410, ss_cold 1,482, ff_cold 1,489 | about 540 to 620 a corner (not printed; the loop bench's own run at 29cdda7, four at once on four cores) | one ngspice run a corner: six transients (codes 8, 32, 63, both directions) and the h1 holds |
| logic | 1 | 263 | | Verilator and Icarus, 23 cases |
| flow | 1 | 663 | | the stock OpenROAD flow to the routed design, OpenSTA a corner; up to 4 threads |
| model | 4 corners | tt 1,192, ss_hot 1,437, ss_cold 1,215, ff_cold 1,216 | 419 / 871 / 453 / 479 (2,222); of it the characterisation 377 / 832 / 414 / 441 | characterisation, training, statistical eye |
| lane | 4 corners | tt 2,363, ss_hot 2,317, ss_cold 2,582, ff_cold 2,672 | 2,709 / 2,887 / 3,196 / 3,346 (12,138, its model step included) | 3.5 to 4.3 CPU s a bit simulated, 780 bits a corner; ss_hot at 3 ps now |
| offset | 30 samples | 372 to 637 | 79 to 111 a sample (2,756) | seven ngspice runs a sample, none retried (the bench before its servo) |
| faults | 3 (and 1 in ctle1.toml) | 330 for the three | | the trim fault's model bench at four corners |

The clean-clone run at 4ed183b took **89.3 minutes** of wall time and **657 CPU minutes** (39,172 s user, 264 s
system; `/usr/bin/time -v`, exit 0; the sign-off runs 5,260 s of it), by bench (wall from signoff's files,
`scripts/bench_times.py` as `.ci/run` prints it; CPU from the benches' own lines):

| bench | runs | wall s each | CPU s | note |
|---|---|---|---|---|
| channel | 4 corners | 0 | | ngspice AC |
| frontend | 4 corners (and 4 in signoff/ctle1.toml) | 0 to 6 | | ctle1 extracted |
| ctle | 4 corners | tt 74, ss_cold 86, ff_cold 92, ss_hot 604 | | |
| dfe_loop | 4 corners | tt 939, ss_hot 905, ss_cold 1,003, ff_cold 984 | | |
| logic | 1 | 149 | | |
| flow | 1 | 547 | | |
| model | 4 corners | tt 630, ss_hot 695, ss_cold 629, ff_cold 621 | 369 / 719 / 397 / 418 (1,903) | |
| lane | 4 corners | tt 1,667, ss_hot 1,667, ss_cold 1,915, ff_cold 1,966 | 2,216 / 2,401 / 2,672 / 2,799 (10,088) | its model step included |
| offset | 90 samples (30 at tt, ss_hot, ss_cold) | 330 to 1,891 | 21,225 (236 a sample on average) | three runs a sample; 36 samples with a second try of a run, 19 at ss_hot |
| faults | 3 (and 1 in ctle1.toml) | 270 for the three | | |

The offset samples (their rows
come before the model's, the logic's and the flow's) held every slot for most of the run: those benches started
between 50 and 69 minutes into it (the process list, read twice). Within
CI's 120 minutes and, barely, the 90 minutes the project keeps to; far from the 60 minutes and 180 CPU minutes aimed
at, and not tried on 2 cores.

Not met of the cost aimed at, each with its attempts in docs/failures.md: the 60 minutes of wall (89.3 at 4ed183b,
56.4 at 9b48150) and the 180 CPU minutes (657; 403); the lane's 1.5 CPU s a bit (3.5 to 4.3: the step limit is bound by the slicers'
regeneration, and about 60 % of a time point is the 2,048 PSP MOSFETs' evaluation, in copies of the tt segment-0
deck of the clean-clone run at 0567099: docs/failures.md, "The lane's NaN at larger step limits"); the
characterisation's 3 CPU minutes a corner (377 to 832 CPU s); the offset bench's 60 CPU s a sample (236 on average at 4ed183b, docs/failures.md, "The clean-clone run at
4ed183b: the offset rows at three corners"; 79 to 111 with the bench before its servo).
The first clean-clone run of this round, at 13f942a (57.1 minutes, 24,728 CPU s, exit 2), is in docs/failures.md,
"The clean-clone run at 13f942a".

Plots, from the run above at 9b48150: the eyes at ff_cold, the corner of the least eye height
(`docs/plots/eyes_ff_cold.png`, `scripts/plot_eyes.py` on the lane's eyes.npz of its worse segment; transistors,
ctle1 extracted), the training trace at tt (`docs/plots/training_tt.png`, `scripts/plot_training.py`; model), the
bathtub of the model's statistical eye at ff_cold, the corner of the least margin (`docs/plots/bathtub_ff_cold.png`,
`scripts/plot_bathtub.py`; an estimate of the model, with the noise and jitter it assumed in its title; these
three from the lane bench's folders of that run, the training and bathtub from its model step); the
channel's loss and crosstalk (`docs/plots/channel_loss.png`, `scripts/plot_channel.py`), and the drawn ctle1
at 89e5cf5 (its drawing unchanged since) (`docs/plots/ctle1_layout.png`, `scripts/plot_layout.py`).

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

- **offset_trimmed** and **offset_loop_railed** (pending): at ss_hot 4 of 30 samples (the error trim in three, the
  os in one) and at ss_cold 1 of 30 (the error trim) rail, so the offset loop (and the training) ends in its fail
  status for them; tt meets both (the clean-clone run at 4ed183b). Cause: at ss_hot the gain from the pads to the
  slicers is about 0.7 times tt's, so the slicers' own offsets reach the pads beyond the trims' range
  (docs/failures.md, "Offset calibration at the slow corners: the error slicer's trim rails"); not mended yet. The
  locked row reads the offset at the CTLE code the training leaves; the bench reads it at the code the offset loop
  runs at (36/36): the loop's rerun at the trained code is not built. 36 of the 90 samples needed a second try of a
  run (the bench's start: "Offset bench: lvl_dac's reference HBT loses the time step as the bias starts").
- **flow_setup_slow** (pending): setup -0.075 ns at the slow Liberty in the run at 9b48150; its attempts are in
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
  thinnest point of the loop; the trained codes (1 to 12 of 63 in the run at 9b48150) sit far below it.
- **Corners of the specification's range outside the four**: the characterisation stops at tt_hot and ff_hot
  (125 C) on a slicer deck's time step, so the model bench and the lane do not run there (docs/failures.md, "The
  lane's clock path and step at corners outside the four"); the AMI package's `corner` list offers the four shipped
  corners only (a parameter file of another corner loads when given by name).
- **error_slicer_agreement** (pending): not judged at ss_hot in the run at 9b48150, at most 19 clear error
  decisions a segment where the lane needs 20 (docs/failures.md, "Error slicer agreement at ss_hot: 19 clear
  decisions a segment").
- **Not repaired** (docs/history.md, docs/failures.md): the clocked tails of the slicer and cml_latch at ss_cold
  over the conventions' 0.3 V base-collector rule, the clock buffer's
  Vce while the bias starts, the bias block's slow start, the rest of the slicer's thermal memory, e_pos taken from
  the deserialiser's header (the characterisation does not run the start-up bench), and the lane's step limit
  (half the slicers' regeneration time constant, within 3 to 5 ps: 3 ps at the four corners).
