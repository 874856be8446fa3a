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

All figures below are from one run of `signoff run signoff/ilinkctlerx.toml` (the CI command) on a clean
clone at commit 225241a, schematic netlists in ngspice ("transistors" = every block of the data path as
kit devices; no block is drawn, so none is after extraction). The lane compares about 500 bits a corner
(a short run: it proves no low error rate); its codes are fixed (CTLE 37/37, DACs at mid-scale, tap 8),
not yet the logic's.

| row | limit | figure | corner | from | status |
|---|---|---|---|---|---|
| channel_loss | 15.0 to 15.5 dB | 15.253 dB (`signoff sim signoff/ilinkctlerx.toml channel --corner tt`, commit afedf27) | every corner (passive: the same at each) | channel model, ngspice AC | met |
| channel_fext | -30.0 to -29.0 dB | -29.506 dB (same run) | every corner (passive: the same at each) | channel model, ngspice AC | met |
| prbs_typical | 0 errors | 0 errors | tt | transistors, schematic | met |
| prbs_typical_bits | >= 500 bits | 512 bits compared (840 simulated in two segments) | tt | transistors, schematic | met |
| prbs | 0 errors, every corner | 0 errors at tt, ss_hot, ss_cold and ff_cold (fixed codes, not yet the logic's) | every corner | transistors, schematic | met |
| prbs_bits | >= 500 bits, every corner | 448 (ss_cold); tt 512, ss_hot 480, ff_cold 512 | every corner | transistors, schematic | pending |
| eye_height_even | >= 40 mV | 58.0 mV (ss_hot); tt 82.4, ss_cold 99.4, ff_cold 108.3 | every corner | transistors, schematic | met (schematic; no extraction yet) |
| eye_height_odd | >= 40 mV | 59.3 mV (ss_hot); tt 86.6, ss_cold 98.9, ff_cold 112.3 | every corner | transistors, schematic | met (schematic; no extraction yet) |
| eye_width_even | >= 0.35 UI | 0.694 UI (ss_hot); tt 0.717, ss_cold 0.709, ff_cold 0.712 | every corner | transistors, schematic | met (schematic; no extraction yet) |
| eye_width_odd | >= 0.35 UI | 0.714 UI (ss_hot); tt 0.717, ss_cold 0.723, ff_cold 0.716 | every corner | transistors, schematic | met (schematic; no extraction yet) |
| energy | <= 18 pJ/bit | 14.14 pJ/bit (both supplies, whole slice) | tt | transistors, schematic | met |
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

The lane at tt: latency 64.2 bits, 6.9 CPU seconds a bit (two segments of 420 bits simulated, 840 in all),
vcc and vddl both counted in the energy. `signoff/pending` holds every row above marked pending, with its
reason, and the blocks and faults not built yet.

Plots: the channel's loss and crosstalk (`docs/plots/channel_loss.png`, from `scripts/plot_channel.py`,
ngspice AC of the channel model) and the eyes at both summers with their margin scans
(`docs/plots/eyes_tt.png`, from `scripts/plot_eyes.py` on the lane run named in its title).

![channel](docs/plots/channel_loss.png)
![eyes](docs/plots/eyes_tt.png)

## Fresh machine

The main job, the transistor lane at the typical corner with its eye plot (two concurrent ngspice runs of
55 ns each, one core each; about 40 to 60 minutes here, the longer when the other corners run beside it):

    make venv && make lane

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
and the tap code of the recorded sweep (docs/sweeps.md). Not built yet, each a row of
`signoff/pending`: the SystemVerilog logic, the C++ model and its AMI library, the OpenROAD flow,
the drawn first CTLE stage, the offset bench over mismatch, and the four faults.
