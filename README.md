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

The figures below come from one clean-clone run of `.ci/run` (its `signoff run signoff/ilinkctlerx.toml`,
SIGNOFF OPEN) at commit 940c2ba, schematic netlists in ngspice ("transistors" = every block of the data path
as kit devices; no block is drawn, so none is after extraction). The lane compares 640 to 704 bits a corner
(940 simulated, in two segments of 470; a short run: it proves no low error rate); its codes are fixed
(CTLE 37/37, DACs at mid-scale, tap 8, ck5i 20 ps after the data), not yet the logic's. The prbs row's own
wording asks for codes found by the logic on the model: signoff judges it met on these fixed codes, and it
is met as the specification means it only once the logic finds the codes.

| row | limit | figure | corner | from | status |
|---|---|---|---|---|---|
| channel_loss | 15.0 to 15.5 dB | 15.253 dB | every corner (a board model: the same at each) | channel model, ngspice AC | met |
| channel_fext | -30.0 to -29.0 dB | -29.506 dB | every corner (the same at each) | channel model, ngspice AC | met |
| prbs_typical | 0 errors | 0 errors | tt | transistors, schematic | met |
| prbs_typical_bits | >= 500 bits | 704 bits | tt | transistors, schematic | met |
| prbs | 0 errors, every corner | 0 errors at each corner | every corner | transistors, schematic | met (fixed codes, above) |
| prbs_bits | >= 500 bits, every corner | 640 (ss_cold); tt 704, ss_hot 704, ff_cold 704 | every corner | transistors, schematic | met |
| eye_height_even | >= 40 mV | 71.2 mV (ss_hot); tt 99.5, ss_cold 114.6, ff_cold 125.6 | every corner | transistors, schematic | met |
| eye_height_odd | >= 40 mV | 73.5 mV (ss_hot); tt 101.2, ss_cold 116.7, ff_cold 126.7 | every corner | transistors, schematic | met |
| eye_width_even | >= 0.35 UI | 0.757 UI (ff_cold); tt 0.775, ss_hot 0.762, ss_cold 0.772 | every corner | transistors, schematic | met |
| eye_width_odd | >= 0.35 UI | 0.745 UI (ff_cold); tt 0.766, ss_hot 0.780, ss_cold 0.782 | every corner | transistors, schematic | met |
| energy | <= 18 pJ/bit | 14.41 pJ/bit (both supplies, whole slice); ss_hot 12.67, ss_cold 13.29, ff_cold 16.28 | tt | transistors, schematic | met |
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

The lane in that run: latency 62.7 to 67.1 bits; 4.9 to 6.2 CPU seconds a bit (tt 5.25), with the four
corners side by side on eight cores, 43 to 53 minutes of wall time a corner (steps up to 4 ps, KLU); no
segment needed its retry; vcc and vddl both counted in the energy (tt: 56.6 mA from vcc, 2.07 mA from
vddl). The whole `.ci/run` took 56 minutes. Earlier lanes at tt stopped on a collapsed ngspice time step;
docs/failures.md has what was found and changed. `signoff/pending` holds every row above marked pending,
with its reason, and the blocks and faults not built yet.

Plots: the channel's loss and crosstalk (`docs/plots/channel_loss.png`, from `scripts/plot_channel.py`,
ngspice AC of the channel model) and the eyes at both summers with their margin scans, from
`scripts/plot_eyes.py` on segment 0 of the lane run named in each title (the run above, commit 940c2ba):
`docs/plots/eyes_tt.png` and `docs/plots/eyes_ss_hot.png` (the corner with the smallest eyes).

![channel](docs/plots/channel_loss.png)
![eyes at ss_hot](docs/plots/eyes_ss_hot.png)
![eyes at tt](docs/plots/eyes_tt.png)

## Fresh machine

The main job, the transistor lane at the typical corner with its eye plot (two concurrent ngspice runs of
55 ns each, one core each; about 45 minutes here with the other corners beside it):

    make venv && make lane

The tests (what CI runs: `signoff run` whole on each configuration in signoff/, the pending list, the
project's pytest tests):

    make test

The lane's CPU time is printed by the lane bench as `cpu_s_per_bit`: 5.25 CPU seconds a bit at tt in the
run of the Results (all eight cores busy), 7.0 in a tt run with the default
solver instead of KLU, six to eight cores busy (docs/failures.md).
A short run proves no low error rate: the lane compares 640 to 704 bits a corner, no more.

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
