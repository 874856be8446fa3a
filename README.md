# ilinkctlerx

ilinkctlerx is a 10 GBd NRZ receiver slice on IHP SG13G2, from the pad to the deserialised word:
npn13G2 CML at 2.5 V for the data path, sg13_lv CMOS at 1.2 V for bias codes and the late
deserialiser. Two cascaded RC-degenerated CTLE stages feed an **fT-doubler unity-gain buffer whose
current-steering DAC cancels offset at the buffer's outputs**, so the CTLE's response is untouched
by the offset correction. A **half-rate one-tap direct-feedback DFE** follows: each path's tap pair is
driven straight from the other path's slicer, with no retiming latch in the loop, so the loop closes
within one unit interval (100 ps). An **error slicer** with its own trim DAC and a level DAC loads the
even summer, and **each slicer has its own trim DAC**. CML dividers and a CML 1:2 tree take each path
down to 1.25 Gb/s, CML-to-CMOS converters and CMOS 1:4 demultiplexers give q[31:0] at 312.5 MHz.

Every block is hand-written SPICE on the kit's devices (`blocks/`), the parents that join them are in
`parents/`, the benches in `benches/`.

```
 pad_p/n ─ rx_term ─ ctle1 ─ ctle2 ─ ugbuf ─┬─ dfe_sum(even) ─ slicer(even) ─┬─ cml_demux2 tree ─ 4 × 1.25 Gb/s ─┐
              │                 os_dac ─┘   │        ↑ tap_dac     ↑ trim_dac  │                                    │
           vcm (bias)                       │        └── fb ← odd slicer       │                                    ├ 8 × cml2cmos ─ 8 × cmos_demux4 ─ q[31:0] @ 312.5 MHz
                                            ├─ dfe_sum(odd) ─ slicer(odd) ───┴─ cml_demux2 tree ─ 4 × 1.25 Gb/s ─┘
                                            │        ↑ fb ← even slicer
                                            └─ (even summer) ─ slicer(error) + trim_dac + lvl_dac ─ cml_latch (1.25 GHz) ─ cml2cmos ─ cmos_demux4 ─ e[3:0]
 ck5q (5 GHz, bench) ─ cml_div2 ─ 2.5 GHz I/Q ─ cml_div2 ─ 1.25 GHz I/Q ─ cml2cmos ─ cmos_div4 ─ 625 / 312.5 MHz (ckw)
 ck5i (5 GHz, bench) ─ even, odd (inverted) and error slicers
```

## Results

The figures below come from one clean-clone run of `.ci/run` (its `signoff run signoff/ilinkctlerx.toml`) at
commit 4ec9777, schematic netlists in ngspice ("transistors" = every block of the data path as kit devices;
no block is drawn, so none is after extraction), except where a row names another run. The lane compares
about 550 bits a corner (a short run: it proves no low error rate); its codes are fixed (CTLE 37/37, DACs at
mid-scale, tap 8, ck5i 20 ps after the data), not yet the logic's. **The lane at tt does not run through**:
its second segment stops on a collapsed ngspice time step in cml2cmos (docs/failures.md), so every lane row
is pending at tt, and the tt figures in the table are those of its first segment alone.

