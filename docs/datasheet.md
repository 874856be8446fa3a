# ilinkctlerx datasheet

A 10 GBd NRZ receiver slice on IHP SG13G2: pad to 32-bit CMOS word at 312.5 MHz, and the logic's
final 1:2 to 64 bits at 156.25 MHz (rtl/rx_digital, with the training sequencer, the offset loop and
sign-sign LMS). Every figure here comes from the netlists in ngspice (the schematics, and the first CTLE stage's extracted
layout once the run says so) or, where it says so, from the model, and names the run that made it.

**The tables under "Sign-off run" and "Drawn ctle1" are generated from the clean-clone `.ci/run` at 47b6646**
(every bench of the lane's configuration at every corner it ran, the first CTLE stage extracted from its layout
in each of them; the model bench's figures are the model's, from its one run a corner that the lane and the offset
bench share; ami_agreement has its value at every corner). Each block's own bench figures at all four corners,
with their commands, are in its note in docs/notes; the tables under "Block benches" and the current budget below
came from one run of `make blocks` at ce4f521, before the summer, the tap DAC and the os DAC changed (29cdda7,
2d4a67c): `make blocks` was not run again, so this datasheet carries no block-bench tables and no current budget
(`make datasheet BUDGET=1` after `make blocks` adds them). The lane's own figures of the whole slice in the run at
47b6646 are 68.02 mA from vcc and 3.06 mA from vddl at tt (17.37 pJ/bit), 63.41 / 2.65 mA at ss_hot, 66.47 /
2.44 mA at ss_cold and 72.95 / 3.81 mA at ff_cold (the README's table), over its eye window from 30 ns: the slice's
analog path, clocks, dividers and deserialiser to q[31:0]; the logic (rtl/rx_digital, its own supply and flow) is not
in them. The lane's eyes and errors are taken with the aggressor at the model's edge offset of least timing margin
(model_agg_edge_offset_ps in the lane table: 92.19 ps at tt, 95.31 at ss_hot, 89.06 at ss_cold, 54.69 at ff_cold),
not at the model's offset of least eye height (eye_height_agg_edge_offset_ps in the model table), which was not run
on transistors. The offset bench's figures are read at the CTLE code the training leaves at each corner (58/56 at tt,
58/58 at ss_hot, 56/56 at ss_cold), where its loop ran; its reset_* figures at 36/36 with the same codes.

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
| os0..os6 | in | offset DAC at the buffer's outputs, offset-binary (64 = zero): +125 mV at code 0 to -123 mV at code 127 at the buffer's output at tt (os_v of the AMI package's tt file, from the run at 0f9b196; +109 / -107 mV at ss_cold, +141 / -139 mV at ff_cold) |
| tap0..tap5 | in | DFE tap h1 (both paths), unipolar: 0 at code 0 to 161 mV (ss_cold) .. 172 mV (ff_cold) at the summer at code 63 (169 mV at tt, 162 mV at ss_hot; the characterisation's tap_v in the corner's model bench run of the clean-clone run at 0f9b196, the AMI package's files; the DFE loop bench on the dfe parent gives 156 to 176 mV in the run at 47b6646) |
| trime0..6, trimo0..6, trimx0..6 | in | trim DACs of the even, odd and error slicers, 7 bits, offset-binary (64 = zero): about -72 / +71 mV at a data slicer's input at tt (trim_v[0] / [127], the AMI package's tt file), -122 / +118 mV at the error slicer's (trim_dac's bench); 1.1 and 1.9 mV a code |
| lvl0..lvl5 | in | data level of the error slicer, offset-binary (32 = zero), -258 to +251 mV at the summer at tt (lvl_v, the same run; -287 to +280 mV at ss_hot, -234 to +228 mV at ff_cold) |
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

The budget's tables are not in this datasheet: the block benches were not run again after the summer, the tap
DAC and the os DAC changed (29cdda7, 2d4a67c), and a budget from the earlier run (ce4f521) would not describe these
blocks. The whole slice's currents from the lane are above.


