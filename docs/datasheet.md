# ilinkctlerx datasheet

A 10 GBd NRZ receiver slice on IHP SG13G2: pad to 32-bit CMOS word at 312.5 MHz, and the logic's
final 1:2 to 64 bits at 156.25 MHz (rtl/rx_digital, with the training sequencer, the offset loop and
sign-sign LMS). Every figure here comes from the netlists in ngspice (the schematics, and the first CTLE stage's extracted
layout once the run says so) or, where it says so, from the model, and names the run that made it.

**The tables under "Sign-off run" and "Drawn ctle1" are generated from the clean-clone `.ci/run` at 432aaac**
(every bench of the lane's configuration at every corner it ran, the first CTLE stage extracted from its layout
in each of them; the model bench's figures are the model's; ami_agreement has its value at every corner). Each block's own bench figures at all four corners,
with their commands, are in its note in docs/notes (`make blocks` was not rerun on today's tree). The current
budget below is from the block benches of earlier commits, at tt only, before the error slicer's 1.6 mA
preamplifier, its dummy on the odd summer, cml2cmos's new tail and the level DAC's 350 uA reference (about
3.2 mA more from vcc); the lane's own figures of the whole slice in the run at 432aaac, 68.26 mA from vcc and
3.66 mA from vddl at tt (17.51 pJ/bit), 63.20 / 2.64 mA at ss_hot, 66.43 / 2.50 mA at ss_cold and 73.26 / 4.94 mA
at ff_cold, are in the README's table; the current of each block at each corner is not tabulated.

## Pins (rx_slice)
| pin | dir | what |
|---|---|---|
| pad_p, pad_n | in | line input, 100 ohm differential on die, AC-coupled outside, common mode set on die (vcm = 0.86 vcc) |
| ck5i_p, ck5i_n | in | 5 GHz clock, CML level A (each leg vcc to vcc - 0.3 V); even slicer samples on its rising edge, odd on its falling edge |
| ck5q_p, ck5q_n | in | 5 GHz clock a quarter period after ck5i; clocks the divider chain through its clock buffer |
| q0..q31 | out | deserialised word, CMOS 0/vddl; q0 the earliest bit; changes after ckw rises, held one ckw period |
| e0..e3 | out | four error-slicer decisions a word (one every fourth even decision), e0 the earliest; e_k is the decision at bit 8k+6 of the word |
| ckw | out | word clock, 312.5 MHz CMOS |
| c1rs0..2, c1cs0..2, c2rs0..2, c2cs0..2 | in | CTLE codes of stage 1 and 2 (stage code = rs + 8 cs); boost rises with both |
| os0..os6 | in | offset DAC at the buffer's outputs, offset-binary (64 = zero) |
| tap0..tap5 | in | DFE tap h1 (both paths), unipolar: 0 at code 0 to 41 mV (ss_cold) .. 59 mV (ff_cold) at the summer at code 63 (51 mV at tt, 44 mV at ss_hot; the characterisation's tap_v in the model bench of the clean-clone run at 432aaac) |
| trime0..5, trimo0..5, trimx0..5 | in | trim DACs of the even, odd and error slicers, offset-binary (32 = zero) |
| lvl0..lvl5 | in | data level of the error slicer, offset-binary (32 = zero), -258 to +251 mV at the summer at tt (lvl_v, the same run) |
| rst_n | in | active low: resets the CML dividers (q = 1), the CMOS word-clock divider and the CMOS demultiplexers' slave nodes |
| iref | in | 100 uA reference current into the slice (the node sits near 1.9 V) |
| vcc, vddl, vss | supply | 2.5 V +-5 % (CML), 1.2 V +-5 % (CMOS, codes), ground and substrate |

Codes are CMOS levels, one pin a bit, LSB first. Either supply may come up first: while vddl is off,
cml2cmos holds its lv gates at 0.6 of its emitters (at most 1.10 V, its bench's power-up instance).

## Supplies and current budget
vcc 2.5 V and vddl 1.2 V, each within 5 % (2.375 / 1.14 V at ss_hot and ss_cold, 2.625 / 1.26 V at
ff_cold); planned against the specification's 18 pJ/bit (180 mW at 10 Gb/s, bound at tt). The budget's
tables are made by scripts/budget.py (`make datasheet BUDGET=1`, which takes the block benches' run folder and
its command as arguments) from one run of the block benches that print a supply current (`make blocks`:
signoff sim benches/blocks.toml with the benches below at tt, ss_hot, ss_cold and ff_cold; schematics,
ngspice); their first line names that run's command and commit. Each row names the
figure it takes and its bench; its count is read from the parents' netlists. The block benches run each
block at its bench's codes, clocks and loads, not the lane's trained codes: the DACs are taken at the
greatest current over their codes, the summers at tap code 42. Each DAC's row holds the current it
steers, which flows from vcc through its host's loads (ugbuf's, the slicers'), and its host's row is
without it; the tap current is in dfe_sum's row. Left out of every bench's figure: the tails' base
currents, which pass through the bias block in the slice (0.1 to 0.5 mA, blocks/bias.sp). The logic
(rtl/rx_digital, its own supply and flow) is not in these figures. The last table sets the sum beside the
lane's own whole-slice figures (the lane bench: the whole transistor slice, with ctle1 extracted),
difference stated.

**Not generated yet.** scripts/budget.py (with its tests) makes the tables described above, but no run of the
block benches has finished at all four corners with every figure (the slicer bench ran past its minutes at three
corners and the level DAC's bench did not finish at tt: docs/failures.md), so the datasheet still carries the
older budget below: each block's bench current at tt from block benches of earlier commits, hand-typed, before
the error slicer's 1.6 mA preamplifier, its dummy on the odd summer, cml2cmos's new tail and the level DAC's
350 uA reference, and without the five clock buffers. Once `make blocks` has run at the four corners, this
paragraph and the table below give way to the line `<!-- the current budget: scripts/budget.py -->` and `make datasheet BUDGET=1`
puts the generated tables there.

| block | count | vcc mA each (bench, tt) | vddl mA each | vcc mA in all |
|---|---|---|---|---|
| bias | 1 | 1.20 | 0 | 1.20 |
| ctle1 | 1 | 5.16 | 0 | 5.16 |
| ctle2 | 1 | 4.10 | 0 | 4.10 |
| ugbuf | 1 | 2.53 | 0 | 2.53 |
| os_dac | 1 | 0.30 | leakage | 0.30 |
| dfe_sum (main pair) | 2 | 2.0 | 0 | 4.0 |
| tap_dac (code 8, the lane's) | 2 | 0.19 | leakage | 0.38 |
| slicer | 3 | 3.19 | 0 | 9.57 |
| trim_dac | 3 | 0.16 | leakage | 0.48 |
| lvl_dac | 1 | 0.40 | leakage | 0.40 |
| cml_latch in cml_demux2 (5 each) | 30 | 0.73 | 0 | 21.8 |
| cml_latch in cml_div2 and the error latch | 5 | 0.74 | 0 | 3.70 |
| cml2cmos | 10 | 0.18 | 0.10 (data) to 0.24 (clock) | 1.81 |
| cmos_demux4 | 9 | 0 | 0.09 | 0 |
| cmos_div4 | 1 | 0 | 0.24 | 0 |
| sum | | | about 2.2 | about 55.5 |

About 139 mW from vcc and 2.7 mW from vddl: about 14.1 pJ/bit by the sum of the block benches; the
lane's own figure (both supplies, the whole slice) is in the README's table.


## The drawn first CTLE stage (ctle1)
Drawn by `layout/ctle1.py` (`make layout`, KLayout's Python) from the kit's own PCells, the devices and sizes
of blocks/ctle1.sp (the rppd lengths at the kit's 5 nm grid: 2.275, 4.435, 2.085 and 0.905 um for the
schematic's 2.276, 4.436, 2.083 and 0.907 um), every wire at its coordinates: the input pair on its tails,
the two halves mirrored about the block's axis, the emitter buses 7 um from the axis with the capacitor and
resistor branches along them, the inputs from the pad side (bottom) and the outputs toward ctle2 (top).
62.0 x 120.0 um, **7442.5 um2** (signoff's ctle1.area_um2).

Signed off by `signoff run signoff/ctle1.toml` (kind analog) in the clean-clone `.ci/run` at 432aaac (SIGNOFF
PASS; return loss -12.79 dB at worst, ss_hot, as in the runs at 0ac77a2, 8beda61 and 0cb8f09 before the changes
below): drc 0 errors in the kit's KLayout deck (density and antenna rules not run, as signoff notes), lvs match
(Magic and Netgen), pex capacitance only, the layout fault (a Via1 left out) caught by lvs, and the
return-loss row on the extracted stage:

| corner | return loss, extracted ctle1 (dB) | limit |
|---|---|---|
| tt | -13.57 | at most -10 |
| ss_hot | -12.79 (the worst) | |
| ss_cold | -13.11 | |
| ff_cold | -13.91 | |

Current density: the script's header tables every DC path of a half against the kit's process specification
(SG13G2 Process Specification Rev. 1.2, section 2.15 "Maximum Current Densities", 11 years at 105 C: Metal1 1 mA
per um, Metal2 to Metal5 2 mA per um, 0.4 mA a Via1 cut). The pair's emitter strap lands on the tail's collector
bar through 14 Via1 cuts (0.19 mA a cut; it was 4 cuts, 0.65 mA a cut, until 4192b19); the highest use is 87 %
(the collector's 3 um of Metal1 for 2.6 mA). The table gives no figure at the hot corners' 125 C. Every port
reaches the block's edge: in_p / in_n (Metal4) and the codes (rs0..rs2 on Metal3, cs0..cs2 on Metal4, both
sides of the axis) at the bottom, out_p / out_n (Metal3) at the top, vb (Metal3) at the left edge; the four
npn13G2s' own substrate rings are contacted and joined to the ties beside them (no ring round the whole block).

On the schematic (with its estimated wire loads, the run at 03d86b6) the worst was -13.10 dB at ss_hot.
In signoff/ilinkctlerx.toml ctle1 has its layout with parasitics = "c", so every bench there that holds
ctle1 (the lane, the model bench's characterisation, the ctle, frontend and offset benches) simulates the
extracted netlist; the other blocks stay schematics.

Extracted wiring capacitance against the wire loads the schematic held before the layout (`python3
scripts/ctle1_caps.py build/signoff/ctle1/netlists/ctle1.spice` on the pex netlist of signoff/ctle1.toml's run
in the clean-clone `.ci/run` at 432aaac; extracted layout; the script prints every net):

| net | extracted, total (fF) | of it to vss (fF) | to other nets (fF) | schematic's estimate (fF) |
|---|---|---|---|---|
| out_p / out_n | 3.02 / 3.02 | 1.70 / 1.70 | 1.31 / 1.31 | 10 / 10 (now at ctle2's inputs: the parent's wire) |
| ep / en | 18.34 / 18.20 | 11.45 / 11.41 | 6.89 / 6.79 | 4 / 4 |
| in_p / in_n | 10.92 / 10.82 | 10.19 / 10.24 | 0.73 / 0.58 | none |
| et1 / et2 | 4.33 / 3.78 | 2.18 / 2.18 | 2.15 / 1.60 | none |
| vb | 6.38 | 4.28 | 2.10 | none |

Against the drawing at 0cb8f09 (ep / en 17.67 / 17.57 fF, et1 / et2 3.36 / 3.36, vb 3.28): the wider via landing
and the code wires crossing rs0's Metal1 add 0.6 to 0.7 fF to the emitter nodes, and vb's wire to the left edge
crosses the p half's tail emitter strap alone (et1 0.55 fF more than et2, at a node of the tail's low emitter
impedance).

The emitter nodes carry 4.6 times the estimate (the 55 um of bus that the branches need, and the MIM top
plates' edges as Magic extracts them; docs/failures.md); the least boost it sets stays met (the table below).

![ctle1 layout](plots/ctle1_layout.png)

## The IBIS-AMI package (ami/)
`make -C ami` gives `ami/build/`: `ilinkctlerx_rx.so` (Linux x86-64, built from the model's own source), its
`.ami` and `.ibs`, and one parameter file a corner (`ilinkctlerx_<corner>.params`: the model bench's parameter
file of that corner in the clean-clone `.ci/run` at 432aaac, written by `scripts/ami_params.py`, its header
naming the run, the corner, the commit and the codes trained there). How a board team uses it:
- Load the .ibs in an IBIS-AMI 7.1 host. The defaults run as they are: corner tt, its parameter file found
  beside the library, the codes the logic trained at tt (ctle1 56, ctle2 56, tap 32, os 63, trims 31 / 31).
  For another corner set `corner` alone: its own file and its trained codes are taken (the codes' default, -1,
  is the file's trained code); a code set to 0 or more overrides it (ami/README.md has the table).
- The host's impulse is the differential voltage at the pads with the .ibs load: 50 ohm a leg to the
  termination's common mode (100 ohm differential), C_comp 0.26 pF a leg (the 200 fF pad and the ESD
  diodes' estimate).
- Codes as the DACs are: the tap DAC is unipolar (code 0 is no tap, h1 grows with the code); os and the trims
  are offset-binary (64 and 32 the middle).
- AMI_Init returns the statistical eye at 1e-12 (the DFE, every aggressor row swept over 64 edge offsets as
  the model bench does, the file's noise and jitter and the slicers' measured offsets) in its output
  parameters; GetWave adds the half-rate DFE. From the shipped files, AMI_Init on each corner's own channel
  gives the model bench's eye of that run (tt 78.4, ss_hot 162.1, ss_cold 206.1, ff_cold 26.0 mV at 128
  samples a bit; model).
- Limits: 2 to 1024 samples a bit, an integer number; the bit time is the UI (100 ps); rows x samples x
  aggressor edges at most 1e6 (about 10 s of one core at most); a parameter file of at most 4 MiB. Any input
  outside them (a sample interval of 1e-30 s, a non-finite or absurd impulse, /dev/zero as the parameter file,
  a corner that isn't the file's) returns 0 with a message, and the host's buffer zeroed, within a second
  (tests/test_ami_package.py runs each in CI).

## The logic (rtl/)
rx_digital: the 1:2 gearbox to data[63:0] at 156.25 MHz with its framing on the PRBS7 marker (re-checked:
four misses re-align; CTRL align_hold keeps it), the training sequencer (offset loop, e_pos, CTLE search,
sign-sign LMS of the tap and the level, each phase with a reachable time-out and a fail status; a start
in any phase begins a new run), the PRBS7 checker (no lock on all-zero words), and the registers
(rtl/README.md: the map; a 32-bit counter's low half read first snapshots its high half). Its bench
(benches/logic.sh: Verilator around the model, 21 cases, and the Icarus reset and unit checks) is the
logic rows' (the table below). Its timing on the kit's stock OpenROAD flow is in the flow rows below, the
figures of the flow bench (benches/flow.sh).

## Levels
See docs/conventions.md: CML level A everywhere (highs at vcc, 0.3 V a side), vb = Vbe(100 uA) + 0.25 V,
vcm = 0.86 vcc.

## Sign-off run

Generated by scripts/datasheet.py from the run `.ci/run on a clean clone (signoff run -j 16 signoff/ilinkctlerx.toml)` at commit 432aaac (ngspice on the netlists that run's configuration gives: the schematics, with ctle1 extracted from its layout where the configuration holds it; the model bench's figures are the model's). Every figure a bench printed with a unit in its name, at every corner that ran; the locked rows and their limits are in the README's table.

### channel

| figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| loss_5g_db | 15.25 | 15.25 | 15.25 | 15.25 |
| fext_5g_db | -29.51 | -29.51 | -29.51 | -29.51 |
| next_5g_db | -37.87 | -37.87 | -37.87 | -37.87 |
| rl_5g_db | 27.46 | 27.46 | 27.46 | 27.46 |
| rl_min_db | 17.54 | 17.54 | 17.54 | 17.54 |

### ctle

| figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| ctle1_ivcc_ma | 5.162 | 5.405 | 4.806 | 5.472 |
| ctle2_ivcc_ma | 4.076 | 4.261 | 3.83 | 4.279 |
| ugbuf_ivcc_ma | 2.514 | 2.626 | 2.339 | 2.677 |
| ctle1_out_cm_below_vcc_mv | 257.8 | 293.3 | 263.4 | 249.1 |
| ctle2_out_cm_below_vcc_mv | 254.5 | 289 | 262.6 | 243.3 |
| ugbuf_out_cm_below_vcc_mv | 253.2 | 286.2 | 261.6 | 243.3 |
| boost_min_db | 1.109 | 1.468 | 1.175 | 1.184 |
| boost_max_db | 18.72 | 19.8 | 19.27 | 17.58 |
| vce_min_v | 0.5807 | 0.6662 | 0.5607 | 0.573 |
| vce_max_v | 1.332 | 1.362 | 1.25 | 1.395 |

### flow

| figure | tt |
|---|---|
| setup_slack_slow_ns | -0.0747 |
| hold_slack_slow_ns | 0.2845 |
| setup_slack_fast_ns | 1.255 |
| hold_slack_fast_ns | 0.0855 |
| setup_slack_ns | -0.0747 |
| hold_slack_ns | 0.0855 |

Not run at: ss_cold, ss_hot, ff_cold.

### frontend

| figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| sdd11_max_db | -13.57 | -13.11 | -12.79 | -13.91 |

### lane

| figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| model_train_us | 6.394 | 7.437 | 7.123 | 8.25 |
| model_margin_1e12_ui | 0.4922 | 0.6016 | 0.6016 | 0.375 |
| model_agg_edge_offset_ps | 54.69 | 12.5 | 90.62 | 53.12 |
| model_sample_phase_ps | 346.1 | 346.1 | 346.9 | 343.4 |
| code_c1rs | 0 | 0 | 2 | 0 |
| code_c1cs | 7 | 7 | 7 | 7 |
| code_c2rs | 0 | 1 | 2 | 0 |
| code_c2cs | 7 | 7 | 7 | 7 |
| code_os | 63 | 63 | 63 | 63 |
| code_tap | 32 | 6 | 0 | 55 |
| code_trime | 31 | 31 | 32 | 30 |
| code_trimo | 31 | 30 | 32 | 31 |
| code_trimx | 32 | 34 | 32 | 32 |
| code_lvl | 57 | 59 | 50 | 63 |
| sample_phase_ps | 346.1 | 346.1 | 346.9 | 343.4 |
| ck5i_delay_ps | 25.99 | 24.39 | 23.68 | 25.16 |
| errors | 0 | 0 | 0 | 0 |
| bits | 576 | 576 | 576 | 640 |
| latency_bits | 64.1 | 66.6 | 66.6 | 62.3 |
| eye_height_even_mv | 187.7 | 292.5 | 226.4 | 186.5 |
| eye_height_odd_mv | 191.4 | 291.6 | 232.1 | 194.4 |
| eye_width_even_ui | 0.803 | 0.784 | 0.804 | 0.776 |
| eye_width_odd_ui | 0.792 | 0.795 | 0.791 | 0.757 |
| energy_pj_per_bit | 17.5 | 16.06 | 15.31 | 19.85 |
| ivcc_ma | 68.26 | 66.43 | 63.2 | 73.26 |
| ivddl_ma | 3.66 | 2.5 | 2.64 | 4.94 |
| e_agree_pct | 100 | 96.4 | 95 | 100 |
| e_errors | 0 | 1 | 1 | 0 |
| e_checked | 58 | 55 | 41 | 65 |
| e_align_ui | 0.47 | 0.46 | 0.47 | 0.44 |
| lane_phase_ps | 46.54 | 46.53 | 47.46 | 43.77 |
| lane_phase_error_ps | 0.45 | 0.44 | 0.58 | 0.41 |
| ck_path_ps | 10.1 | 11.66 | 13.3 | 8.19 |
| ami_eye_error_pct | 6.59 | 8.98 | 5.78 | 8.52 |
| ami_eye_height_even_mv | 200.1 | 317.1 | 239.5 | 202.4 |
| ami_eye_height_odd_mv | 203.1 | 317.8 | 240.3 | 208.7 |
| ami_offset_even_ps | -0.4 | -1.2 | 1 | -2.4 |
| bits_simulated | 780 | 780 | 780 | 780 |
| cpu_s_per_bit | 5.083 | 6.162 | 4.41 | 6.216 |

### logic

| figure | tt |
|---|---|
| reset_unknown_outputs | 0 |
| checks | 201 |
| failures | 0 |
| cal_fail_caught | 2 |

Not run at: ss_cold, ss_hot, ff_cold.

### model

| figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| train_us | 6.394 | 7.437 | 7.123 | 8.25 |
| code_c1rs | 0 | 0 | 2 | 0 |
| code_c1cs | 7 | 7 | 7 | 7 |
| code_c2rs | 0 | 1 | 2 | 0 |
| code_c2cs | 7 | 7 | 7 | 7 |
| code_os | 63 | 63 | 63 | 63 |
| code_tap | 32 | 6 | 0 | 55 |
| code_trime | 31 | 31 | 32 | 30 |
| code_trimo | 31 | 30 | 32 | 31 |
| code_trimx | 32 | 34 | 32 | 32 |
| code_lvl | 57 | 59 | 50 | 63 |
| margin_1e12_ui | 0.4922 | 0.6016 | 0.6016 | 0.375 |
| eye_height_1e12_mv | 74.59 | 155.6 | 121.5 | 52.46 |
| agg_edge_offset_ps | 54.69 | 12.5 | 90.62 | 53.12 |
| eye_height_agg_edge_offset_ps | 56.25 | 51.56 | 51.56 | 56.25 |
| eye_height_margin_alignment_1e12_mv | 74.69 | 213.7 | 165.4 | 53.95 |
| sample_phase_ps | 346.1 | 346.1 | 346.9 | 343.4 |
| best_phase_ps | 347.7 | 346.1 | 346.1 | 346.1 |
| eye_height_best_1e12_mv | 74.88 | 213.7 | 165.4 | 54.93 |
| chain_delay_ps | 2.381 | 2.168 | 3.053 | 3.4 |

### offset

Over 30 mismatch samples (tt); 0 printed no figure.

| figure | samples | least | greatest (sample) |
|---|---|---|---|
| pretrim_even_mv | 30 | 1.126 | 161 (11) |
| pretrim_err_mv | 30 | 0.9888 | 156.7 (11) |
| pretrim_even_signed_mv | 30 | -161 | 104.8 (20) |
| pretrim_err_signed_mv | 30 | -156.7 | 94.16 (4) |
| preamp_pretrim_even_mv | 30 | 4.188 | 164 (11) |
| preamp_pretrim_err_mv | 30 | 0.6501 | 160.7 (11) |
| pretrim_odd_mv | 30 | 0.8475 | 114.5 (2) |
| pretrim_odd_signed_mv | 30 | -114.5 | 97.35 (28) |
| preamp_pretrim_odd_mv | 30 | 2.099 | 105.7 (11) |
| code_os_even | 30 | 24 | 123 (11) |
| code_os | 30 | 37 | 114 (11) |
| code_trime | 30 | 11 | 57 (25) |
| code_trimo | 30 | 7 | 50 (20) |
| code_trimx | 30 | 8 | 54 (19) |
| loopa_loop_min_margin_mv | 30 | 0.09547 | 1 (30) |
| loopb_loop_min_margin_mv | 30 | 0.000702 | 1 (11) |
| loopc_loop_min_margin_mv | 30 | 0.02124 | 0.9845 (7) |
| trimmed_even_mv | 30 | 0.2991 | 3.149 (5) |
| trimmed_err_mv | 30 | 0.6026 | 4.31 (17) |
| trimmed_even_signed_mv | 30 | -3.149 | 2.38 (9) |
| trimmed_err_signed_mv | 30 | -3.597 | 4.31 (17) |
| preamp_trimmed_even_mv | 30 | 0.00371 | 41.94 (25) |
| preamp_trimmed_err_mv | 30 | 0.5918 | 71.64 (17) |
| trimmed_odd_mv | 30 | 0.142 | 2.539 (28) |
| trimmed_odd_signed_mv | 30 | -2.539 | 2.191 (2) |
| preamp_trimmed_odd_mv | 30 | 0.5543 | 28.71 (21) |
| pretrim_mv | 30 | 26.49 | 161 (11) |
| trimmed_mv | 30 | 1.064 | 4.31 (17) |
| offset_retries | 30 | 0 | 1 (17) |

## Drawn ctle1 (signoff/ctle1.toml)

Generated by scripts/datasheet.py from the run `.ci/run on a clean clone (signoff run -j 16 signoff/ctle1.toml)` at commit 432aaac (ngspice on the netlists that run's configuration gives: the schematics, with ctle1 extracted from its layout where the configuration holds it; the model bench's figures are the model's). Every figure a bench printed with a unit in its name, at every corner that ran; the locked rows and their limits are in the README's table.

### frontend

| figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| sdd11_max_db | -13.57 | -13.11 | -12.79 | -13.91 |

