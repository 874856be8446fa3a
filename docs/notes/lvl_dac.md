# lvl_dac

6-bit offset-binary current DAC (ports `d0..d5 it_p it_n vb vddl vcc vss`) into the error slicer's preamplifier loads (its it_p / it_n pins), beside that slicer's trim_dac. A higher code sinks more from it_p and raises the error slicer's threshold, the data level it compares against. At the design value I(it_p) - I(it_n) = (code - 32) x LSB, LSB = 2 Iu = 21.9 uA: -700 uA at code 0 to +678 uA at code 63, 0.70 mA steered in all.

## Range
The level must reach the data level at the summer output (the median of the summer's samples for a decided 1) at every corner, with margin: about +-250 mV or more, an LSB of about 8 mV. The slicer's preamplifier (degenerated pair, rdg = 292 ohm a side, tail ipre about 0.9 mA, 200 ohm loads) moves its threshold by Vth = rdg I + Vt ln((ipre + I)/(ipre - I)) for a differential current I on its loads. +-250 mV needs I = 0.68 mA at tt, three quarters of ipre: the pair still steers (about 0.1 mA on its weak side at the end codes), the threshold stays monotonic, and its slope rises from 0.35 mV/uA at mid code to about 0.45 mV/uA at the ends (the larger steps at the ends below).

The old reference (rppd from vcc) moved the DAC's current 1.55 times from ss_cold to ff_cold, so a current large enough at ss_cold would have exceeded the preamplifier's tail at ff_cold (no threshold at all for the top codes). The reference is now a copy of the slicer's tails: an npn13G2 on vb with an rppd emitter resistor (as the bias block's own reference), mirrored by hv PMOS into the NMOS mirror diode, so I / ipre holds over the resistor corner and moves only with Vbe and Vt. With it the steered current is 0.67 to 0.76 mA over the corners (the bench's iout_total).

The slicer is unchanged (no error-slicer leaf): the preamplifier steers the larger current within its tail, and the bench checks its headroom with the DAC's 0.70 mA on its loads (pre_vbc_max, pre_tail_vce_min, min_tail_vce_min, min_vbc_max, it_min, below). The trim_dac is unchanged; its range is that of the slicer's preamplifier at mid level code (the steered total only moves the preamp's output common mode, not the threshold's slope at zero). The 6-bit code cannot give both +-250 mV at every corner and 8 mV steps everywhere (500 mV / 63 steps is 7.9 mV with no spread and no compression): the mean step is 8 to 9 mV, the largest (the end codes) 9 to 10 mV at tt. A 7-bit level code would need a port and the logic's code width to change.

That reasoning is of the first sizing, on the data slicer's preamplifier; the error slicer now has its own
preamplifier (the section on it below) and a 7-bit trim at 320 uA. The present figures are in Figures.

## Circuit
64 units of Iu = 10.94 uA (lv NMOS, w = 1.17u, l = 1u, the trim_dac's current density), each always on, steered to it_p or it_n; d0..d2 binary elements of 1, 2 and 4 units, d3..d5 thermometer-decoded into 7 identical elements of 8 units; one fixed unit on it_n for the mid-code zero. Switches lv NMOS w = 2u, l = 0.13u (87.5 uA an element); the same gate divider (vddl/3 to vddl, 0.65 ns edge), cascodes (npn13G2 Nx=1, base at 0.787 vcc) and emitter-node bleeds as before. Reference: qref (npn13G2 Nx=1, base vb, rer = 2.90 kohm rppd) -> rcr 2.5 kohm -> sg13_hv_pmos diode (w 40u ng 4, l 1u) -> 1:1 hv PMOS mirror -> the 8-unit NMOS diode (87.5 uA).

## Bench
`benches/blocks/lvl_dac.sp`: the real error slicer (clock held in tracking) and its real trim_dac (the 7-bit DAC at the error slicer's ifs=320u) at its mid code 64 on the same nodes, vb from the real bias block, the summer's output through 300 ohm a leg with the differential input split evenly on the two legs. Figures:
- The transfer at d = 0 (`lsb_ua`, `dnl`, `inl`, `monotonic` on the current; `lvl_code*_mv`: the linear estimate -(v(it_p) - v(it_n)) / tracking gain).
- The level itself: a bench servo moves d until v(it_p) = v(it_n) at each code (swept up and down; each code takes the sweep whose DAC current matches the transfer's), and the level is the slicer's d input there: `level_code0_mv`, `level_codemax_mv`, `level_lsb_mean/max/min_mv`, `level_monotonic`, `level_bad_codes` (codes where neither sweep's current matched within 0.5 LSB), `servo_residual_mv`. The per-code rows `xfer code I_uA v_mV lvl_v` keep their format; lvl_v is now this real threshold (it was the linear estimate).
- Slicer headroom at every code's threshold and at d = +-0.35 V at codes 0 and 63; the reference's qref Vce / Vbc.
- Steps: every major carry both ways (31/32, 15/16, 7/8, 3/4, 1/2), the LSB step 1 -> 0 and both full-scale steps, a step every 4 ns; glitch in LSB of the node's DC step; device voltages over DC and transient; a power-up run.
- `.options rshunt=1e9` was tried for ss_hot's DC operating point; it did not help and is not in the deck.

## Figures (schematic, ngspice): the run at d45b83a
Command: `signoff sim benches/blocks.toml blk_lvl_dac --corner tt,ss_hot,ss_cold,ff_cold -j 4 --out <run folder>`
at commit d45b83a (the bench and the blocks as committed at 0f9b196; d45b83a changed only the ugbuf bench),
schematic: the error slicer (wlp=8) with its 7-bit trim_dac at ifs=320u (codes 64, 0 and 127). The four
corners ran side by side, one core each, beside the slicer bench's four (eight processes on eight cores):
314 s (tt), 726 s (ss_hot), 298 s (ss_cold), 406 s (ff_cold) of wall, CPU about the same. tt, ss_cold and
ff_cold ran through; ss_hot failed (below): of it only the first sweeps (servo on) are figures. The tables
were copied from the runs' logs by a small script outside the repository.

The error slicer's threshold at every level code (servo on; the first analyses):

| figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| threshold, code 0 / 32 / 63 at trim 64, mV | -256.8 / -1.1 / +248.0 | -286.6 / -1.3 / +276.8 | -258.6 / -1.3 / +249.7 | -232.6 / -1.1 / +224.6 |
| threshold at code 32, trim 0 / 127, mV | -120.8 / +117.1 | -112.2 / +108.3 | -105.8 / +101.9 | -131.1 / +127.4 |
| lowest: code 0 at trim 0, mV | -380.6 | -402.0 | -364.8 | -366.8 |
| highest: code 63 at trim 127, mV | +369.9 | +390.4 | +354.5 | +356.7 |
| code 63 at trim 0 / code 0 at trim 127, mV | +127.3 / -137.5 | +164.4 / -175.5 | +144.7 / -154.8 | +93.8 / -103.3 |
| step per code, smallest / largest over the three sweeps, mV | 6.48 / 8.70 | 7.06 / 9.74 | 6.23 / 8.60 | 5.90 / 7.91 |
| step per code, mean (trim 64), mV | 8.01 | 8.94 | 8.07 | 7.26 |
| monotonic, all three sweeps (64 points each) | 1 | 1 | 1 | 1 |
| servo residual (master nodes), mV | 0.27 to 0.45 | 0.31 to 0.49 | 0.28 to 0.42 | 0.25 to 0.43 |
| preamplifier pair qp: Vce min..max / Vbc max, V | 0.793..1.101 / 0.102 | 0.715..1.028 / 0.119 | 0.855..1.157 / 0.105 | 0.841..1.149 / 0.089 |
| master input pair qi: Vce min / Vbc max, V | 0.943 / -0.147 | 0.862 / -0.153 | 1.022 / -0.156 | 0.994 / -0.141 |
| tails qtp, qti: Vce min / Vbc max, V | 0.967, 1.025 / -0.102 | 0.890, 0.933 / -0.093 | 0.719, 0.761 / +0.215 | 1.074, 1.146 / -0.169 |
| lvl_dac cascodes: Vce min..max / Vbc max, V | 1.107..1.232 / -0.374 | 0.973..1.140 / -0.348 | 1.140..1.256 / -0.336 | 1.213..1.305 / -0.406 |
| trim_dac cascodes: Vce min..max / Vbc max, V | 1.104..1.201 / -0.371 | 0.963..1.084 / -0.340 | 1.137..1.221 / -0.333 | 1.212..1.288 / -0.405 |

The rest of the bench (ss_hot: failed, no figures):

| figure | tt | ss_cold | ff_cold |
|---|---|---|---|
| track_gain (code 32) | 0.3296 | 0.3339 | 0.3386 |
| lsb_ua / lsb_load_mv | 21.90 / -2.646 | 20.57 / -2.702 | 22.51 / -2.459 |
| i_code0_ua / i_codemax_ua | -701.2 / +678.5 | -658.6 / +637.1 | -720.8 / +697.5 |
| lvl_code0_mv / lvl_codemax_mv (linear estimate) | -257.3 / +248.5 | -259.4 / +250.5 | -232.7 / +224.7 |
| dnl_max_lsb / inl_max_lsb / step_min_lsb | 0.188 / 0.156 / 0.812 | 0.226 / 0.193 / 0.774 | 0.184 / 0.154 / 0.816 |
| monotonic; mid_diff_lsb | 1; 0.114 | 1; 0.137 | 1; 0.112 |
| iout_total, uA | 725.5..725.8 | 673.0..673.2 | 749.3..749.6 |
| ivcc_max_ua / ivddl_max_ua | 804.0 / 66.1 | 788.1 / 43.3 | 812.8 / 79.5 |
| level (servo) code 0 / 63, mV | -256.8 / +248.0 | -258.6 / +249.7 | -232.6 / +224.6 |
| level step mean / max / min, mV | 8.01 / 8.41 / 6.48 | 8.07 / 8.50 / 6.23 | 7.26 / 7.60 / 5.90 |
| level_monotonic; level_bad_codes; servo_residual_mv | 1; 0; 0.54 | 1; 0; 0.41 | 1; 0; 0.39 |
| pre_vbc_max_v / pre_tail_vce_min_v | 0.186 / 0.967 | 0.199 / 0.719 | 0.179 / 1.074 |
| min_tail_vce_min_v / min_vbc_max_v / it_min_v | 1.025 / -0.033 / 2.238 | 0.761 / -0.038 / 2.100 | 1.146 / -0.029 / 2.371 |
| qref Vce / Vbc, V | 1.006 / -0.220 | 0.756 / +0.101 | 1.221 / -0.377 |
| vcas_v / vsum_mid_v / vbn_v | 1.964 / 1.133 / 0.493 | 1.866 / 0.972 / 0.547 | 2.063 / 1.184 / 0.447 |
| DAC cascodes Vce max / min, Vbc max (DC and transient), V | 1.210 / 1.125, -0.331 | 1.235 / 1.163, -0.293 | 1.292 / 1.229, -0.366 |
| lv MOS Vds / Vgs / drain-to-gate max, V | 0.985 / 1.20 / 1.255 | 0.927 / 1.14 / 1.082 | 0.973 / 1.26 / 1.280 |
| drain-to-gate max at power-up, V | 1.206 | 1.040 | 1.242 |
| glitch_max_lsb / glitch_i_max_lsb | 0.954 / 0.951 | 1.059 / 1.054 | 0.905 / 0.902 |
| settle_max_ns | 1.61 | 2.40 | 1.24 |

ss_hot, failed: the three servo-on sweeps ran (the first table). The next analysis, the tracking gain at
code 32 with the servo off, found no operating point (ngspice: "Transient op failed, timestep too small",
trouble in the bias block's xq1), and neither did the transfer's and the servo's DC sweeps after it; the
bench's later figures at ss_hot are empty or rest on those failed sweeps (the step transient's glitches
are divided by the failed DC's step), so none is given. Not rerun.

## Not met / not run
- The error slicer's threshold with the 7-bit trim at an end code: -402 to +390 mV at ss_hot and at
  least -365 / +354 mV at every corner, beyond the summer's +-0.35 V (the block header of blocks/slicer.sp
  says about +-0.32 V at every corner; 320 uA of trim on top of the level's 0.70 mA is more than that
  sizing took). Not met; the design was not changed here.
- Range at mid trim: about +-250 mV or more is asked; ff_cold gives -232.6 / +224.6 mV and tt +248.0 mV at
  code 63 (the earlier runs the same): not met at ff_cold, just short at tt's top code.
- LSB: the mean step is 7.3 to 8.9 mV and the largest 9.7 mV (ss_hot, trim 0): above the 8 mV asked for at
  the ends, as before (the 6-bit code; Range).
- ss_hot: the run failed after its first sweeps (above): no transfer, steps or device voltages at ss_hot
  in this run. The run of the 160 uA trim at ss_hot ran through (history, below).
- No mismatch samples; no noise run. The slicer's clock is held in tracking here: its clocked decisions
  at these currents are the slicer bench's (the slicer note, Figures).

## Older runs (history)
These are older runs, of the 6-bit design and older benches (the trim at 90 uA, the data slicer's
preamplifier as the load); they are kept as history.

### The final bench at ab65f88 (6-bit design)
Schematic (transistor) figures, not the model; the tables were copied from the runs' logs by a script outside the repository. The four-corner run (`--corner tt,ss_hot,ss_cold,ff_cold -j 1`) was started and stopped: ss_hot found no DC operating point and the transient of the bench at that stage failed; its tt and the stand-alone ss_cold and ff_cold DC figures are given below.

Final bench at tt (`signoff sim benches/blocks.toml blk_lvl_dac --corner tt`, uncommitted tree on top of ab65f88, schematic). Its transient found no start (below), so the step figures (glitch, settle, and the transient's share of the device voltages) of this run are not valid and are left out; the DC figures are:

| figure | tt |
|---|---|
| track_gain | 0.5233 |
| lsb_ua | 21.89 |
| lsb_load_mv | -4.386 |
| full_scale_ua | 1379 |
| i_code0_ua | -700.8 |
| i_codemax_ua | 678.2 |
| lvl_code0_mv | -268.4 |
| lvl_codemax_mv | 259.7 |
| mid_diff_lsb | 0.1144 |
| mid_diff_signed_lsb | -0.1144 |
| dnl_max_lsb | 0.1878 |
| inl_max_lsb | 0.1563 |
| monotonic | 1 |
| iout_total_max_ua | 725.4 |
| iout_total_min_ua | 725.1 |
| ivcc_max_ua | 276.5 |
| ivddl_max_ua | 66.12 |
| vcas_v | 1.964 |
| vsum_mid_v | 1.133 |
| vbn_v | 0.4926 |
| vout_min_v | 2.258 |
| vout_max_v | 2.396 |
| qref_vce_min_v | 1.008 |
| qref_vce_max_v | 1.008 |
| qref_vbc_max_v | -0.2217 |
| level_bad_codes | 0 |
| level_code0_mv | -280.6 |
| level_code32_mv | -0.9901 |
| level_codemax_mv | 270.2 |
| level_lsb_mean_mv | 8.742 |
| level_lsb_max_mv | 10.35 |
| level_lsb_min_mv | 6.8 |
| level_monotonic | 1 |
| servo_residual_mv | 0.03047 |
| pre_vbc_max_v | 0.2522 |
| pre_tail_vce_min_v | 1.105 |
| min_tail_vce_min_v | 1.014 |
| min_vbc_max_v | 0.01059 |
| it_min_v | 2.172 |
| vce_max_v | 1.207 |
| vce_min_v | 1.151 |
| vbc_max_v | -0.293 |
| mos_vds_max_v | 0.7635 |
| mos_vgs_max_v | 1.2 |
| mos_vdg_max_v | 1.231 |
| powerup_mos_vdg_max_v | 1.172 |
|---|---|
| 31 -> 32 | 0 / 0 |
| 32 -> 31 | 0 / 0 |
| 31 -> 15 | 0 / 0 |
| 15 -> 16 | 0 / 0 |
| 16 -> 15 | 0 / 0 |
| 15 -> 7 | 0 / 0 |
| 7 -> 8 | 0 / 0 |
| 8 -> 7 | 0 / 0 |
| 7 -> 3 | 0 / 0 |
| 3 -> 4 | 0 / 0 |
| 4 -> 3 | 0 / 0 |
| 3 -> 1 | 0 / 0 |
| 1 -> 2 | 0 / 0 |
| 2 -> 1 | 0 / 0 |
| 1 -> 0 | 0 / 0 |
| 0 -> 63 | 0 / 0 |
| 63 -> 0 | 0 / 0 |

### Earlier runs of this design (for the corners the final run did not reach)
- Stand-alone ngspice of the bench's DC part (models from the kit's corner libraries, same deck up to the transient), uncommitted tree on top of ab65f88, schematic:
  - ss_cold (rcr then 4 kohm; the level does not depend on rcr): level -270.2 mV (code 0) / +260.7 mV (code 63), mean step 8.43 mV, largest 9.35 mV, smallest 6.39 mV, monotonic; preamplifier Vbc at most 0.271 V, preamplifier tail Vce at least 0.873 V, master input tail Vce at least 0.750 V; qref Vce 0.62 V, Vbc +0.24 V (hence rcr 2.5 kohm: the final run reads qref Vce 0.76 V at ss_cold).
  - ff_cold (rcr 2.5 kohm; one servo sweep, upward only): level -251.3 / +242.0 mV, mean step 7.83 mV; code 2 settled with d1 low (the bench fault now handled by the up/down sweeps), so its step figures are not valid; preamplifier Vbc at most 0.244 V, tails' Vce at least 1.13 V; qref Vce 1.22 V.
- `signoff sim benches/blocks.toml blk_lvl_dac --corner tt` with the bench before its servo (rcr then 4 kohm), uncommitted tree on top of ab65f88: steered 725 uA, linear level estimate -268.3 / +259.6 mV, worst one-LSB glitch 1.08 LSB (the LSB there is the node's 4.38 mV step), DNL 0.19 LSB, cascode Vce 1.14 to 1.21 V, Vbc at most -0.29 V, lv MOS Vds at most 0.98 V, drain-to-gate at most 1.255 V.

### Not met / not run at that time
- ss_hot: no DC operating point ("Transient op failed, timestep too small" on the first DC analysis), as in trim_dac's bench; `.options rshunt=1e9` did not help. That ngspice process was stopped once its first DC analysis had failed, so ss_hot has no figure. Next to try: a .nodeset of the slave's outputs, or the transfer from a short transient from ramped supplies.
- LSB: the mean step is 7.8 to 8.7 mV and the end codes' steps reach about 10 mV at tt (the preamplifier's compression): above the 8 mV asked for at the ends. With 6 bits, +-250 mV at every corner leaves no room for it; 7 bits would need the port list and the logic's level code to change.
- The ff_cold range is the smallest (about -251 / +242 mV in the earlier run): +242 mV is just under +250 mV at the top code there.
- No mismatch samples; no noise run. The slicer's clock is held in tracking in this bench: the slicer's own bench (its clock-to-q, the DFE loop) was not rerun with 0.70 mA of level current on its loads.
- The slicer is unchanged, so its figures stand as its notes give them; its bench's +-360 uA trim-plus-level point is below the 0.70 mA this DAC now steers.
- The delivered bench's transient fails at its start at tt ("Timestep too small" at 63 ps, in the clock followers or the bias block's reference), with or without rshunt and with a reset after the servo sweeps; the bench before the servo (plain sources on the summer's legs) ran it. Cause not found in the time: the step figures above come from that earlier bench; the four-corner run of the final bench was not made.

## The error slicer's threshold at every level code, on the error slicer's own preamplifier
The error slicer is now the slicer block with its error instance parameters (a 1.6 mA preamplifier,
300 ohm a side, 120 ohm loads; blocks/slicer.sp): the DAC's 0.70 mA plus the trim's 90 uA (the run
below) stayed under half of its tail, so the threshold was nearly linear in the code; with the 7-bit
trim's 320 uA the two reach about 1.0 to 1.1 mA of its 1.6 mA at their end codes the same way (Figures,
the run at d45b83a, has the thresholds). The block itself is unchanged (the
same 64 units of 10.94 uA, the same reference). The bench's load is that error slicer, and its first
analyses (before the transfer and the steps) sweep the level code 0..63 with the servo on, at the
trim's mid and end codes (64, 0 and 127 of the 7-bit trim now; 32, 0 and 63 of the 6-bit trim in the
older runs below); the servo now holds the master's nodes equal (v(mp) = v(mn), the master tracking),
so each figure is the slicer's own threshold at the summer's output. Figures `thr_trim{64,0,127}_*`
(`thr_trim{32,0,63}_*` in the runs below),
`thr_min_mv`, `thr_max_mv`, `thr_monotonic` (1 when every step of all three sweeps is positive and each
sweep has 64 points), one row `thr trim T code K mV uA` a code, and `op trim T dev N vce_min vce_max
vbc_max` rows for the error slicer's preamplifier and master input devices and the two DACs' cascodes
over each sweep.

Run: stand-alone ngspice of the bench's first part (the deck up to the end of those sweeps, with the
corner's .lib lines from $PDK_ROOT; the signoff run of the whole bench, with its 72 ns transient, was
not made in the time), one core, uncommitted tree on top of fc3e3a3 (blocks/slicer.sp with its instance
parameters), schematic:

| figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| threshold, code 0 / 63 at trim 32, mV | -256.4 / +247.9 | -282.8 / +273.4 | -257.9 / +249.3 | -235.0 / +227.2 |
| threshold, code 0 at trim 0, mV (the lowest) | -290.8 | -314.8 | -287.8 | -272.1 |
| threshold, code 63 at trim 63, mV (the highest) | +281.2 | +304.5 | +278.4 | +263.2 |
| step per code, mean / smallest / largest (trim 32), mV | 8.01 / 6.47 / 8.40 | 8.83 / 6.98 / 9.30 | 8.05 / 6.22 / 8.48 | 7.34 / 5.96 / 7.69 |
| monotonic, all three sweeps | 1 | 1 | 1 | 1 |
| servo residual (master nodes), mV | 0.27 to 0.32 | 0.31 to 0.35 | 0.28 to 0.31 | 0.25 to 0.29 |
| preamplifier pair qp: Vce min..max / Vbc max, V | 0.846..1.084 / 0.042 | 0.772..1.019 / 0.055 | 0.902..1.141 / 0.052 | 0.893..1.123 / 0.031 |
| master input pair qi: Vce / Vbc max, V | 0.928 / -0.132 | 0.841 / -0.132 | 1.008 / -0.142 | 0.984 / -0.130 |
| tails qtp, qti: Vce min / Vbc max, V | 0.967, 1.040 / -0.102 | 0.890, 0.954 / -0.093 | 0.719, 0.776 / +0.214 | 1.074, 1.156 / -0.169 |
| lvl_dac cascodes: Vce min..max / Vbc max, V | 1.122..1.247 / -0.389 | 0.994..1.160 / -0.369 | 1.155..1.270 / -0.350 | 1.223..1.316 / -0.416 |
| trim_dac cascodes: Vce min..max / Vbc max, V | 1.118..1.177 / -0.385 | 0.981..1.053 / -0.357 | 1.151..1.203 / -0.347 | 1.222..1.269 / -0.415 |

The servo's residual is the master's difference it needs to hold the input (its gain is 1000 V/V), so
the figures are 0.5 to 0.9 % short of the true threshold (the residual over the tracking gain, 0.11 to
0.22: 1.5 to 2.8 mV at +-0.3 V).

Reading it (that run, the 90 uA trim): every code's threshold, with the trim at either end code, lies within -315 to +305 mV at
every corner (inside the summer's +-0.35 V, 35 mV or more to spare at ss_hot, the widest), monotonic,
with steps of 6 to 9.4 mV; code 63 at mid trim reaches +227 mV at ff_cold (the narrowest), above the
data levels the training found (180 mV at tt, 213 mV at ss_cold, lvl codes 53 and 57 of the old range).
Before (the data slicer's 0.9 mA preamplifier, the same scratch deck, uncommitted tree on top of
fc3e3a3): +349 / -365 mV at ss_hot at the trim's end codes and steps up to 11.9 mV a code at tt (the
failures log). Every device under 1.4 V of Vce; the only forward base-collector junction is the
preamplifier tail's at ss_cold (+0.21 V, under the 0.3 V asked for).

Whole bench at tt with that load: `signoff sim benches/blocks.toml blk_lvl_dac --corner tt`, one core, 298 s
CPU, the blocks of commit 999cdd8 with this bench (its plot references moved by the three new sweeps),
schematic: it ran through without an error, its transient included (the start that failed before
found its operating point this time): lsb 21.89 uA, DNL 0.19 LSB, INL 0.16 LSB, monotonic, 725 uA
steered; level (servo on the master) -256.4 / +247.9 mV at codes 0 / 63, steps 6.47 to 8.40 mV,
level_bad_codes 0; preamplifier Vbc at most 0.170 V, its tail's Vce at least 0.967 V, the master
input tail's at least 1.040 V, the lowest it node 2.254 V; the DAC's cascodes 1.140 to 1.225 V of Vce,
Vbc at most -0.346 V; worst step glitch 1.08 LSB, settling 2.1 ns; lv MOS drain-to-gate at most
1.255 V (1.173 V at power-up). The other corners of the whole bench were not run in the time.
- ss_hot, the whole bench (`signoff sim benches/blocks.toml blk_lvl_dac --corner ss_hot`, same tree): the
  first sweeps (servo on) ran and gave the figures of the table above (thr_min_mv -314.8, thr_max_mv
  +304.5, monotonic); the next analysis, the tracking gain at code 32 with the servo off, found no
  operating point (gmin and source stepping failed; track_gain printed empty), and the transfer's
  operating point then went to ngspice's transient op, where the run was stopped after 6 minutes. So
  at ss_hot only the servo-on figures exist, as before this load.

## Reference at 350 uA (the lane's start)
- Seen: in the whole lane (ss_hot, the blocks of 9b2d03f, schematic) the DAC's mirror gate vbn rose from 0.06 V at
  12 ns to 0.538 V at 35 ns (0.05 V/ns, then a 3.7 ns tail), so the error slicer's threshold sat 160 mV under its
  value at 14 ns and 58 mV at 21 ns (docs/failures.md, the error slicer's threshold at the lane's start). The 87.5 uA
  reference charges cref (1 pF) and 73 units' gates, and starts only when vb is up (8 to 16 ns in that run: the bias
  block's start, now with its own start-up pair).
- Fix: 32 Iu = 350 uA in the reference: qref Nx=4 (the same current density), rer for 350 uA, rcr the same
  resistor four wide (625 ohm, the same 0.22 V), mpd / mpo w = 160u ng = 16 (the same Vsg), mref 32 units (the same
  Vgs). cref and the unit sources are unchanged. Start-up deck at ss_hot (scratch, outside the repository: bias with
  its start-up pair, this DAC at code 50 into 120 ohm loads, 57 tails of 1 mA on vb, supplies ramped over 1 ns, one
  core): I(it_p) - I(it_n) within 1 % of its value after 35.0 ns (before, old bias), 28.2 ns (old DAC, new bias),
  17.1 ns (175 uA, qref Nx=2), 12.3 ns (350 uA, new bias); 12.9 ns with 175 uA and a quarter of cref (not taken:
  cref holds vbn against the switches' kicks). The lane's deck of 9b2d03f at ss_hot with the new bias and this DAC
  (the first 26 ns): the error slicer's threshold within 4 mV of the model's in every ns from 13 ns.
- Cost: 0.80 mA from vcc at tt (ivcc_max_ua 804) instead of 0.28 mA.
- Block bench, `signoff sim benches/blocks.toml blk_lvl_dac --corner tt` (one core, 285 s CPU, uncommitted tree on
  top of 82b9fa7: this block and the slicer block as it stood in the working tree, schematic): lsb_ua 21.90, dnl
  0.19 LSB, inl 0.16 LSB, monotonic, 725.5 to 725.8 uA steered; threshold (servo on the master) -256.6 / +248.1 mV
  at codes 0 / 63 at mid trim, -290.9 / +281.4 mV at the trim's end codes, steps 6.47 to 8.41 mV, level_bad_codes 0;
  qref Vce 1.006 V, Vbc -0.22 V; preamplifier Vbc at most 0.170 V, its tail's Vce at least 0.967 V; cascodes 1.140
  to 1.225 V of Vce, Vbc at most -0.347 V; worst step glitch 0.95 LSB (1.08 before), settling 1.6 ns (2.1 before);
  lv MOS drain-to-gate at most 1.255 V (1.158 V at power-up).
- The same at ss_cold (302 s CPU, same tree): lsb_ua 20.57, dnl 0.23 LSB, inl 0.19 LSB, monotonic, 673 uA steered;
  threshold -258.4 / +249.8 mV at codes 0 / 63 at mid trim (-257.9 / +249.3 before), -288.3 / +278.9 mV at the
  trim's end codes, steps 6.23 to 8.50 mV, level_bad_codes 0; qref Vce 0.756 V, Vbc +0.101 V; preamplifier Vbc at
  most 0.184 V, its tail's Vce at least 0.719 V; cascodes 1.177 to 1.249 V, Vbc at most -0.308 V; glitch 1.06 LSB,
  settling 2.4 ns; ivcc_max_ua 788.
- The same at ff_cold (342 s CPU, same tree): lsb_ua 22.51, dnl 0.18 LSB, inl 0.15 LSB, monotonic, 749.5 uA
  steered; threshold -232.4 / +224.7 mV at codes 0 / 63 at mid trim (-235.0 / +227.2 before), -269.5 / +260.7 mV at
  the trim's end codes, steps 5.90 to 7.60 mV, level_bad_codes 0; qref Vce 1.221 V, Vbc -0.377 V; preamplifier Vbc
  at most 0.171 V, its tail's Vce at least 1.074 V; cascodes 1.242 to 1.304 V, Vbc at most -0.375 V; lv MOS
  drain-to-gate at most 1.280 V (1.203 V at power-up); glitch 0.91 LSB, settling 1.24 ns; ivcc_max_ua 813.
- The tt, ss_cold and ff_cold runs above had the bias block's trial start-up pair in the tree (commit 646293e, since
  reverted: docs/notes/bias.md); the pair leaves vb's DC the same to 5 digits, so the DC figures stand; the step
  figures start from an operating point, not from the ramp.
- ss_hot, the whole bench with that pair in the tree (758 s CPU): the servo-on sweeps ran (threshold -286.2 /
  +276.7 mV at codes 0 / 63 at mid trim, -318.3 / +307.8 mV at the trim's end codes, steps 7.06 to 9.48 mV,
  monotonic) and the tracking gain now finds its operating point (0.3032; it found none before this change); the
  transfer's DC sweep then failed at code 61 in the bias block's q1, and the later analyses found no operating point
  (the bench exits non-zero). Without the pair (ngspice alone on signoff's run.sp of that run with the bias block as
  committed put into its netlist, one core, 599 s CPU) the whole bench runs through at ss_hot, its first complete
  run there: lsb_ua 21.40, dnl 0.21 LSB, inl 0.17 LSB, monotonic, 709.6 to 709.9 uA steered; threshold -286.3 /
  +276.7 mV at codes 0 / 63 at mid trim (-282.8 / +273.4 before), -318.3 / +307.8 mV at the trim's end codes,
  steps 7.06 to 9.42 mV, level_bad_codes 0, tracking gain 0.303; qref Vce 0.811 V, Vbc -0.115 V; preamplifier Vbc
  at most 0.168 V, its tail's Vce at least 0.890 V; cascodes 1.013 to 1.128 V, Vbc at most -0.325 V; lv MOS Vds at
  most 1.012 V, drain-to-gate at most 1.257 V (1.189 V at power-up); glitch 1.16 LSB, settling 1.9 ns; ivcc_max_ua
  798.
- Start-up deck with the bias block as committed (scratch, outside the repository: bias, this DAC at code 50 into
  120 ohm loads, 57 tails of 1 mA on vb, supplies and reference ramped over 1 ns from all nodes at 0, uic, the kit's
  corner libraries, one core): I(it_p) - I(it_n) within 1 % of its value 16.8 (tt), 19.3 (ss_hot), 18.9 (ss_cold) and
  15.0 ns (ff_cold) after the supplies, against 29.2, 35.0, 31.4 and 24.9 ns with the 87.5 uA reference; within 10 %
  after 15.0, 16.4, 17.2 and 13.7 ns (24.4, 27.0, 26.3, 20.4 before). At ss_hot the current is 41 % of its value at
  12 ns and 86 % at 14 ns: the lane's eye window (from 13 ns) still opens before the level has settled; vb's start is
  what is left.

## The bench's error trim at 160 uA (the 6-bit error trim)
In the run below the bench's trim_dac (x2) had `ifs=160u`, the 6-bit error trim's current; before it
ran at the data slicers' 90 uA, so the trim codes 0 and 63 of the sweeps were narrower than the lane's.
Run: `signoff sim benches/blocks.toml blk_lvl_dac --corner ss_hot` on an export of 9a17efc, one core, 692 s
of CPU, schematic; the whole bench ran through (exit 0):

| figure (ss_hot) | value |
|---|---|
| threshold, code 0 / 63 at trim 32, mV | -286.3 / +276.7 |
| threshold, code 0 at trim 0 (the lowest) / code 63 at trim 63 (the highest), mV | -343.2 / +331.8 |
| step per code, smallest / largest over the three sweeps, mV | 7.06 / 9.54 |
| monotonic, all three sweeps; servo residual | 1; 0.31 to 0.39 mV |
| preamplifier pair Vbc max / tail Vce min, V | 0.172 / 0.890 |
| steps: glitch max / settling max | 1.16 LSB / 1.90 ns |

So at ss_hot the threshold stayed inside the summer's +-0.35 V at every level code with the 160 uA trim at either end.
The other corners were not rerun with the 160 uA trim. The bench now carries the 7-bit trim_dac at
`ifs=320u` (codes 64, 0 and 127); its run is in Figures (the run at d45b83a).
