# ilinkctlerx

ilinkctlerx is a 10 GBd NRZ receiver slice on IHP SG13G2, from the pad to the 64-bit word:
npn13G2 CML at 2.5 V for the data path, sg13_lv CMOS at 1.2 V for bias codes, the late deserialiser
and the logic. Two cascaded RC-degenerated CTLE stages feed an **fT-doubler unity-gain buffer whose
current-steering DAC cancels offset at the buffer's outputs**, so the CTLE's response is untouched
by the offset correction. A **half-rate one-tap direct-feedback DFE** follows: each path's tap pair is
driven from the other path's slicer through an emitter follower, with no retiming latch in the loop, so
the loop closes within one unit interval (100 ps; 43 to 72 ps of margin over the corners, the DFE loop
bench). Each slicer is an **always-on preamplifier ahead of a limiting master**, so a held bit can't be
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

The figures below come from one clean-clone run of `.ci/run` at commit 06b9058 (its `signoff run
signoff/ilinkctlerx.toml`), schematic netlists in ngspice ("transistors" = every block of the data path as
kit devices; no block is drawn, so none is after extraction), and the model where the row says so (the
C++ model of the corner's own characterisation, with the logic in Verilator). That run's verdict:
SIGNOFF FAIL: the tt lane bench stopped, and its tt-only rows (prbs_typical, prbs_typical_bits,
energy) were not on the pending list at 06b9058; they are now (the commit after it), with the reason. The lane takes its codes from the logic trained on the model of its corner and runs two
segments of 390 bits (576 to 640 compared a corner when both segments give figures; a short run: it proves no low
error rate). At tt and ss_cold the lane bench stopped on its own error-slicer check (below); the figures in
brackets for those corners were read again from the same run's saved waveforms by the bench's own analysis
functions with that check set aside (a development script, not part of the project), so they are not
signed-off figures.

| row | limit | figure | corner | from | status |
|---|---|---|---|---|---|
| channel_loss | 15.0 to 15.5 dB | 15.253 dB | every corner (a board model: the same at each) | channel model, ngspice AC | met |
| channel_fext | -30.0 to -29.0 dB | -29.506 dB | every corner (the same at each) | channel model, ngspice AC | met |
| prbs_typical, prbs_typical_bits | 0 errors, >= 500 bits | bench stopped on its error-slicer check (segment 0: agreement 0.88); [0 errors in 576 bits] | tt | transistors, schematic | **pending** |
| prbs, prbs_bits | 0 errors, >= 500 bits, every corner | tt as above; ss_cold stopped (agreement 0.83) [0 errors in 576]; ff_cold 0 errors in 640 bits (met there); ss_hot: no model, no bits | every corner | transistors, schematic | **pending** |
| eye_height_even / odd | >= 40 mV | tt [252.2 / 233.9 and 229.5 / 234.1 mV]; ss_cold [281.9 / 276.5, 269.1 / 278.5]; ff_cold 222.8 / 232.6 mV; ss_hot none | every corner | transistors, schematic | **pending** |
| eye_width_even / odd | >= 0.35 UI | tt [0.793 / 0.809, 0.776 / 0.752 UI]; ss_cold [0.780 / 0.771, 0.788 / 0.773]; ff_cold 0.778 / 0.762 UI; ss_hot none | every corner | transistors, schematic | **pending** |
| energy | <= 18 pJ/bit | tt [16.51 pJ/bit: 64.65 mA from vcc, 2.88 mA from vddl]; ss_cold [15.23]; ff_cold 18.65 (69.36 mA, 3.51 mA; the row binds tt only) | tt | transistors, schematic | **pending** (the tt bench stopped) |
| ami_agreement | <= 20 % | tt [6.3, 8.2 %]; ss_cold [6.8, 8.2 %]; ff_cold 4.59 % | every corner | model against transistors | **pending** |
| return_loss | <= -10 dB | -13.10 dB (worst, ss_hot); tt -13.92, ss_cold -13.44, ff_cold -14.24 | every corner | transistors, schematic | met |
| ctle_boost_low | <= 4 dB | 1.33 dB (worst, ss_cold); tt 1.04, ss_hot 1.07, ff_cold 1.14 | every corner | transistors, schematic | met |
| ctle_boost_high | >= 12 dB | 17.33 dB (worst, ff_cold); tt 18.52, ss_hot 19.12, ss_cold 19.64 | every corner | transistors, schematic | met |
| offset_trimmed | <= 6 mV, 30 samples | 24 samples 0.59 to 2.03 mV (at each slicer's master); samples 8, 14, 17, 21, 22, 28 gave no value (time step collapsed on the retry too) | tt | transistors, schematic | **pending** |
| offset_pretrim | reported | 21.7 to 135.7 mV at the pads (24 samples) | tt | transistors, schematic | stretch |
| training_time | <= 20 us | tt 6.50 us, ss_cold 7.19, ff_cold 6.50; ss_hot: the characterisation finds no operating point of its slicer decks | every corner | model | **pending** |
| margin_1e12 | >= 0.2 UI | 0.523 UI (ff_cold); tt 0.570, ss_cold 0.563; ss_hot not measured; assumed noise 1.4 to 1.5 mV rms at the summer input (the corner's .noise run), jitter 0.3 ps rms (assumed: the bench clocks are noiseless) | every corner | model (an estimate) | stretch |
| logic_bench | 0 failed checks | 0 of 45 | tt | logic, model | met |
| logic_cal_fail | >= 1 case | 2 cases | tt | logic, model | met |
| logic_reset | 0 unknown outputs | 0 | tt | logic | met |
| flow_* | 0 / >= 0 ns | not measured: no flow yet | tt | flow | pending |

The codes the logic found on the model: tt CTLE 58 / 58 (rs + 8 cs), os 65, tap 2, trims 30 / 30 / 30, lvl
53; ss_cold 56 / 48, os 64, tap 2, trims 33 / 32 / 32, lvl 57; ff_cold 58 / 58, os 65, tap 4, trims 30 / 30 /
30, lvl 57; the aggressor's worst edge offset from the model's sweep: 6.25 ps (tt), 93.75 ps (ss_cold),
81.25 ps (ff_cold), at which the lane's aggressor runs. The CTLE codes that the training chooses give
eyes three times those of the fixed mid-boost codes of the previous runs (80 mV at tt).

Faults (`[[fault]]`, each planted by signoff in a copy, in the same run): rx_term's termination sized for
100 ohm a leg (return_loss), the SS-LMS sign slip in rx_sslms (logic_bench: 18 of 45 checks failed in a
planted copy run by hand) and the even trim DAC's outputs crossed in the dfe (training_time: the training
ends in its fail status, 40 us printed, in a planted copy at tt run by hand). In the sign-off run signoff found the first
two caught; the trim fault could catch nothing there, because training_time already fails at ss_hot without
it (no model at ss_hot), so it is pending. The whole `.ci/run` took about 116 minutes (00:45 to 02:41 UTC
here), under CI's 120 but far over the 60 asked for.

Plots: the channel's loss and crosstalk (`docs/plots/channel_loss.png`, `scripts/plot_channel.py`); the
training trace at tt (`docs/plots/training_tt.png`, `scripts/plot_training.py` on the model bench's trace of
the run above) and the bathtub of the model's statistical eye at ff_cold, the corner of the least margin
(`docs/plots/bathtub_ff_cold.png`, `scripts/plot_bathtub.py`; an estimate of the model, with the noise and
jitter it assumed in its title). The eye plots are still those of the run at 4b8cca5 on the fixed codes
(`docs/plots/eyes_ss_hot.png`, `docs/plots/eyes_tt.png`): no eye plot is drawn from a bench that stopped.

![channel](docs/plots/channel_loss.png)
![training at tt](docs/plots/training_tt.png)
![bathtub at ff_cold](docs/plots/bathtub_ff_cold.png)
![eyes at ss_hot, fixed codes, run at 4b8cca5](docs/plots/eyes_ss_hot.png)

## Fresh machine

The main job, the transistor lane at the typical corner with its eye plot: the model bench first (the
characterisation's short ngspice runs, two at a time, about 9 minutes here), then two concurrent ngspice
runs of 47 ns each (one core each; about 35 minutes here):

    make venv && make lane

Everything built from source (the venv, the C++ model, the AMI library, the logic's Verilator bench):

    make all

The tests (what CI runs: `signoff run` whole on each configuration in signoff/, the pending list, the
project's pytest tests):

    make test

The datasheet's tables from a sign-off run and the block benches (`make blocks` first):

    make datasheet SPEC=build/signoff/ilinkctlerx/spec SPEC_RUN="..." SPEC_COMMIT=...

A short run proves no low error rate: the lane compares 576 bits a corner, no more.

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

- **The lane runs on the logic's codes.** `benches/lane.py` first runs the model bench at its corner
  (characterise the blocks, build the model and the logic's Verilator bench, train from idle exit, the
  statistical eye with the aggressor's worst edge offset), then the transistor lane on the codes found,
  with the aggressor delayed by the model's worst edge offset, then the AMI library's eyes on each segment's
  own pad waveform (`ami_eye_error_pct`). `--fixed-codes` and `--model-dir` are for development only.
- **ss_hot has no model yet.** At ss_hot the characterisation finds no DC operating point of its slicer
  decks (docs/failures.md: not the bias block; the settling pass is not settled by 25 ns at 125 C, and a
  start from its state with the tap DACs' filter nodes left free got the slicer decks through in a trial
  outside the project, then the noise deck stopped), so the model bench and with it the lane run no bits
  there: the lane's rows and training_time are pending for that corner. At ss_hot the lane ran on the
  earlier fixed codes (0 errors in 576 bits; eyes 61.6/57.7 mV; `benches/lane.py --fixed-codes`,
  uncommitted tree on top of 015dded), which is not the row's condition.
- **The lane's error-slicer check** stopped the tt and ss_cold lanes: with the level at the data level
  (where the sign-sign LMS puts it) 3 of 24 (tt) and 4 of 24 (ss_cold) clear error decisions of one segment
  disagree with the even summer's samples at the model's threshold; the data itself had 0 errors there.
  Not separated yet (the level DAC's interpolated threshold, the error slicer near its threshold);
  docs/failures.md.
- **Offset** is judged at each slicer's master latch while it tracks (two clock levels), and the loop
  decides on the master: the samples with figures trim to 0.59 to 2.03 mV, but signoff took 10 of the 30 as
  giving no value: six (8, 14, 17, 21, 22, 28) stop when the loop's transient collapses its time step at
  lvl_dac's reference HBT on the clock-level change, also on the retry, and retried samples print the first
  pass's message.
- **Energy**: the deserialiser's 2.5 Gb/s latches went to 0.2 mA (7 mA less from vcc); the tt figure from
  the stopped bench's waveforms is 16.51 pJ/bit, but the row is pending while the tt lane bench stops.
- **CI time** is about 116 minutes, over the 60 asked for: the lane at ff_cold took 78 minutes of wall time in the
  sign-off run (its model bench, then two segments at 8.0 CPU seconds a bit with every core busy), the
  30 offset samples run seven ngspice passes each, and the model bench at ss_hot runs to its 30-minute
  time-out.
- Not built: the OpenROAD flow, the drawn first CTLE stage and its layout fault. Each open item is a row or
  key of `signoff/pending`, with its reason.