| row | limit | figure | corner | from | status |
|---|---|---|---|---|---|
| channel_loss | 15.0 to 15.5 dB | 15.253 dB | every corner (a board model: the same at each) | channel model, ngspice AC | met |
| channel_fext | -30.0 to -29.0 dB | -29.506 dB | every corner (the same at each) | channel model, ngspice AC | met |
| prbs_typical | 0 errors | no figure: the second segment stops; the first gives 0 errors in 288 bits (read from its waveforms by the lane's analysis, `signoff sim signoff/ilinkctlerx.toml lane --corner tt` at 4ec9777) | tt | transistors, schematic | pending |
| prbs_typical_bits | >= 500 bits | no figure (288 in the first segment) | tt | transistors, schematic | pending |
| prbs | 0 errors, every corner | 0 errors at ss_hot, ss_cold and ff_cold; tt: no figure | every corner | transistors, schematic | pending (tt) |
| prbs_bits | >= 500 bits, every corner | ss_hot 576, ss_cold 544, ff_cold 576; tt: no figure | every corner | transistors, schematic | pending (tt) |
| eye_height_even | >= 40 mV | 70.9 mV (ss_hot); ss_cold 114.3, ff_cold 125.8; tt first segment 108.4 | every corner | transistors, schematic | pending (tt) |
| eye_height_odd | >= 40 mV | 73.1 mV (ss_hot); ss_cold 116.5, ff_cold 127.2; tt first segment 101.1 | every corner | transistors, schematic | pending (tt) |
| eye_width_even | >= 0.35 UI | 0.757 UI (ff_cold); ss_hot 0.760, ss_cold 0.770; tt first segment 0.779 | every corner | transistors, schematic | pending (tt) |
| eye_width_odd | >= 0.35 UI | 0.745 UI (ff_cold); ss_hot 0.779, ss_cold 0.781; tt first segment 0.778 | every corner | transistors, schematic | pending (tt) |
| energy | <= 18 pJ/bit | tt first segment 14.34 pJ/bit (both supplies, whole slice); ss_hot 12.69, ss_cold 13.28, ff_cold 16.10 | tt | transistors, schematic | pending |
| return_loss | <= -10 dB | -13.10 dB (worst, ss_hot) | every corner | transistors, schematic | met |
| ctle_boost_low | <= 4 dB | 1.31 dB (worst, ss_cold) | every corner | transistors, schematic | met |
| ctle_boost_high | >= 12 dB | 17.29 dB (worst, ff_cold) | every corner | transistors, schematic | met |
| ami_agreement | <= 20 % | not measured: no AMI model yet | every corner | model | pending |
| offset_trimmed | <= 6 mV, 30 seeds | not measured: no offset bench yet | tt | transistors | pending |
| offset_pretrim | reported | not measured | tt | transistors | stretch |
| training_time | <= 20 us | not measured: no logic or model yet | every corner | model | pending |
| margin_1e12 | >= 0.2 UI | not measured | every corner | model | stretch |
| logic_bench, logic_cal_fail, logic_reset | 0 / >= 1 / 0 | not measured: no logic yet | tt | logic | pending |
| flow_violations, flow_setup/hold_slow/fast | 0 / >= 0 ns | not measured: no flow yet | tt | flow | pending |

The lane at the other corners: latency 63.1 to 66.6 bits, 4.3 to 5.7 CPU seconds a bit (two segments of 470
bits simulated a corner, 940 in all, about 40 to 50 minutes of wall time with the four corners side by
side), vcc and vddl both counted in the energy. An earlier sign-off run (commit 225241a: DACs whose cascode
base had not come up, phase 0 ps, 420-bit segments) ran through at all four corners, tt included: 0 errors
in 512 bits at tt, eyes 82.4 / 86.6 mV; that circuit's DACs did not work as drawn (docs/failures.md).
`signoff/pending` holds every row above marked pending, with its reason, and the blocks and faults not built
yet.

Plots: the channel's loss and crosstalk (`docs/plots/channel_loss.png`, from `scripts/plot_channel.py`,
ngspice AC of the channel model) and the eyes at both summers with their margin scans, from
`scripts/plot_eyes.py` on the lane run named in each title: `docs/plots/eyes_ss_hot.png` (the corner with
the smallest eyes, commit 4ec9777) and `docs/plots/eyes_tt.png` (the earlier run at 225241a, whose DACs had
not come up).

![channel](docs/plots/channel_loss.png)
![eyes at ss_hot](docs/plots/eyes_ss_hot.png)
![eyes at tt, 225241a](docs/plots/eyes_tt.png)

## Fresh machine

The main job, the transistor lane at the typical corner with its eye plot (two concurrent ngspice runs of
55 ns each, one core each; about 40 to 60 minutes here, the longer when the other corners run beside it):

    make venv && make lane

(At this commit the tt lane stops in its second segment, see Results: `make lane` then ends in signoff's
report of the failed run and writes no eye plot.)

The tests (what CI runs: `signoff run` whole on each configuration in signoff/, the pending list, the
project's pytest tests):

    make test

The lane's CPU time is printed by the lane bench as `cpu_s_per_bit` (5 to 7 CPU seconds a bit here, the
more when all eight cores are busy).
A short run proves no low error rate: the lane compares about 500 bits a corner, no more.

## Tools

- `signoff` (on the machine's PATH) is the project's sign-off command and a tool the project needs.
  Its last line is the verdict: only **SIGNOFF PASS** is signed off. SIGNOFF OPEN means that all that
  failed is on the pending list, `signoff/pending`, which CI prints. The project writes no check of
  its own that duplicates one of signoff's.
- ngspice 45 with the kit's models (`$PDK_ROOT/ihp-sg13g2`), one thread a run.
- Python 3 with numpy, scipy, matplotlib and pytest (`requirements.txt`, installed into `.venv`).

## Layout of the repository

| folder | what |
|---|---|
| `blocks/` | the leaf blocks, one `.subckt` a file, kit devices only, with a header: topology, bias, swing, sizes |
| `parents/` | cml_div2, cml_demux2, dfe, clkgen, deser, rx_slice: leaf blocks joined, no devices of their own |
| `benches/` | `channel.sh` with its deck `channel.sp`, `ctle.sp`, `frontend.sp`, `lane.py` (the lane), `blocks/` (one bench a block), `dev/` (the behavioural development deck) |
| `channel/` | the project's coupled stripline model (generated by `py/ilink/channel.py`) |
| `py/ilink/` | measurement code: PRBS, PWL transmitter, wrdata reader, eye, energy, channel analysis |
| `signoff/` | the sign-off configuration, the locked limits (a copy), the pending list |
| `docs/` | datasheet, conventions, design failures, block notes, plots |
| `tests/` | pytest tests of the measurement code and the channel; `cases/`, `fixtures/`, `faults/` |

## What is fixed, and what is not built yet

The lane runs with fixed codes, not yet codes found by the logic: both CTLE stages at code 37
(rs = 5, cs = 4), the offset DAC and the three trim DACs at mid-scale, the level DAC at mid-scale,
and the tap code and the clock phase (20 ps) of the recorded sweeps (docs/sweeps.md). Not built yet, each a row of
`signoff/pending`: the SystemVerilog logic, the C++ model and its AMI library, the OpenROAD flow,
the drawn first CTLE stage, the offset bench over mismatch, and the four faults.
