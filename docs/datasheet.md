# ilinkctlerx datasheet

A 10 GBd NRZ receiver slice on IHP SG13G2: pad to 32-bit CMOS word at 312.5 MHz, and the logic's
final 1:2 to 64 bits at 156.25 MHz (rtl/rx_digital, with the training sequencer, the offset loop and
sign-sign LMS). Every figure here comes from the netlists in ngspice (the schematics, and the first CTLE stage's extracted
layout once the run says so) or, where it says so, from the model, and names the run that made it.

**The tables under "Sign-off run" and "Drawn ctle1" are generated from the clean-clone `.ci/run` at 432aaac**
(every bench of the lane's configuration at every corner it ran, the first CTLE stage extracted from its layout
in each of them; the model bench's figures are the model's; ami_agreement has its value at every corner). Each block's own bench figures at all four corners,
with their commands, are in its note in docs/notes; the tables under "Block benches" and the current budget below
come from one run of `make blocks` at ce4f521 (the tree of the sign-off run's benches and blocks). The lane's own figures of the whole slice in the run at 432aaac, 68.26 mA from vcc and
3.66 mA from vddl at tt (17.51 pJ/bit), 63.20 / 2.64 mA at ss_hot, 66.43 / 2.50 mA at ss_cold and 73.26 / 4.94 mA
at ff_cold, are in the README's table, and the budget below sets the blocks' sum beside them.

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

The budget holds tt, ss_cold and ff_cold, not ss_hot: in the block benches' run below the trim DAC's bench found no
operating point at ss_hot ("Transient op failed, timestep too small"; docs/failures.md), so it printed no current
there, and a figure missing at a corner fails that corner's budget rather than counting as zero.

Generated by scripts/budget.py from the block benches' run `make blocks J=8 (signoff sim benches/blocks.toml, the 17 benches of BLOCK_BENCHES, --corner tt,ss_hot,ss_cold,ff_cold -j 8)` at commit ce4f521 (ngspice on the schematics, corners tt, ss_cold, ff_cold). Each current is a figure the named block bench printed at that corner; each count is read from the parents' netlists (parents/*.sp, flattened from rx_slice), and every leaf instance of the slice is in exactly one row. Energy per bit: (vdd x Ivcc + vddl x Ivddl) / 10 Gb/s at the corner's supplies. The logic (rtl/rx_digital) is in none of these figures, nor in the lane's.

| block | count | where (parent: instances) | vcc figure (bench: name) | vddl figure | conditions |
|---|---|---|---|---|---|
| bias | 1 | rx_slice: xbias | blk_bias: ivcc_ma | blk_bias: ivddl_ma | copy a, unloaded; with the 100 uA reference (from vcc in the bench and in the lane); the tails' base currents, which pass through it in the slice, are in no bench's figure |
| rx_term | 1 | rx_slice: xterm | blk_rx_term: ivcc_ma | no pin | its vcc pin (the ESD diodes) |
| ctle1 | 1 | rx_slice: xctle1 | blk_ctle1: ctle1_ivcc_ma | blk_ctle1: ctle1_ivddl_ma | DC point, bench codes |
| ctle2 | 1 | rx_slice: xctle2 | blk_ctle2: ctle2_ivcc_ma | blk_ctle2: ctle2_ivddl_ma | DC point, bench codes |
| ugbuf | 1 | rx_slice: xbuf | blk_ugbuf: ugbuf_ivcc_ma | no pin | the os_dac's 0.3 mA taken out (in os_dac's row) |
| os_dac | 1 | rx_slice: xosdac | blk_os_dac: ivcc_max_ua / 1000 + blk_os_dac: iout_total_max_ua / 1000 | blk_os_dac: ivddl_max_ua / 1000 | its vcc pin plus the current it steers (from vcc through ugbuf's loads), each the greatest over the codes |
| dfe_sum | 2 | dfe: xsume, xsumo | blk_dfe_sum: i_vcc_sum_ma | no pin | DC point; with the tap current at the bench's tap code 42 |
| tap_dac | 2 | dfe: xtape, xtapo | blk_tap_dac: ivcc_dac_max_ma | blk_tap_dac: ivddl_dac_max_ma | its own pins, the greatest over the codes (the tap current is in dfe_sum's row) |
| slicer (data) | 2 | dfe: xsle, xslo | blk_slicer: idd_ma | no pin | clocked at 5 GHz; the trim DAC's current taken out (in its row) |
| slicer (error) | 1 | dfe: xslx | blk_slicer: idd_err_ma | no pin | clocked at 5 GHz; the level and trim DACs' currents taken out |
| epre_dummy | 1 | dfe: xdyo | blk_slicer: epre_dummy_ivcc_ma | no pin | the slicer bench's input-capacitance instance, DC point |
| trim_dac (data, 90 uA) | 2 | dfe: xtre, xtro | blk_trim_dac: ivcc_max_ua_d / 1000 + blk_trim_dac: iout_total_max_ua_d / 1000 | blk_trim_dac: ivddl_max_ua_d / 1000 | its vcc pin plus the current it steers (through the slicer's loads), the greatest over the codes |
| trim_dac (error, 160 uA) | 1 | dfe: xtrx | blk_trim_dac: ivcc_max_ua_x / 1000 + blk_trim_dac: iout_total_max_ua_x / 1000 | blk_trim_dac: ivddl_max_ua_x / 1000 | its vcc pin plus the current it steers (through the slicer's loads), the greatest over the codes |
| lvl_dac | 1 | dfe: xlvl | blk_lvl_dac: ivcc_max_ua / 1000 + blk_lvl_dac: iout_total_max_ua / 1000 | blk_lvl_dac: ivddl_max_ua / 1000 | its vcc pin (the reference) plus the current it steers, the greatest over the codes |
| clkbuf (5 GHz) | 2 | rx_slice: xbck5i, xbck5q | blk_clkbuf: idd_a_ma | no pin | the bench's 5 GHz buffer into three slicers |
| clkbuf (clkgen: 2.5, 2.5, 1.25 GHz) | 3 | clkgen: xb25i, xb25q, xb125q | blk_clkbuf: idd_b_ma | no pin | the bench's 1.25 GHz buffer into its 22 latches (no bench runs the 2.5 GHz two) |
| cml_div2 (5 GHz) | 1 | clkgen: xdiv1 (2 cml_latch_r each) | blk_cml_latch: idd_div_ma | no pin | two cml_latch_r |
| cml_div2 (2.5 GHz) | 1 | clkgen: xdiv2 (2 cml_latch_r each) | blk_cml_latch: idd_div_b_ma | no pin | two cml_latch_r |
| cml_demux2 (first stage, full speed) | 2 | deser: xs1e, xs1o (5 cml_latch each) | blk_cml_demux2: idd_ma | no pin | five cml_latch, 5 Gb/s PRBS7 on 2.5 GHz |
| cml_latch (error path, full speed) | 2 | deser: xxx1, xxx2 | blk_cml_demux2: idd_ma x 0.2 | no pin | a fifth of the first-stage cml_demux2's figure |
| cml_latch (low current: second stage, error path) | 22 | deser: xs2ea, xs2eb, xs2oa, xs2ob (5 cml_latch each in cml_demux2); deser: xxx3, xxx4 | blk_clkbuf: idd_latch_lc_ma | no pin | the clkbuf bench's 22 load latches (1.25 GHz clock, data held), over 22 |
| cml2cmos (clock) | 1 | deser: xcck | blk_cml2cmos: ivcc_ma | blk_cml2cmos: ivddl_ma | 1.25 GHz into ten inverters |
| cml2cmos (data) | 9 | deser: xcc0, xcc1, xcc2, xcc3, xcc4, xcc5, xcc6, xcc7, xccx | blk_cml2cmos: ivcc_d_ma | blk_cml2cmos: ivddl_d_ma | 1.25 Gb/s PRBS7 |
| cmos_demux4 | 9 | deser: xdm0, xdm1, xdm2, xdm3, xdm4, xdm5, xdm6, xdm7, xdmx | no pin | blk_cmos_demux4: ivddl_ma | 1.25 Gb/s PRBS7 |
| cmos_div4 | 1 | deser: xdiv | no pin | blk_cmos_div4: ivddl_ma | 1.25 GHz |

### Current budget at tt (vcc 2.5 V, vddl 1.2 V)

| block | count | vcc mA each | vddl mA each | vcc mA in all | vddl mA in all | pJ/bit | share |
|---|---|---|---|---|---|---|---|
| bias | 1 | 1.493 | 0 | 1.49 | 0.00 | 0.373 | 2.1 % |
| rx_term | 1 | 1.1e-08 | no pin | 0.00 | no pin | 0.000 | 0.0 % |
| ctle1 | 1 | 5.162 | 0 | 5.16 | 0.00 | 1.290 | 7.4 % |
| ctle2 | 1 | 4.076 | 0 | 4.08 | 0.00 | 1.019 | 5.8 % |
| ugbuf | 1 | 2.515 | no pin | 2.51 | no pin | 0.629 | 3.6 % |
| os_dac | 1 | 0.582 | 0.073 | 0.58 | 0.07 | 0.154 | 0.9 % |
| dfe_sum | 2 | 3.756 | no pin | 7.51 | no pin | 1.878 | 10.7 % |
| tap_dac | 2 | 0.259 | 0.751 | 0.52 | 1.50 | 0.310 | 1.8 % |
| slicer (data) | 2 | 4.415 | no pin | 8.83 | no pin | 2.208 | 12.6 % |
| slicer (error) | 1 | 5.060 | no pin | 5.06 | no pin | 1.265 | 7.2 % |
| epre_dummy | 1 | 1.497 | no pin | 1.50 | no pin | 0.374 | 2.1 % |
| trim_dac (data, 90 uA) | 2 | 0.263 | 0.066 | 0.53 | 0.13 | 0.147 | 0.8 % |
| trim_dac (error, 160 uA) | 1 | 0.370 | 0.066 | 0.37 | 0.07 | 0.100 | 0.6 % |
| lvl_dac | 1 | 1.530 | 0.066 | 1.53 | 0.07 | 0.390 | 2.2 % |
| clkbuf (5 GHz) | 2 | 1.019 | no pin | 2.04 | no pin | 0.509 | 2.9 % |
| clkbuf (clkgen: 2.5, 2.5, 1.25 GHz) | 3 | 1.024 | no pin | 3.07 | no pin | 0.768 | 4.4 % |
| cml_div2 (5 GHz) | 1 | 1.558 | no pin | 1.56 | no pin | 0.390 | 2.2 % |
| cml_div2 (2.5 GHz) | 1 | 1.561 | no pin | 1.56 | no pin | 0.390 | 2.2 % |
| cml_demux2 (first stage, full speed) | 2 | 3.634 | no pin | 7.27 | no pin | 1.817 | 10.4 % |
| cml_latch (error path, full speed) | 2 | 0.727 | no pin | 1.45 | no pin | 0.363 | 2.1 % |
| cml_latch (low current: second stage, error path) | 22 | 0.410 | no pin | 9.02 | no pin | 2.255 | 12.9 % |
| cml2cmos (clock) | 1 | 0.226 | 0.256 | 0.23 | 0.26 | 0.087 | 0.5 % |
| cml2cmos (data) | 9 | 0.226 | 0.121 | 2.04 | 1.09 | 0.640 | 3.7 % |
| cmos_demux4 | 9 | no pin | 0.090 | no pin | 0.81 | 0.097 | 0.6 % |
| cmos_div4 | 1 | no pin | 0.243 | no pin | 0.24 | 0.029 | 0.2 % |
| sum of the blocks | | | | 67.90 | 4.23 | 17.48 | 100 % |

### Current budget at ss_cold (vcc 2.375 V, vddl 1.14 V)

| block | count | vcc mA each | vddl mA each | vcc mA in all | vddl mA in all | pJ/bit | share |
|---|---|---|---|---|---|---|---|
| bias | 1 | 1.328 | 0 | 1.33 | 0.00 | 0.315 | 2.0 % |
| rx_term | 1 | 1e-08 | no pin | 0.00 | no pin | 0.000 | 0.0 % |
| ctle1 | 1 | 5.405 | 0 | 5.40 | 0.00 | 1.284 | 8.0 % |
| ctle2 | 1 | 4.261 | 0 | 4.26 | 0.00 | 1.012 | 6.3 % |
| ugbuf | 1 | 2.631 | no pin | 2.63 | no pin | 0.625 | 3.9 % |
| os_dac | 1 | 0.473 | 0.048 | 0.47 | 0.05 | 0.118 | 0.7 % |
| dfe_sum | 2 | 3.875 | no pin | 7.75 | no pin | 1.841 | 11.4 % |
| tap_dac | 2 | 0.214 | 0.597 | 0.43 | 1.19 | 0.238 | 1.5 % |
| slicer (data) | 2 | 4.544 | no pin | 9.09 | no pin | 2.158 | 13.4 % |
| slicer (error) | 1 | 5.224 | no pin | 5.22 | no pin | 1.241 | 7.7 % |
| epre_dummy | 1 | 1.581 | no pin | 1.58 | no pin | 0.375 | 2.3 % |
| trim_dac (data, 90 uA) | 2 | 0.216 | 0.043 | 0.43 | 0.09 | 0.113 | 0.7 % |
| trim_dac (error, 160 uA) | 1 | 0.303 | 0.043 | 0.30 | 0.04 | 0.077 | 0.5 % |
| lvl_dac | 1 | 1.461 | 0.043 | 1.46 | 0.04 | 0.352 | 2.2 % |
| clkbuf (5 GHz) | 2 | 1.067 | no pin | 2.13 | no pin | 0.507 | 3.1 % |
| clkbuf (clkgen: 2.5, 2.5, 1.25 GHz) | 3 | 1.070 | no pin | 3.21 | no pin | 0.763 | 4.7 % |
| cml_div2 (5 GHz) | 1 | 1.369 | no pin | 1.37 | no pin | 0.325 | 2.0 % |
| cml_div2 (2.5 GHz) | 1 | 1.369 | no pin | 1.37 | no pin | 0.325 | 2.0 % |
| cml_demux2 (first stage, full speed) | 2 | 3.242 | no pin | 6.48 | no pin | 1.540 | 9.6 % |
| cml_latch (error path, full speed) | 2 | 0.648 | no pin | 1.30 | no pin | 0.308 | 1.9 % |
| cml_latch (low current: second stage, error path) | 22 | 0.369 | no pin | 8.12 | no pin | 1.928 | 12.0 % |
| cml2cmos (clock) | 1 | 0.181 | 0.209 | 0.18 | 0.21 | 0.067 | 0.4 % |
| cml2cmos (data) | 9 | 0.181 | 0.087 | 1.63 | 0.78 | 0.477 | 3.0 % |
| cmos_demux4 | 9 | no pin | 0.083 | no pin | 0.75 | 0.085 | 0.5 % |
| cmos_div4 | 1 | no pin | 0.224 | no pin | 0.22 | 0.026 | 0.2 % |
| sum of the blocks | | | | 66.16 | 3.38 | 16.10 | 100 % |

### Current budget at ff_cold (vcc 2.625 V, vddl 1.26 V)

| block | count | vcc mA each | vddl mA each | vcc mA in all | vddl mA in all | pJ/bit | share |
|---|---|---|---|---|---|---|---|
| bias | 1 | 1.729 | 0 | 1.73 | 0.00 | 0.454 | 2.3 % |
| rx_term | 1 | 1.1e-08 | no pin | 0.00 | no pin | 0.000 | 0.0 % |
| ctle1 | 1 | 5.472 | 0 | 5.47 | 0.00 | 1.436 | 7.2 % |
| ctle2 | 1 | 4.279 | 0 | 4.28 | 0.00 | 1.123 | 5.6 % |
| ugbuf | 1 | 2.676 | no pin | 2.68 | no pin | 0.702 | 3.5 % |
| os_dac | 1 | 0.708 | 0.087 | 0.71 | 0.09 | 0.197 | 1.0 % |
| dfe_sum | 2 | 3.947 | no pin | 7.89 | no pin | 2.072 | 10.3 % |
| tap_dac | 2 | 0.306 | 0.939 | 0.61 | 1.88 | 0.397 | 2.0 % |
| slicer (data) | 2 | 4.664 | no pin | 9.33 | no pin | 2.449 | 12.2 % |
| slicer (error) | 1 | 5.346 | no pin | 5.35 | no pin | 1.403 | 7.0 % |
| epre_dummy | 1 | 1.627 | no pin | 1.63 | no pin | 0.427 | 2.1 % |
| trim_dac (data, 90 uA) | 2 | 0.315 | 0.080 | 0.63 | 0.16 | 0.185 | 0.9 % |
| trim_dac (error, 160 uA) | 1 | 0.446 | 0.080 | 0.45 | 0.08 | 0.127 | 0.6 % |
| lvl_dac | 1 | 1.562 | 0.080 | 1.56 | 0.08 | 0.420 | 2.1 % |
| clkbuf (5 GHz) | 2 | 1.061 | no pin | 2.12 | no pin | 0.557 | 2.8 % |
| clkbuf (clkgen: 2.5, 2.5, 1.25 GHz) | 3 | 1.062 | no pin | 3.19 | no pin | 0.837 | 4.2 % |
| cml_div2 (5 GHz) | 1 | 1.804 | no pin | 1.80 | no pin | 0.473 | 2.4 % |
| cml_div2 (2.5 GHz) | 1 | 1.805 | no pin | 1.81 | no pin | 0.474 | 2.4 % |
| cml_demux2 (first stage, full speed) | 2 | 4.242 | no pin | 8.48 | no pin | 2.227 | 11.1 % |
| cml_latch (error path, full speed) | 2 | 0.848 | no pin | 1.70 | no pin | 0.445 | 2.2 % |
| cml_latch (low current: second stage, error path) | 22 | 0.448 | no pin | 9.85 | no pin | 2.585 | 12.9 % |
| cml2cmos (clock) | 1 | 0.270 | 0.302 | 0.27 | 0.30 | 0.109 | 0.5 % |
| cml2cmos (data) | 9 | 0.271 | 0.156 | 2.44 | 1.41 | 0.817 | 4.1 % |
| cmos_demux4 | 9 | no pin | 0.097 | no pin | 0.87 | 0.109 | 0.5 % |
| cmos_div4 | 1 | no pin | 0.260 | no pin | 0.26 | 0.033 | 0.2 % |
| sum of the blocks | | | | 73.96 | 5.12 | 20.06 | 100 % |

### The sum of the blocks beside the lane's whole slice

The lane's figures: the lane bench's ivcc_ma and ivddl_ma in the clean-clone .ci/run at 432aaac (the README's table). Difference = the sum less the lane's figure.

| corner | sum vcc mA | lane vcc mA | difference | sum vddl mA | lane vddl mA | difference | sum pJ/bit | lane pJ/bit | difference |
|---|---|---|---|---|---|---|---|---|---|
| tt | 67.90 | 68.26 | -0.36 (-0.5 %) | 4.23 | 3.66 | +0.57 (+15.6 %) | 17.48 | 17.50 | -0.02 |
| ss_cold | 66.16 | 66.43 | -0.27 (-0.4 %) | 3.38 | 2.50 | +0.88 (+35.1 %) | 16.10 | 16.06 | +0.04 |
| ff_cold | 73.96 | 73.26 | +0.70 (+1.0 %) | 5.12 | 4.94 | +0.18 (+3.6 %) | 20.06 | 19.85 | +0.21 |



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

## Block benches

Generated by scripts/datasheet.py from the run `make blocks J=8 (signoff sim benches/blocks.toml, the 17 benches of BLOCK_BENCHES, --corner tt,ss_hot,ss_cold,ff_cold -j 8)` at commit ce4f521 (ngspice on the netlists that run's configuration gives: the schematics, with ctle1 extracted from its layout where the configuration holds it; the model bench's figures are the model's). Every figure a bench printed with a unit in its name, at every corner that ran; the locked rows and their limits are in the README's table.

### blk_bias

| figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| vb_v | 1.04 | 1.132 | 0.9801 | 1.072 |
| vcm_v | 2.15 | 2.043 | 2.047 | 2.252 |
| vcc_minus_vcm_v | 0.3502 | 0.3321 | 0.3281 | 0.3728 |
| iref_node_v | 1.811 | 1.978 | 1.651 | 1.908 |
| iref_headroom_v | 0.6374 | 0.3535 | 0.6555 | 0.6795 |
| itail_ref_ma | 1.019 | 1.066 | 0.9447 | 1.09 |
| tails_load_ma | 58.01 | 60.68 | 53.16 | 62.1 |
| vb_droop_tails_mv | 0.3485 | 0.3342 | 3.197 | 0.03005 |
| vb_droop_500u_mv | 1.921 | 1.861 | 6.429 | 0.5347 |
| ivcc_ma | 1.493 | 1.328 | 1.288 | 1.729 |
| ivddl_ma | 0 | 0 | 0 | 0 |
| vce_q1_v | 1.062 | 1.162 | 0.8153 | 1.236 |
| vce_q2_max_v | 1.264 | 1.05 | 1.211 | 1.344 |
| vce_q2_min_v | 1.032 | 0.7977 | 0.9644 | 1.13 |
| vce_max_v | 1.264 | 1.211 | 1.211 | 1.344 |
| vce_min_v | 1.032 | 0.7977 | 0.8153 | 1.13 |
| vbc_max_v | -0.2073 | 0.0933 | -0.1145 | -0.2558 |
| load_tail_vce_v | 1.116 | 0.9116 | 1.088 | 1.162 |
| load_tail_vbc_v | -0.2392 | 0.03457 | -0.2791 | -0.2462 |
| zvcm_10meg_ohm | 300.5 | 326.3 | 331.2 | 272.6 |
| zvcm_100meg_ohm | 245.4 | 249.4 | 251.5 | 236.1 |
| zvcm_1g_ohm | 41.91 | 38.23 | 38.21 | 46.33 |
| zvb_lf_ohm | 3.127 | 3.22 | 11.37 | 0.6096 |
| zvb_10meg_ohm | 26.07 | 24.46 | 49.98 | 14.33 |
| zvb_peak_ohm | 270.1 | 219.6 | 397.3 | 187.9 |
| vb_step_dip_mv | 42.2 | 37.38 | 61.34 | 29.34 |
| vb_step_final_mv | 1.927 | 1.867 | 6.491 | 0.536 |
| vb_release_peak_mv | 36.3 | 32.73 | 45.81 | 26.97 |
| npn_vbe_1ma_v | 0.8854 | 0.9507 | 0.8239 | 0.9223 |
| npn_knee_vce_v | 0.2485 | 0.2349 | 0.3117 | 0.2035 |
| npn_knee_vbc_v | 0.6369 | 0.7157 | 0.5122 | 0.7188 |

### blk_clkbuf

| figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| delay_a_ps | 8.977 | 10.58 | 11.76 | 7.322 |
| delay_b_ps | 25.38 | 28.84 | 32.48 | 20.33 |
| swing_a_mv | 329.8 | 374.1 | 346.1 | 313.8 |
| swing_b_mv | 309 | 351.6 | 321.4 | 293.9 |
| rise_a_ps | 16.43 | 18.57 | 20.54 | 13.64 |
| rise_b_ps | 43.86 | 50.59 | 55.06 | 36.16 |
| duty_a_pct | 49.94 | 49.94 | 49.95 | 49.93 |
| duty_b_pct | 49.98 | 49.98 | 49.99 | 49.98 |
| idd_a_ma | 1.019 | 1.067 | 0.9686 | 1.061 |
| idd_b_ma | 1.024 | 1.07 | 0.9814 | 1.062 |
| idd_latch_lc_ma | 0.4101 | 0.3691 | 0.3799 | 0.4477 |
| ck_split_b_mv | 297.8 | 338.3 | 306.9 | 284.8 |

### blk_cml2cmos

| figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| tpd_r_ps | 288.3 | 360.3 | 343 | 239.3 |
| tpd_f_ps | 275.4 | 365.1 | 363 | 207.1 |
| duty_pct | 48.39 | 50.61 | 52.5 | 45.98 |
| dcd_pct | 3.228 | 1.212 | 5.003 | 8.043 |
| tpd_d_r_ps | 243.5 | 324.8 | 298.1 | 201.5 |
| tpd_d_f_ps | 231.7 | 315.8 | 306.1 | 173.7 |
| errors | 0 | 0 | 0 | 0 |
| bits | 127 | 127 | 127 | 127 |
| ivcc_ma | 0.226 | 0.1811 | 0.1912 | 0.2701 |
| ivddl_ma | 0.2555 | 0.2091 | 0.2193 | 0.3016 |
| ivcc_d_ma | 0.2265 | 0.1814 | 0.1915 | 0.2707 |
| ivddl_d_ma | 0.1209 | 0.08699 | 0.09752 | 0.1562 |
| vce_max_v | 1.094 | 1.159 | 0.9977 | 1.156 |
| vce_min_v | 0.7959 | 0.8599 | 0.7021 | 0.8563 |
| lp_cm_v | 0.2214 | 0.2033 | 0.2589 | 0.1955 |
| lp_max_v | 0.3318 | 0.3203 | 0.3751 | 0.2988 |
| tail_vsd_min_v | 0.3007 | 0.2076 | 0.2216 | 0.3813 |
| lp_off_max_v | 1.053 | 0.9443 | 1.042 | 1.082 |
| lp_pu_max_v | 1.084 | 0.9751 | 1.071 | 1.116 |

### blk_cml_demux2

| figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| errors | 0 | 0 | 0 | 0 |
| bits | 124 | 124 | 124 | 124 |
| errors_2 | 0 | 0 | 0 | 0 |
| bits_2 | 116 | 116 | 116 | 116 |
| ck_to_a_max_ps | 20.48 | 22.28 | 28.49 | 15.63 |
| ck_to_b_max_ps | 20.56 | 22.38 | 28.59 | 15.68 |
| swing_mv | 310.9 | 325.6 | 279.8 | 322 |
| idd_ma | 3.634 | 3.242 | 3.035 | 4.242 |
| idd_2_ma | 7.265 | 6.48 | 6.065 | 8.482 |
| vb_v | 1.029 | 1.101 | 0.9202 | 1.094 |

### blk_cml_latch

| figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| op_ia_v | 0.2758 | 0.285 | 0.2541 | 0.2894 |
| op_qa_v | 0.2758 | 0.285 | 0.2542 | 0.2894 |
| op_ib_v | 0.2756 | 0.2851 | 0.2371 | 0.2894 |
| op_qb_v | 0.2758 | 0.2851 | 0.2542 | 0.2894 |
| f_a_ghz | 2.5 | 2.5 | 2.5 | 2.5 |
| quad_a_ps | 1.787 | 2.037 | 2.336 | 1.401 |
| f_b_ghz | 1.25 | 1.25 | 1.25 | 1.25 |
| quad_b_ps | 0.708 | 0.47 | 1.145 | 0.569 |
| ck_to_i_ps | 21.88 | 23.9 | 29.56 | 16.93 |
| swing_a_mv | 290 | 299.7 | 264.5 | 304.9 |
| swing_b_mv | 292.4 | 304.3 | 273.8 | 301.8 |
| idd_div_ma | 1.558 | 1.369 | 1.344 | 1.804 |
| idd_latch_ma | 0.7791 | 0.6846 | 0.6721 | 0.9018 |
| idd_div_b_ma | 1.561 | 1.369 | 1.348 | 1.805 |
| vb_v | 1.035 | 1.106 | 0.9369 | 1.096 |

### blk_cmos_demux4

| figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| errors | 0 | 0 | 0 | 0 |
| bits | 124 | 124 | 124 | 124 |
| tck4_ps | 485.6 | 666.8 | 667.6 | 351 |
| tq_min_ps | 231.4 | 323.9 | 327.4 | 164.5 |
| tq_max_ps | 273.6 | 377.4 | 387.9 | 197.2 |
| tcq_s0_ps | 179.6 | 247 | 249.3 | 132.7 |
| ivddl_ma | 0.08957 | 0.0829 | 0.08373 | 0.09654 |
| ivcc_ma | 0 | 0 | 0 | 0 |
| setup_ps | 250.6 | 240 | 231.5 | 258.8 |
| hold_ps | 86.45 | 101 | 107.7 | 76.16 |
| window_ps | 337.1 | 341 | 339.2 | 335 |
| sweep_from_ps | -250.6 | -240 | -235.8 | -258.8 |
| sweep_to_ps | 99.31 | 109.7 | 107.7 | 105.5 |

### blk_cmos_div4

| figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| errors | 0 | 0 | 0 | 0 |
| bits | 84 | 86 | 86 | 84 |
| tck2_r_ps | 442.4 | 615.4 | 611.4 | 318.6 |
| tck2_f_ps | 411.2 | 570.6 | 573.4 | 299.9 |
| tck4_r_ps | 482.4 | 665.4 | 665.5 | 348.6 |
| tck4_f_ps | 433.3 | 597.5 | 603.8 | 317.5 |
| duty2_pct | 48.17 | 47.34 | 47.78 | 48.92 |
| duty4_pct | 48.46 | 47.88 | 48.07 | 49.03 |
| t_rst_ps | 651.5 | 856.2 | 927.8 | 446.7 |
| ivddl_ma | 0.2429 | 0.2241 | 0.2238 | 0.2603 |
| ivcc_ma | 0 | 0 | 0 | 0 |

### blk_ctle1

| figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| ctle1_ivcc_ma | 5.162 | 5.405 | 4.806 | 5.472 |
| ctle1_ivddl_ma | 0 | 0 | 0 | 0 |
| ctle1_out_cm_below_vcc_mv | 257.8 | 293.3 | 263.4 | 249.1 |
| ctle1_vce_max_v | 1.333 | 1.362 | 1.25 | 1.395 |
| ctle1_vce_min_v | 0.7336 | 0.6865 | 0.6738 | 0.7772 |
| ctle1_vbc_max_v | 0.2772 | 0.3305 | 0.2987 | 0.247 |
| ctle1_lv_mos_max_v | 1.2 | 1.14 | 1.14 | 1.26 |

### blk_ctle2

| figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| ctle2_ivcc_ma | 4.076 | 4.261 | 3.83 | 4.279 |
| ctle2_ivddl_ma | 0 | 0 | 0 | 0 |
| ctle2_out_cm_below_vcc_mv | 254.5 | 289 | 262.6 | 243.3 |
| ctle2_vce_max_v | 1.191 | 1.247 | 1.101 | 1.315 |
| ctle2_vce_min_v | 0.659 | 0.6526 | 0.6342 | 0.6558 |
| ctle2_vbc_max_v | 0.3178 | 0.2954 | 0.2894 | 0.3464 |
| ctle2_lv_mos_max_v | 1.2 | 1.14 | 1.14 | 1.26 |

### blk_dfe_sum

| figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| i_vcc_sum_ma | 3.756 | 3.875 | 3.543 | 3.947 |
| cm_out_v | 2.296 | 2.143 | 2.165 | 2.43 |
| ext_c0_fb1_vce_max_v | 1.141 | 1.142 | 1.061 | 1.252 |
| ext_c0_fb1_vbc_max_v | 0.3452 | 0.3907 | 0.3473 | 0.3387 |
| ext_c0_fb1_vce_min_v | 0.519 | 0.5232 | 0.4537 | 0.5653 |
| ext_c32_fb1_vce_max_v | 1.225 | 1.302 | 1.074 | 1.329 |
| ext_c32_fb1_vbc_max_v | 0.3745 | 0.4137 | 0.3728 | 0.3729 |
| ext_c32_fb1_vce_min_v | 0.4901 | 0.5004 | 0.4285 | 0.5315 |
| ext_c63_fb1_vce_max_v | 1.245 | 1.318 | 1.098 | 1.344 |
| ext_c63_fb1_vbc_max_v | 0.3986 | 0.434 | 0.3928 | 0.4016 |
| ext_c63_fb1_vce_min_v | 0.4663 | 0.4804 | 0.4088 | 0.5032 |
| ext_vce_max_v | 1.245 | 1.318 | 1.098 | 1.344 |
| ext_vce_min_v | 0.4663 | 0.4804 | 0.4088 | 0.5032 |
| ext_vbc_max_v | 0.3986 | 0.434 | 0.3928 | 0.4016 |
| gain_db | 1.585 | 1.739 | 0.975 | 2.103 |
| bw_ghz | 21.22 | 19.26 | 18.43 | 24.19 |
| tap_h1_mv | 37.75 | 30.25 | 32.32 | 44.52 |
| fb_settle_90_ps | 17.87 | 16.89 | 20.38 | 16.62 |
| vce_max_v | 1.229 | 1.244 | 1.153 | 1.334 |
| vce_min_v | 0.8389 | 0.684 | 0.7689 | 0.883 |
| vbc_max_v | -0.000174 | 0.2471 | -0.000599 | -4.16e-05 |

### blk_lvl_dac

| figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| thr_trim32_code0_mv | -256.7 | -258.5 | -286.3 | -232.5 |
| thr_trim32_code32_mv | -1.022 | -1.217 | -1.205 | -0.9295 |
| thr_trim32_code63_mv | 248 | 249.8 | 276.7 | 224.7 |
| thr_trim32_lsb_min_mv | 6.475 | 6.23 | 7.06 | 5.899 |
| thr_trim32_lsb_max_mv | 8.409 | 8.496 | 9.424 | 7.604 |
| thr_trim32_lsb_mean_mv | 8.011 | 8.067 | 8.937 | 7.257 |
| thr_trim32_servo_residual_mv | 0.2748 | 0.2769 | 0.3131 | 0.2455 |
| thr_trim0_code0_mv | -317.7 | -311.1 | -343.2 | -298.7 |
| thr_trim0_code32_mv | -60.56 | -53.2 | -56.33 | -65.65 |
| thr_trim0_code63_mv | 187.7 | 197.4 | 220.6 | 159.3 |
| thr_trim0_lsb_min_mv | 6.475 | 6.23 | 7.06 | 5.899 |
| thr_trim0_lsb_max_mv | 8.511 | 8.538 | 9.537 | 7.706 |
| thr_trim0_lsb_mean_mv | 8.023 | 8.071 | 8.949 | 7.27 |
| thr_trim0_servo_residual_mv | 0.3544 | 0.3451 | 0.3923 | 0.3281 |
| thr_trim63_code0_mv | -198 | -207.5 | -231.7 | -168.9 |
| thr_trim63_code32_mv | 56.84 | 49.33 | 52.37 | 61.97 |
| thr_trim63_code63_mv | 307.3 | 300.9 | 331.8 | 288.9 |
| thr_trim63_lsb_min_mv | 6.475 | 6.23 | 7.06 | 5.899 |
| thr_trim63_lsb_max_mv | 8.512 | 8.536 | 9.541 | 7.702 |
| thr_trim63_lsb_mean_mv | 8.019 | 8.07 | 8.945 | 7.267 |
| thr_trim63_servo_residual_mv | 0.34 | 0.3313 | 0.3756 | 0.3151 |
| thr_min_mv | -317.7 | -311.1 | -343.2 | -298.7 |
| thr_max_mv | 307.3 | 300.9 | 331.8 | 288.9 |
| lsb_ua | 21.9 | 20.57 | 21.4 | 22.51 |
| lsb_load_mv | -2.631 | -2.673 | -2.724 | -2.546 |
| full_scale_ua | 1.38e+03 | 1.3e+03 | 1.35e+03 | 1.42e+03 |
| i_code0_ua | -701.2 | -658.6 | -685.2 | -720.8 |
| i_codemax_ua | 678.5 | 637.1 | 663 | 697.5 |
| lvl_code0_mv | -257.1 | -259.3 | -287.8 | -232.6 |
| lvl_codemax_mv | 248.6 | 250.6 | 278.3 | 224.8 |
| mid_diff_lsb | 0.1144 | 0.1373 | 0.1244 | 0.1121 |
| mid_diff_signed_lsb | -0.1144 | -0.1373 | -0.1244 | -0.1121 |
| dnl_max_lsb | 0.1878 | 0.2257 | 0.2051 | 0.1838 |
| inl_max_lsb | 0.1563 | 0.1926 | 0.1684 | 0.1542 |
| step_min_lsb | 0.8122 | 0.7743 | 0.7949 | 0.8162 |
| iout_total_max_ua | 725.8 | 673.2 | 709.9 | 749.6 |
| iout_total_min_ua | 725.5 | 673 | 709.6 | 749.3 |
| ivcc_max_ua | 804 | 788.1 | 798.4 | 812.8 |
| ivddl_max_ua | 66.12 | 43.31 | 63.07 | 79.51 |
| vcas_v | 1.964 | 1.866 | 1.857 | 2.063 |
| vsum_mid_v | 1.133 | 0.9723 | 1.103 | 1.184 |
| vbn_v | 0.4927 | 0.5467 | 0.5435 | 0.4466 |
| vout_min_v | 2.308 | 2.171 | 2.18 | 2.436 |
| vout_max_v | 2.391 | 2.255 | 2.266 | 2.516 |
| qref_vce_min_v | 1.006 | 0.7564 | 0.8108 | 1.221 |
| qref_vce_max_v | 1.006 | 0.7564 | 0.8108 | 1.221 |
| qref_vbc_max_v | -0.2196 | 0.1009 | -0.1147 | -0.3773 |
| level_code0_mv | -256.7 | -258.5 | -286.3 | -232.5 |
| level_code32_mv | -1.022 | -1.217 | -1.205 | -0.9295 |
| level_codemax_mv | 248 | 249.8 | 276.7 | 224.7 |
| level_lsb_mean_mv | 8.011 | 8.067 | 8.937 | 7.257 |
| level_lsb_max_mv | 8.409 | 8.496 | 9.424 | 7.604 |
| level_lsb_min_mv | 6.475 | 6.23 | 7.06 | 5.899 |
| servo_residual_mv | 0.5395 | 0.4111 | 0.787 | 0.3871 |
| pre_vbc_max_v | 0.1748 | 0.1874 | 0.1721 | 0.1761 |
| pre_tail_vce_min_v | 0.9673 | 0.7192 | 0.8903 | 1.074 |
| min_tail_vce_min_v | 1.036 | 0.772 | 0.9496 | 1.152 |
| min_vbc_max_v | -0.02221 | -0.02858 | -0.02493 | -0.01947 |
| it_min_v | 2.25 | 2.112 | 2.126 | 2.374 |
| vce_max_v | 1.221 | 1.245 | 1.125 | 1.299 |
| vce_min_v | 1.136 | 1.174 | 1.009 | 1.237 |
| vbc_max_v | -0.3424 | -0.3042 | -0.3208 | -0.3703 |
| mos_vds_max_v | 0.9849 | 0.9267 | 1.012 | 0.9734 |
| mos_vgs_max_v | 1.2 | 1.14 | 1.14 | 1.26 |
| mos_vdg_max_v | 1.255 | 1.082 | 1.257 | 1.28 |
| glitch_max_lsb | 0.9544 | 1.059 | 1.157 | 0.9056 |
| glitch_i_max_lsb | 0.9508 | 1.054 | 1.153 | 0.9025 |
| settle_max_ns | 1.605 | 2.395 | 1.895 | 1.24 |
| powerup_mos_vdg_max_v | 1.206 | 1.04 | 1.189 | 1.242 |

### blk_os_dac

| figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| lsb_ua | 6.345 | 5.126 | 5.148 | 7.831 |
| lsb_load_mv | -1.127 | -0.9888 | -1.009 | -1.261 |
| full_scale_ua | 805.9 | 651 | 653.8 | 994.5 |
| i_code0_ua | -406.2 | -328.2 | -329.5 | -501.3 |
| i_codemax_ua | 399.7 | 322.9 | 324.3 | 493.3 |
| os_code0_mv | 72.14 | 63.3 | 64.57 | 80.71 |
| os_codemax_mv | -70.98 | -62.28 | -63.54 | -79.42 |
| mid_diff_lsb | 0.1583 | 0.1838 | 0.1591 | 0.1576 |
| mid_diff_signed_lsb | -0.1583 | -0.1838 | -0.1591 | -0.1576 |
| dnl_max_lsb | 0.2836 | 0.3291 | 0.2852 | 0.2823 |
| inl_max_lsb | 0.22 | 0.2666 | 0.2081 | 0.2263 |
| step_min_lsb | 0.7164 | 0.6709 | 0.7148 | 0.7177 |
| iout_total_max_ua | 430.8 | 342.8 | 354.4 | 530.1 |
| iout_total_min_ua | 430.4 | 342.5 | 353.9 | 529.7 |
| ivcc_max_ua | 150.8 | 129.9 | 127.5 | 178.4 |
| ivddl_max_ua | 72.74 | 47.64 | 69.37 | 87.46 |
| vcas_v | 1.965 | 1.867 | 1.864 | 2.064 |
| vsum_mid_v | 1.152 | 0.9937 | 1.141 | 1.193 |
| vbn_v | 0.4779 | 0.5218 | 0.5001 | 0.4483 |
| vout_min_v | 2.2 | 2.054 | 2.077 | 2.323 |
| vout_max_v | 2.272 | 2.116 | 2.141 | 2.404 |
| vce_max_v | 1.089 | 1.095 | 0.9735 | 1.179 |
| vce_min_v | 1.013 | 1.031 | 0.8748 | 1.121 |
| vbc_max_v | -0.2332 | -0.1846 | -0.2118 | -0.2579 |
| mos_vds_max_v | 0.9658 | 0.9022 | 0.9892 | 0.9556 |
| mos_vgs_max_v | 1.2 | 1.14 | 1.14 | 1.26 |
| mos_vdg_max_v | 1.26 | 1.087 | 1.268 | 1.284 |
| glitch_max_lsb | 3.098 | 3.448 | 3.272 | 3.01 |
| glitch_i_max_lsb | 3.055 | 3.388 | 3.232 | 2.967 |
| settle_max_ns | 2.145 | 3.22 | 1.955 | 1.745 |
| powerup_mos_vdg_max_v | 1.21 | 1.065 | 1.213 | 1.234 |

### blk_rx_term

| figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| rterm_ohm | 50.01 | 54.4 | 55.39 | 45.18 |
| vpad_dc_v | 2.15 | 2.043 | 2.043 | 2.257 |
| ivcc_ma | 1.09e-08 | 1.02e-08 | 1.38e-05 | 1.12e-08 |
| sdd11_5g_db | -14.23 | -13.77 | -13.49 | -14.44 |
| sdd11_max_db | -8.681 | -8.382 | -8.178 | -9.069 |
| sdd11_max_to_5g_db | -14.23 | -13.77 | -13.49 | -14.44 |
| zdiff_10meg_ohm | 100 | 108.8 | 110.8 | 90.36 |
| zdiff_5g_ohm | 92.96 | 99.98 | 101.2 | 85.15 |

### blk_slicer

| figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| thx_ep_mv | 282.3 | 278.8 | 309.2 | 263.4 |
| thx_en_mv | -291.7 | -288.3 | -319.7 | -272.6 |
| thx_ez_mv | 192.1 | 193 | 213.5 | 175.7 |
| thx_servo_residual_mv | 0.3192 | 0.3147 | 0.3581 | 0.2943 |
| epre_dummy_ivcc_ma | 1.497 | 1.581 | 1.271 | 1.627 |
| cin_data_ff | 4.063 | 4.183 | 4.707 | 3.549 |
| cin_err_ff | 3.602 | 3.682 | 4.201 | 3.138 |
| cin_dummy_ff | 3.587 | 3.668 | 4.173 | 3.129 |
| sens_min_mv | 0.05 | 0.2 | 0.5 | 0.2 |
| ck_to_q_max_ps | 19.59 | 20.74 | 28.12 | 14.48 |
| ck_to_q_min_ps | 19.53 | 20.67 | 28.06 | 14.4 |
| ck_to_q_10mv_max_ps | 25.13 | 25.01 | 40.15 | 17.33 |
| ck_to_q_10mv_min_ps | 24.78 | 24.67 | 39.66 | 17.02 |
| ck_to_q_level_max_ps | 24.85 | 24.93 | 44.23 | 17.51 |
| ck_to_q_err20_max_ps | 26.56 | 26.58 | 41.91 | 18.92 |
| ck_to_q_err20_min_ps | 26.21 | 26.35 | 40.54 | 18.72 |
| fb_settle_ps | 44.24 | 44.21 | 74.77 | 30.31 |
| setup_ps | -5 | -5 | -7.5 | -5 |
| loop_ps | 39.24 | 39.21 | 67.27 | 25.31 |
| swing_mv | 302.5 | 341.3 | 288.3 | 294.5 |
| swing_err_mv | 295.6 | 333 | 281.3 | 289.1 |
| master_peak_mv | 291.9 | 327.7 | 274.6 | 285.4 |
| hold_diff_min_mv | 227.6 | 260.9 | 219.9 | 221.9 |
| idd_ma | 4.415 | 4.544 | 4.002 | 4.664 |
| idd_err_ma | 5.06 | 5.224 | 4.567 | 5.346 |
| idd_err_added_ma | 0.6451 | 0.6803 | 0.5642 | 0.6812 |
| err_dac_current_ma | 0.843 | 0.77 | 0.801 | 0.896 |
| vb_v | 1.033 | 1.126 | 0.9584 | 1.07 |
| th_zero_mv | 0.00953 | 0.01137 | 0.00696 | 0.01247 |
| th_p300_mv | 115.1 | 120.8 | 137.9 | 97.87 |
| th_m300_mv | -115.1 | -120.8 | -137.9 | -97.85 |
| th_trim60_mv | 22.75 | 23.92 | 27.2 | 19.31 |
| th_p360_mv | 138.6 | 145.2 | 166.4 | 117.7 |
| th_m360_mv | -138.6 | -145.2 | -166.4 | -117.7 |
| th_mv_per_ua | 0.3837 | 0.4026 | 0.4597 | 0.3262 |
| thermal_th_ones_3ns_mv | -2.32 | -2.36 | -1.96 | -2.64 |
| thermal_th_zeros_3ns_mv | 2.36 | 2.36 | 1.96 | 2.64 |
| thermal_th_ones_20ns_mv | -8.12 | -8.2 | -6.8 | -9.2 |
| thermal_th_zeros_20ns_mv | 8.12 | 8.16 | 6.8 | 9.16 |
| thermal_th_ref_mv | 0.04 | 0.04 | 0 | 0 |
| thermal_shift_3ns_mv | 2.34 | 2.36 | 1.96 | 2.64 |
| thermal_shift_20ns_mv | 8.12 | 8.18 | 6.8 | 9.18 |
| thermal_clk_th_ones_3ns_mv | -3.049 | -3.049 | -4.793 | -3.049 |
| thermal_clk_th_ones_20ns_mv | -11.77 | -11.77 | -13.52 | -13.52 |
| thermal_clk_th_ref_mv | 2.184 | 2.184 | 0.4397 | 2.184 |
| thermal_clk_shift_3ns_mv | 5.233 | 5.233 | 5.233 | 5.233 |
| thermal_clk_shift_20ns_mv | 13.96 | 13.96 | 13.96 | 15.7 |

### blk_tap_dac

| figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| lsb_ua | 4.24 | 3.174 | 3.365 | 5.429 |
| full_scale_ua | 267.1 | 200 | 212 | 342 |
| i_code0_ua | 0.02684 | 0.01594 | 0.06715 | 0.02423 |
| i_codemax_ua | 267.1 | 200 | 212.1 | 342 |
| min_step_ua | 2.748 | 1.677 | 2.197 | 3.337 |
| dnl_max_lsb | 0.6206 | 0.4716 | 0.7974 | 0.546 |
| inl_max_lsb | 2.936 | 1.98 | 3.686 | 2.683 |
| h1_fs_mv | 53.28 | 43.42 | 45.01 | 63.05 |
| h1_lsb_mv | 0.8456 | 0.6891 | 0.7142 | 1.001 |
| h1_min_step_mv | 0.548 | 0.3641 | 0.466 | 0.6152 |
| ivcc_dac_max_ma | 0.2586 | 0.2142 | 0.2203 | 0.3061 |
| ivddl_dac_max_ma | 0.751 | 0.597 | 0.6063 | 0.9386 |
| ivddl_dac_min_ma | 0.1511 | 0.1207 | 0.1224 | 0.1881 |
| vce_max_v | 1.225 | 1.196 | 1.149 | 1.329 |
| vce_min_v | 0.7901 | 0.6712 | 0.6915 | 0.8513 |
| vbc_max_v | 0.00695 | 0.2441 | 0.00458 | 0.00857 |
| vce_cascode_max_v | 0.8776 | 0.6836 | 0.897 | 0.9019 |
| vce_cascode_min_v | 0.8661 | 0.6712 | 0.8889 | 0.8921 |
| vbc_cascode_max_v | -0.05654 | 0.1953 | -0.1652 | -0.02372 |
| vce_tap_off_max_v | 1.12 | 1.191 | 0.9841 | 1.211 |
| vbc_tap_on_max_v | -0.2467 | -0.2693 | -0.208 | -0.2704 |
| itap_node_min_v | 1.176 | 0.9526 | 1.181 | 1.219 |
| itap_node_max_v | 1.423 | 1.148 | 1.474 | 1.416 |
| ce_min_v | 0.298 | 0.2689 | 0.2837 | 0.3168 |
| ce_max_v | 0.5568 | 0.4766 | 0.5851 | 0.5241 |
| lvmos_node_max_v | 1.2 | 1.14 | 1.14 | 1.26 |
| glitch_carry_max_lsb | 2.897 | 3.267 | 2.514 | 3.172 |
| glitch_fullscale_max_lsb | 3.862 | 3.906 | 3.186 | 4.224 |
| settle_31_32_ns | 0.2428 | 0.2906 | 0.3335 | 0.1898 |
| settle_0_63_ns | 9.162 | 9.217 | 9.457 | 8.527 |
| sum_glitch_31_32_mv | 2.42 | 2.252 | 1.717 | 2.868 |

### blk_trim_dac

The bench's logs hold no figure with a unit.

### blk_ugbuf

| figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| ugbuf_ivcc_ma | 2.515 | 2.631 | 2.345 | 2.676 |
| ugbuf_out_cm_below_vcc_mv | 253.3 | 286.7 | 262.2 | 243.2 |
| ugbuf_gain_1m_db | 0.3578 | 0.8337 | -0.2452 | 0.7507 |
| ugbuf_gain_5g_db | 0.2073 | 0.5755 | -0.6066 | 0.7765 |
| ugbuf_flat_dev_to_5g_db | 0.6252 | 1.08 | 0.5942 | 1.093 |
| ugbuf_bw_ghz | 16.69 | 15.05 | 14.13 | 19.58 |
| ugbuf_os_range_mv | 35.35 | 38.38 | 38.64 | 32.16 |
| ugbuf_linear_1db_vppd_mv | 815.9 | 881 | 895 | 746.9 |
| vce_sweep_vppd_mv | 780.1 | 781.6 | 781.4 | 778.1 |
| vce_min_v | 0.5003 | 0.515 | 0.4386 | 0.542 |
| vce_max_v | 1.174 | 1.235 | 1.117 | 1.26 |
| vbc_max_v | 0.3905 | 0.4436 | 0.3862 | 0.3876 |
| vce_tail_min_v | 0.9819 | 0.7406 | 0.9203 | 1.071 |
| vce_tail_max_v | 1.174 | 0.9324 | 1.117 | 1.26 |