## The drawn first CTLE stage (ctle1)
Drawn by `layout/ctle1.py` (`make layout`, KLayout's Python) from the kit's own PCells, the devices and sizes
of blocks/ctle1.sp (the rppd lengths at the kit's 5 nm grid: 2.275, 4.435, 2.085 and 0.905 um for the
schematic's 2.276, 4.436, 2.083 and 0.907 um), every wire at its coordinates: the input pair on its tails,
the two halves mirrored about the block's axis, the emitter buses 7 um from the axis with the capacitor and
resistor branches along them, the inputs from the pad side (bottom) and the outputs toward ctle2 (top).
62.0 x 120.0 um, **7442.5 um2** (signoff's ctle1.area_um2).

Signed off by `signoff run signoff/ctle1.toml` (kind analog) in the clean-clone `.ci/run` at 47b6646 (SIGNOFF
PASS; return loss -12.79 dB at worst, ss_hot, as in the runs at 85e20e2, 9b48150, 0ac77a2, 8beda61 and 0cb8f09 before the changes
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
in the clean-clone `.ci/run` at 432aaac, the same drawing as at 9b48150; extracted layout; the script prints every net):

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
file of that corner in the clean-clone `.ci/run` at 0f9b196, written by `scripts/ami_params.py`, its header
naming the run, the corner, the commit and the codes trained there). How a board team uses it:
- Load the .ibs in an IBIS-AMI 7.1 host. The defaults run as they are: corner tt, its parameter file found
  beside the library, the codes the logic trained at tt (ctle1 58, ctle2 56, tap 4, os 63, trims 63 / 64).
  For another corner set `corner` alone: its own file and its trained codes are taken (the codes' default, -1,
  is the file's trained code); a code set to 0 or more overrides it (ami/README.md has the table).
- The host's impulse is the differential voltage at the pads with the .ibs load: 50 ohm a leg to the
  termination's common mode (100 ohm differential), C_comp 0.26 pF a leg (the 200 fF pad and the ESD
  diodes' estimate).
- Codes as the DACs are: the tap DAC is unipolar (code 0 is no tap, h1 grows with the code); os and the trims
  are offset-binary (64 the middle of each: os and the trims are 7-bit codes).
- AMI_Init returns the statistical eye at 1e-12 (the DFE, every aggressor row swept over 64 edge offsets as
  the model bench does, the file's noise and jitter and the slicers' measured offsets) in its output
  parameters; GetWave adds the half-rate DFE. Its eye_height_1e12_mv is the same quantity as the model bench's
  eye_height_1e12_mv (the model table under "Sign-off run"): the least inner height at 1e-12 over the
  aggressor's edge offsets, each at its own sampling phase; eye_height_margin_alignment_1e12_mv beside it is the
  height at the edge offset of the least margin (the two may differ by tens of mV). AMI_Init on a corner's own channel (its file's pad pulses as the host's impulse, 128 samples a bit, the
  trained codes) gives the model bench's figures of the run that wrote the file, so the model table's eyes are
  the shipped files' only while both come from the same characterisation (the files from the run at 0f9b196, the tables from the run at 47b6646, whose model parameter files at the four corners are the same, line for line but their headers); tests/test_ami_package.py holds
  the tt file's AMI_Init eye to rx_stateye's on the same file to its printed digits (at 8 edge offsets).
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

Generated by scripts/datasheet.py from the run `.ci/run (a clean clone)` at commit 47b6646 (ngspice on the netlists that run's configuration gives: the schematics, with ctle1 extracted from its layout where the configuration holds it; the model bench's figures are the model's). Every figure a bench printed with a unit in its name, at every corner that ran; the locked rows and their limits are in the README's table.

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

### dfe_loop

| figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| other_min_mv | 4.944 | 3.867 | 1.639 | 6.234 |
| margin_ps | 9.53 | 5.87 | -8.73 | 15.84 |
| vce_max_v | 1.256 | 1.352 | 1.134 | 1.344 |
| vce_min_v | 0.6063 | 0.5965 | 0.5369 | 0.655 |
| vbc_max_v | 0.2254 | 0.2914 | 0.2175 | 0.226 |
| h1_mv | 169.2 | 160 | 156.2 | 175.9 |

### flow

| figure | tt |
|---|---|
| setup_slack_slow_ns | -0.1044 |
| hold_slack_slow_ns | 0.2736 |
| setup_slack_fast_ns | 1.283 |
| hold_slack_fast_ns | 0.0968 |
| setup_slack_ns | -0.1044 |
| hold_slack_ns | 0.0968 |

Not run at: ss_cold, ss_hot, ff_cold.

### frontend

| figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| sdd11_max_db | -13.57 | -13.11 | -12.79 | -13.91 |

### lane

| figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| model_train_us | 8.483 | 7.299 | 8.374 | 7.446 |
| model_margin_1e12_ui | 0.5234 | 0.5781 | 0.5625 | 0.3672 |
| model_agg_edge_offset_ps | 92.19 | 89.06 | 95.31 | 54.69 |
| model_sample_phase_ps | 344.5 | 346.5 | 348.8 | 343 |
| ckpath_src_ps | 10.48 | 12.07 | 13.65 | 8.51 |
| ckpath_pins_ps | 10.02 | 11.59 | 13.17 | 8.08 |
| slicer_tau_ps | 2.548 | 1.832 | 4.975 | 1.346 |
| step_limit_ps | 3 | 3 | 3 | 3 |
| code_c1rs | 2 | 0 | 2 | 0 |
| code_c1cs | 7 | 7 | 7 | 7 |
| code_c2rs | 0 | 0 | 2 | 0 |
| code_c2cs | 7 | 7 | 7 | 7 |
| code_os | 64 | 63 | 63 | 64 |
| code_tap | 4 | 2 | 1 | 14 |
| code_trime | 62 | 64 | 64 | 62 |
| code_trimo | 63 | 63 | 65 | 62 |
| code_trimx | 65 | 66 | 64 | 64 |
| code_lvl | 50 | 54 | 46 | 56 |
| sample_phase_ps | 344.5 | 346.5 | 348.8 | 343 |
| ck5i_delay_ps | 24.05 | 24.41 | 25.18 | 24.46 |
| errors | 0 | 0 | 0 | 0 |
| bits | 544 | 544 | 576 | 544 |
| latency_bits | 64.1 | 66.6 | 66.7 | 62.3 |
| eye_height_even_mv | 189.6 | 244 | 179 | 163.7 |
| eye_height_odd_mv | 185.6 | 238 | 179.8 | 156.8 |
| eye_width_even_ui | 0.742 | 0.765 | 0.774 | 0.755 |
| eye_width_odd_ui | 0.754 | 0.776 | 0.788 | 0.747 |
| energy_pj_per_bit | 17.37 | 16.07 | 15.36 | 19.63 |
| ivcc_ma | 68.02 | 66.47 | 63.41 | 72.95 |
| ivddl_ma | 3.06 | 2.44 | 2.65 | 3.81 |
| e_agree_pct | 100 | 100 | 100 | 100 |
| e_errors | 0 | 0 | 0 | 0 |
| e_checked | 50 | 49 | 46 | 61 |
| e_align_ui | 0.45 | 0.47 | 0.49 | 0.43 |
| lane_phase_ps | 44.61 | 46.56 | 48.86 | 43.08 |
| lane_phase_error_ps | 0.08 | 0.08 | 0.03 | 0.11 |
| ck_path_ps | 10.1 | 11.68 | 13.2 | 8.19 |
| ami_eye_error_pct | 10.21 | 8.05 | 7.39 | 6.79 |
| ami_eye_height_even_mv | 208.9 | 263.7 | 192.2 | 174.8 |
| ami_eye_height_odd_mv | 199.5 | 253.6 | 187.1 | 166.2 |
| ami_offset_even_ps | 1.5 | 1.9 | 1.1 | -0.9 |
| bits_simulated | 820 | 820 | 820 | 820 |
| cpu_s_per_bit | 2.753 | 4.103 | 3.841 | 4.242 |

### logic

| figure | tt |
|---|---|
| reset_unknown_outputs | 0 |
| checks | 351 |
| failures | 0 |
| cal_fail_caught | 2 |

Not run at: ss_cold, ss_hot, ff_cold.

### model

| figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| train_us | 8.483 | 7.299 | 8.374 | 7.446 |
| code_c1rs | 2 | 0 | 2 | 0 |
| code_c1cs | 7 | 7 | 7 | 7 |
| code_c2rs | 0 | 0 | 2 | 0 |
| code_c2cs | 7 | 7 | 7 | 7 |
| code_os | 64 | 63 | 63 | 64 |
| code_tap | 4 | 2 | 1 | 14 |
| code_trime | 62 | 64 | 64 | 62 |
| code_trimo | 63 | 63 | 65 | 62 |
| code_trimx | 65 | 66 | 64 | 64 |
| code_lvl | 50 | 54 | 46 | 56 |
| margin_1e12_ui | 0.5234 | 0.5781 | 0.5625 | 0.3672 |
| eye_height_1e12_mv | 72.21 | 115 | 87.52 | 44.37 |
| agg_edge_offset_ps | 92.19 | 89.06 | 95.31 | 54.69 |
| eye_height_agg_edge_offset_ps | 54.69 | 53.12 | 45.31 | 56.25 |
| eye_height_margin_alignment_1e12_mv | 111.3 | 160 | 125.8 | 44.45 |
| sample_phase_ps | 344.5 | 346.5 | 348.8 | 343 |
| best_phase_ps | 343 | 344.5 | 345.3 | 343 |
| eye_height_best_1e12_mv | 111.7 | 160.5 | 130.9 | 44.45 |
| chain_delay_ps | 2.835 | 1.929 | 3.42 | 3.338 |

### offset

Over 90 mismatch samples (ss_cold, ss_hot, tt); 0 printed no figure.

| figure | samples | least | greatest (sample) |
|---|---|---|---|
| pretrim_even_mv | 90 | 0.05994 | 175.5 (11) |
| pretrim_err_mv | 90 | 1.861 | 156 (11) |
| pretrim_even_signed_mv | 90 | -175.5 | 105.3 (5) |
| pretrim_err_signed_mv | 90 | -156 | 115.9 (19) |
| preamp_pretrim_even_mv | 90 | 0.8269 | 154.8 (11) |
| preamp_pretrim_err_mv | 90 | 1.494 | 127.8 (11) |
| pretrim_odd_mv | 90 | 0.1264 | 116.5 (20) |
| pretrim_odd_signed_mv | 90 | -68.13 | 116.5 (20) |
| preamp_pretrim_odd_mv | 90 | 0.8952 | 90.27 (2) |
| code_os_even | 90 | 31 | 117 (11) |
| code_os | 90 | 31 | 103 (11) |
| code_trime | 90 | 34 | 91 (11) |
| code_trimo | 90 | 36 | 92 (5) |
| code_trimx | 90 | 39 | 96 (1) |
| loop1_loop_min_margin_mv | 90 | 0.00201 | 0.4439 (1) |
| loop2_loop_min_margin_mv | 90 | 0.000562 | 0.1959 (22) |
| loop3_loop_min_margin_mv | 90 | 0.00371 | 1 (25) |
| trimmed_even_mv | 90 | 0.00607 | 2.036 (17) |
| trimmed_err_mv | 90 | 0.00219 | 3.794 (18) |
| trimmed_even_signed_mv | 90 | -2.036 | 1.803 (12) |
| trimmed_err_signed_mv | 90 | -3.259 | 3.794 (18) |
| preamp_trimmed_even_mv | 90 | 0.07122 | 68.15 (22) |
| preamp_trimmed_err_mv | 90 | 0.3415 | 78.49 (1) |
| trimmed_odd_mv | 90 | 0.000884 | 1.809 (13) |
| trimmed_odd_signed_mv | 90 | -1.809 | 1.767 (19) |
| preamp_trimmed_odd_mv | 90 | 0.2048 | 59.1 (27) |
| code_ctle1 | 90 | 56 | 58 (30) |
| code_ctle2 | 90 | 56 | 58 (30) |
| reset_even_signed_mv | 90 | -21.14 | 19.22 (11) |
| reset_err_signed_mv | 90 | -22.36 | 19.59 (11) |
| reset_odd_signed_mv | 90 | -22.75 | 21.21 (11) |
| code_shift_mv | 90 | 0.6187 | 22.34 (15) |
| pretrim_mv | 90 | 9.048 | 175.5 (11) |
| trimmed_mv | 90 | 0.1855 | 3.794 (18) |
| offset_retries | 90 | 0 | 0 (30) |

## Drawn ctle1 (signoff/ctle1.toml)

Generated by scripts/datasheet.py from the run `.ci/run (a clean clone)` at commit 47b6646 (ngspice on the netlists that run's configuration gives: the schematics, with ctle1 extracted from its layout where the configuration holds it; the model bench's figures are the model's). Every figure a bench printed with a unit in its name, at every corner that ran; the locked rows and their limits are in the README's table.

### frontend

| figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| sdd11_max_db | -13.57 | -13.11 | -12.79 | -13.91 |

