# slicer

CML master-slave flip-flop of npn13G2 with a trimmed preamplifier, for the half-rate DFE (even,
odd and error slicers), clocked at 5 GHz. Ports: `slicer d_p d_n ck_p ck_n q_p q_n it_p it_n vb vcc vss`
(unchanged).

- Sampling: q takes d at the rising edge of ck (ck_p going above ck_n), non-inverting
  (d_p > d_n gives q_p > q_n), a clock-to-q later, and holds it one clock period. The master
  tracks while ck_p < ck_n and regenerates/holds while ck_p > ck_n; the slave is transparent
  while ck_p > ck_n.
- Preamplifier (always on): a degenerated pair (292 ohm a side, 0.9 mA tail) into 200 ohm loads.
  Its two output nodes are the ports it_p and it_n themselves (no 0 V ammeters): the trim and
  level DACs sink there, so the threshold is set in this stage.
- Master: 124 ohm loads; an undegenerated input pair on it_p/it_n with a 0.25 mA tail (always on)
  acts as a limiter: whatever the input and the trim, it can pull no more than 0.25 mA against the
  held state; a cross-coupled hold pair (Nx=4, for its self-heating: see Thermal memory) whose 2.0 mA tail a clock pair switches in while
  ck is high and dumps into vcc (through a diode-connected npn13G2) while ck is low. The hold tail
  is eight times the only current that opposes it (the rule "hold tail at least twice the input
  tail plus the trim that reaches the master" with margin; at 125 C the hold pair's usable strength
  is only about 0.3 of its tail).
- Slave: 320 ohm loads, 0.9 mA. Clock followers (Nx=2, 9.8 kohm) shared by both latches.
  2 fF cap_cmim from q_p to mp and q_n to mn cancel the slave data pair's Cbc.
- Levels: every port level A; q swings from vcc to about vcc - 0.3 V per side; it_p/it_n from
  vcc to about vcc - 0.25 V (the preamplifier's 0.9 mA plus up to 0.37 mA of trim and level).
- Trim: it_p lowers it_p, it_n lowers it_n; q = 1 when d_p - d_n > Vth, Vth rising with
  I(it_p) - I(it_n). Near zero the slope is rdg + 2 Vt / 0.9 mA (the table's th_mv_per_ua is the
  mean over +-300 uA); the range is as wide as before this stage existed (+-116 mV at tt for
  +-300 uA before, see the table for now). For trim_dac and lvl_dac: V per uA = th_mv_per_ua below,
  per corner; the largest one-sided trim-plus-level current the input stage is sized for is
  0.37 mA (the preamplifier's 0.9 mA tail balances it with margin).
- Current: about 4.4 mA at tt from vcc (3.4 mA before), the DACs' currents on top.

## Error slicer (instance parameters)
The dfe's error slicer (xslx) is this block with `rdg=300 rlp=120 rep=108 ntp=2 wlp=8`: only its preamplifier
differs (the master, the hold pair, the slave and the followers are the data slicer's, so the hold
property is the same). Its tail is 1.6 mA (Nx=2), 300 ohm a side of degeneration, 120 ohm loads 8 um wide (wlp; the data slicers' are
2 um): at 2 um the 0.66 um long loads' mismatch, times their 1 to 1.5 mA, reached the pads at up to 74 mV through this
slicer's small gain (docs/failures.md, "Offset calibration at the slow corners: attempt 1"). The slicer bench
(benches/blocks/slicer.sp) was run again with the 8 um loads and the 7-bit error trim (trim_dac ifs=320u) at the four
corners (Figures, the run at d45b83a, below); the error-slicer figures of this section are from that run and from the
lvl_dac bench's run at the same commit (the lvl_dac note, Figures).
- Why: lvl_dac steers 0.70 mA and the error slicer's trim_dac 90 uA into the preamplifier's loads, up to
  about 0.82 mA of difference (ff_cold, both at their end codes the same way). The 0.9 mA preamplifier
  balanced that with one side nearly off: at ss_hot its threshold reached +349 / -365 mV at the trim's
  end codes, the steps grew to 12 mV a code at the ends, and the gain near the threshold fell where
  the sign-sign LMS puts the level. With 1.6 mA the weak side keeps 0.39 mA or more, and the threshold
  (rdg * I plus a small Vt term) is nearly linear in the code.
- With the 7-bit error trim (320 uA) the level and the trim at their end codes the same way put about
  1.0 to 1.1 mA of difference on the loads (the slicer bench's sink table: 1041 / 38 uA at tt, 1140 / 44 uA
  at ff_cold), more than the 0.82 mA this stage was sized for.
- Range (lvl_dac bench, real DACs, the run at d45b83a): over every level code with the 7-bit trim at
  either end code -381 / +370 mV at tt, -402 / +390 mV at ss_hot, -365 / +354 mV at ss_cold, -367 / +357 mV
  at ff_cold: beyond the summer's +-0.35 V at every corner. Not met: the block's header says about +-0.32 V
  at every corner. At mid trim (code 64) code 0 / 63 give -257 / +248 mV at tt and -233 / +225 mV at
  ff_cold; 5.9 to 9.7 mV a code, monotonic in every sweep.
- Trim on the error slicer (lvl_dac bench, level code 32): the trim's codes 0 / 127 move the threshold by
  -120 / +118 mV at tt, -111 / +110 mV at ss_hot, -105 / +103 mV at ss_cold, -130 / +128 mV at ff_cold.
- Gain: the tracking gain (input to master) is 0.16 at tt and 0.11 at ss_hot, the same at the level
  near the data level as at mid (0.161 / 0.163 at tt), against 0.25 / 0.17 for a data slicer: the
  preamplifier's gain is rlp / (rdg + re), and rlp is held to 120 ohm by the headroom (the loads carry
  the tail plus both DACs, up to about 2.6 mA on one side at the data's extremes).
- Input capacitance (one leg, differential drive at 5 GHz, the slicer bench): 3.61 fF at tt, 4.25 fF at
  ss_hot, against 4.07 / 4.71 fF for a data slicer (the larger degeneration more than cancels the
  larger current). The even summer carries the even slicer and the error slicer; the odd summer carries
  the odd slicer and an epre_dummy (the error slicer's input stage as a dummy load, 1.6 mA, outputs on
  their own loads to vcc): 3.59 fF at tt, 4.21 fF at ss_hot, within 0.04 fF of the error slicer's.
- Current from vcc: 0.64 mA more than a data slicer at tt (5.06 against 4.42 mA, the slicer bench's
  idd_err_ma and idd_ma, the DACs' currents out), plus 1.50 mA for the dummy (epre_dummy_ivcc_ma): about
  2.1 mA more for the lane at tt, about 0.54 pJ/bit at 10 Gb/s and 2.5 V.

## Figures (schematic, ngspice): the run at d45b83a

Command: `signoff sim benches/blocks.toml blk_slicer --corner tt,ss_hot,ss_cold,ff_cold -j 4 --out <run folder>`
at commit d45b83a (the slicer bench and the blocks as committed at 0f9b196; d45b83a changed only the ugbuf
bench), schematic: the error slicer with wlp=8 and its sinks at the 7-bit trims' currents (the bench's header),
the hold pair Nx=4. The four corners ran side by side, one core each, beside the lvl_dac bench's four (eight
processes on eight cores): 362 s (tt), 810 s (ss_hot), 1026 s (ss_cold), 1112 s (ff_cold) of wall, CPU about
the same; every run exited clean. The tables were copied from the runs' logs by a small script outside the
repository.

| figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| wrong / decisions, a0 (trim 64), +-0.35 V | 0 / 13 | 0 / 13 | 0 / 13 | 0 / 13 |
| wrong / decisions, trim 127 (ap) / trim 0 (an) | 0 / 13, 0 / 13 | 0 / 13, 0 / 13 | 0 / 13, 0 / 13 | 0 / 13, 0 / 13 |
| wrong / decisions, error slicer level 63 + trim 127 (ep) | 7 / 13 | 7 / 13 | 7 / 13 | 7 / 13 |
| wrong / decisions, error slicer level 0 + trim 0 (en) | 6 / 13 | 6 / 13 | 6 / 13 | 6 / 13 |
| wrong / decisions, error slicer at its code-56 threshold +-20 mV (ez) | 0 / 13 | 0 / 13 | 0 / 13 | 0 / 13 |
| wrong / decisions, +-10 mV (m) | 0 / 13 | 0 / 13 | 0 / 13 | 0 / 13 |
| error slicer threshold at ep / en / ez currents, mV | 371.8 / -382.2 / 190.7 | 397.2 / -409.1 / 214.6 | 355.5 / -365.5 / 191.9 | 357.0 / -367.2 / 172.2 |
| tracking gain, error slicer at ez / at mid codes | 0.161 / 0.163 | 0.114 / 0.116 | 0.219 / 0.220 | 0.211 / 0.213 |
| tracking gain, data slicer | 0.246 | 0.171 | 0.334 | 0.324 |
| input capacitance a leg, data / error slicer / epre_dummy, fF | 4.07 / 3.61 / 3.59 | 4.71 / 4.25 / 4.21 | 4.19 / 3.69 / 3.68 | 3.55 / 3.12 / 3.11 |
| smallest input resolved (data slicer), mV | 0.05 | 0.50 | 0.20 | 0.20 |
| clock-to-q max: +-0.35 V (a0) / 10 mV (m), ps | 19.6 / 25.2 | 28.1 / 40.1 | 20.8 / 25.0 | 14.5 / 17.4 |
| clock-to-q max: error slicer ez (20 mV), ps | 26.6 | 41.7 | 26.6 | 19.0 |
| other summer settled (90 %) / setup / DFE loop, ps | 44.9 / -5.0 / 39.9 | 72.6 / -7.5 / 65.1 | 44.7 / -5.0 / 39.7 | 31.5 / -5.0 / 26.5 |
| q swing a side, data / error slicer, mV | 302 / 296 | 288 / 281 | 341 / 333 | 294 / 289 |
| idd from vcc, data / error slicer (sinks out), mA | 4.42 / 5.06 | 4.00 / 4.57 | 4.54 / 5.22 | 4.66 / 5.35 |
| error slicer minus data slicer / epre_dummy, mA | 0.64 / 1.50 | 0.56 / 1.27 | 0.68 / 1.58 | 0.68 / 1.63 |
| Vce max / min (a0, ep, en, ez), V | 1.213 / 0.395 | 1.131 / 0.310 | 1.275 / 0.301 | 1.266 / 0.466 |
| Vbc max, switching devices / tails, V | 0.297 / 0.269 | 0.287 / 0.130 | 0.340 / 0.613 | 0.293 / 0.304 |
| error slicer: Vce max / min, Vbc max, V | 1.213 / 0.395 / 0.297 | 1.131 / 0.310 / 0.287 | 1.275 / 0.302 / 0.613 | 1.266 / 0.466 / 0.304 |
| data slicer threshold at +-300 uA, mV | +-115.1 | +-137.9 | +-120.8 | +-97.9 |
| data slicer threshold per uA, mV/uA | 0.384 | 0.460 | 0.403 | 0.326 |
| vb, V | 1.033 | 0.958 | 1.126 | 1.070 |
| measurement failures (meas_fails) | 26 | 26 | 26 | 26 |

Error slicer's op table (ep, en, ez over the transient from 0.5 ns on, the worst of the three), Vce
min..max / Vbc max, V:

| device | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| qf_p | 0.763..1.079 / 0.018 | 0.679..0.967 / 0.013 | 0.828..1.142 / 0.017 | 0.819..1.143 / 0.016 |
| qf_n | 0.776..1.079 / 0.018 | 0.693..0.966 / 0.018 | 0.842..1.141 / 0.019 | 0.839..1.143 / 0.011 |
| qp_p | 0.687..1.206 / 0.205 | 0.622..1.125 / 0.203 | 0.742..1.268 / 0.217 | 0.728..1.257 / 0.202 |
| qp_n | 0.694..1.213 / 0.202 | 0.627..1.131 / 0.200 | 0.748..1.275 / 0.213 | 0.736..1.266 / 0.198 |
| qi_p | 0.567..0.984 / 0.251 | 0.493..0.888 / 0.243 | 0.605..1.069 / 0.281 | 0.619..1.038 / 0.250 |
| qi_n | 0.571..0.985 / 0.248 | 0.496..0.888 / 0.240 | 0.609..1.071 / 0.278 | 0.623..1.040 / 0.247 |
| qh_p | 0.557..0.859 / 0.293 | 0.492..0.781 / 0.283 | 0.584..0.927 / 0.332 | 0.611..0.907 / 0.285 |
| qh_n | 0.558..0.859 / 0.292 | 0.492..0.781 / 0.283 | 0.584..0.927 / 0.332 | 0.611..0.907 / 0.285 |
| qm_h | 0.667..1.061 / 0.183 | 0.598..0.971 / 0.176 | 0.717..1.098 / 0.199 | 0.714..1.115 / 0.183 |
| qm_d | 0.742..1.072 / 0.104 | 0.651..0.963 / 0.122 | 0.807..1.112 / 0.104 | 0.812..1.129 / 0.081 |
| qdd | 0.650..0.882 / 0.000 | 0.574..0.815 / 0.000 | 0.739..0.949 / 0.000 | 0.709..0.921 / 0.000 |
| qs_p | 0.395..0.951 / 0.297 | 0.310..0.852 / 0.287 | 0.447..1.027 / 0.339 | 0.466..1.003 / 0.293 |
| qs_n | 0.396..0.952 / 0.296 | 0.311..0.851 / 0.282 | 0.448..1.031 / 0.340 | 0.467..1.007 / 0.293 |
| qk_p | 0.399..0.876 / 0.294 | 0.321..0.804 / 0.282 | 0.451..0.947 / 0.335 | 0.466..0.919 / 0.288 |
| qk_n | 0.398..0.876 / 0.294 | 0.321..0.803 / 0.282 | 0.451..0.946 / 0.335 | 0.466..0.919 / 0.288 |
| qs_t | 0.638..1.054 / 0.204 | 0.562..0.954 / 0.201 | 0.689..1.093 / 0.220 | 0.690..1.113 / 0.202 |
| qs_h | 0.735..1.049 / 0.107 | 0.631..0.941 / 0.131 | 0.800..1.092 / 0.106 | 0.804..1.116 / 0.084 |
| qtp | 0.981..0.988 / -0.118 | 0.937..0.945 / -0.146 | 0.733..0.737 / 0.199 | 1.077..1.083 / -0.172 |
| qti | 1.041..1.144 / -0.224 | 0.990..1.084 / -0.257 | 0.776..0.883 / 0.108 | 1.149..1.257 / -0.280 |
| qtm | 0.579..0.702 / 0.268 | 0.643..0.736 / 0.128 | 0.302..0.421 / 0.613 | 0.588..0.734 / 0.304 |
| qts | 0.610..0.734 / 0.262 | 0.681..0.776 / 0.118 | 0.334..0.455 / 0.608 | 0.613..0.759 / 0.301 |

Reading it:
- Not met, ep and en, at every corner: with level 63 and the trim at 127 (ep) or both at 0 (en) the error
  slicer's threshold at the sinks' currents is +372 / -382 mV at tt (+397 / -409 mV at ss_hot), beyond the
  pattern's +-0.35 V, so q keeps one sign: the 7 (ep) and 6 (en) decisions of the other sign are wrong, and
  the 26 clock-to-q measurements of these two cases find no crossing (meas_fails 26; the bench's
  ck_to_q_level_max_ps and hold_diff_min_mv read these two cases and are not figures in this run). The
  older run below (6-bit trim at 90 uA, 2 um loads) had +282 / -292 mV there and every decision right. So
  this run does not check the error slicer's hold at its largest level plus trim; ez (level 56, trim 64, the
  input 20 mV either side of its threshold, the next opposite bit mid-hold) is right in every decision at
  every corner. The design was not changed here.
- Every data-slicer case (a0, ap, an, m) is right at every corner; the DFE loop is 65 ps at ss_hot,
  within the 100 ps.
- Against the older run (2 um loads, hold pair Nx=2) and the Nx=4 column of Thermal memory (2 um loads,
  Nx=4): the error slicer's ez clock-to-q is 26.6 / 41.7 / 26.6 / 19.0 ps against 26.6 / 41.2 / 26.2 /
  19.2 ps there; its tracking gain and input capacitance moved by at most 0.007 and 0.05 fF.
- Not met at ss_cold, for every slicer (the master and slave are unchanged): the hold pair (qh, 0.332 V),
  the slave's pairs (qk 0.335 V, qs 0.340 V) of forward Vbc, over the 0.3 V asked, and the clocked stacks'
  tails (qtm, qts) 0.61 V forward at the clock's crossing; ff_cold's tails 0.30 V.
- The error slicer's own devices (qp, qtp) stay under 1.28 V of Vce with at most 0.22 V of forward Vbc
  (qp at ss_cold) and 0.20 V (qtp at ss_cold).
- Thermal memory (the bench's second transient, this run): tracking shift 2.34 / 1.94 / 2.36 / 2.64 mV after
  3 ns and 8.10 / 6.76 / 8.18 / 9.14 mV after 20 ns; clocked shift 5.2 mV after 3 ns at every corner and
  14.0 / 14.0 / 14.0 / 15.7 mV after 20 ns (one ramp step is 1.74 mV); thermal_meas_fails 0.

## Older run (history): the bench with the error slicer at 2 um loads

These tables are an older run, before the 8 um loads and the 7-bit trims: of the hold pair at Nx=2 (the
hold pair is Nx=4 now; Thermal memory, below, has what that changed) and of the 6-bit trims (trim codes
32 / 63 / 0).

Command: `signoff sim benches/blocks.toml blk_slicer --corner C --out RUNFOLDER` for each of tt, ss_hot,
ss_cold and ff_cold, one core, on the blocks and bench of commit 0b1e209 (after it only the deck's header comments and two
.include lines of blocks it no longer instantiates changed; parents/dfe.sp does not enter this bench). The tables were copied from the four
corners' logs by a small script outside the repository. CPU: 165 s (tt), 245 s (ss_hot), 425 s (ss_cold),
336 s (ff_cold).

Bench changes since the table further below: the slicers under test take vb from the real bias block
(vb 1.126 V at ss_cold against the stand-in's 1.105 V); the trim and level sinks carry the real DACs'
currents at the corner for each case's codes (the bench's header has the table: up to 856 / 41 uA
for level 63 plus trim 63 at ff_cold, where the old bench had 369 / 0 uA); the error slicer's cases
(ep, en: level and trim both at their end codes; ez: level 56, trim 32, the input 20 mV either side of
its own DC threshold) use the error instance parameters and load the error path's first cml_latch with
33 fF of wire; the error slicer's op table, the input capacitance (AC) and the error slicer's
thresholds at the cases' currents (DC, servo on its master) were added.

| figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| wrong / decisions, a0 (trim 32), +-0.35 V | 0 / 13 | 0 / 13 | 0 / 13 | 0 / 13 |
| wrong / decisions, trim 63 (ap) | 0 / 13 | 0 / 13 | 0 / 13 | 0 / 13 |
| wrong / decisions, trim 0 (an) | 0 / 13 | 0 / 13 | 0 / 13 | 0 / 13 |
| wrong / decisions, error slicer level 63 + trim 63 (ep) | 0 / 13 | 0 / 13 | 0 / 13 | 0 / 13 |
| wrong / decisions, error slicer level 0 + trim 0 (en) | 0 / 13 | 0 / 13 | 0 / 13 | 0 / 13 |
| wrong / decisions, error slicer at its code-56 threshold +-20 mV (ez) | 0 / 13 | 0 / 13 | 0 / 13 | 0 / 13 |
| wrong / decisions, +-10 mV (m) | 0 / 13 | 0 / 13 | 0 / 13 | 0 / 13 |
| error slicer threshold at ep / en / ez currents, mV | 282.3 / -291.7 / 192.1 | 308.9 / -319.3 / 213.4 | 278.8 / -288.3 / 193.0 | 263.4 / -272.6 / 175.7 |
| tracking gain, error slicer at ez / at mid codes | 0.160 / 0.162 | 0.109 / 0.111 | 0.216 / 0.218 | 0.218 / 0.220 |
| tracking gain, data slicer | 0.246 | 0.173 | 0.335 | 0.325 |
| input capacitance a leg, data / error slicer / epre_dummy, fF | 4.06 / 3.60 / 3.59 | 4.71 / 4.20 / 4.17 | 4.18 / 3.68 / 3.67 | 3.55 / 3.14 / 3.13 |
| smallest input resolved (data slicer), mV | 0.20 | 0.50 | 0.20 | 0.50 |
| clock-to-q max: +-0.35 V (a0) / 10 mV (m), ps | 19.0 / 23.9 | 27.0 / 38.1 | 20.2 / 24.2 | 14.0 / 16.5 |
| clock-to-q max: error slicer ep/en / ez (20 mV), ps | 23.8 / 25.3 | 41.9 / 39.7 | 24.2 / 25.7 | 16.9 / 18.1 |
| other summer settled (90 %) / setup / DFE loop, ps | 43.0 / -7.5 / 35.5 | 72.4 / -7.5 / 64.9 | 42.6 / -7.5 / 35.1 | 29.6 / -5.0 / 24.6 |
| q swing a side, data / error slicer, mV | 302 / 295 | 287 / 282 | 340 / 333 | 294 / 289 |
| master held difference, least (ep, en), mV | 227 | 220 | 261 | 222 |
| idd from vcc, data / error slicer (sinks out), mA | 4.42 / 5.06 | 4.03 / 4.59 | 4.55 / 5.23 | 4.66 / 5.35 |
| error slicer minus data slicer, mA | 0.65 | 0.57 | 0.68 | 0.68 |
| Vce max / min (a0, ep, en, ez), V | 1.211 / 0.399 | 1.131 / 0.316 | 1.271 / 0.301 | 1.273 / 0.469 |
| Vbc max, switching devices / tails, V | 0.293 / 0.270 | 0.280 / 0.133 | 0.329 / 0.614 | 0.293 / 0.305 |
| error slicer: Vce max / min, Vbc max, V | 1.211 / 0.399 / 0.292 | 1.131 / 0.316 / 0.277 | 1.271 / 0.301 / 0.613 | 1.262 / 0.469 / 0.304 |
| data slicer threshold per uA, mV/uA | 0.384 | 0.459 | 0.403 | 0.326 |
| vb, V | 1.034 | 0.960 | 1.126 | 1.070 |
| measurement failures | 0 | 0 | 0 | 0 |

Error slicer's op table (ep, en, ez over the transient from 0.5 ns on, the worst of the three):
Vce min..max / Vbc max, V:

| device | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| qf_p | 0.758..1.079 / 0.019 | 0.678..0.964 / 0.015 | 0.825..1.139 / 0.018 | 0.813..1.143 / 0.018 |
| qf_n | 0.776..1.079 / 0.018 | 0.693..0.966 / 0.018 | 0.842..1.140 / 0.018 | 0.839..1.143 / 0.011 |
| qp_p | 0.717..1.204 / 0.175 | 0.660..1.125 / 0.165 | 0.770..1.265 / 0.189 | 0.751..1.254 / 0.179 |
| qp_n | 0.724..1.211 / 0.172 | 0.665..1.131 / 0.162 | 0.776..1.271 / 0.186 | 0.758..1.262 / 0.176 |
| qi_p | 0.566..0.953 / 0.252 | 0.497..0.853 / 0.237 | 0.608..1.037 / 0.277 | 0.613..1.011 / 0.257 |
| qi_n | 0.569..0.953 / 0.249 | 0.500..0.854 / 0.235 | 0.612..1.037 / 0.274 | 0.618..1.011 / 0.253 |
| qh_p | 0.595..0.899 / 0.292 | 0.542..0.827 / 0.277 | 0.627..0.969 / 0.329 | 0.633..0.939 / 0.292 |
| qh_n | 0.595..0.899 / 0.292 | 0.542..0.827 / 0.277 | 0.627..0.969 / 0.329 | 0.633..0.940 / 0.292 |
| qm_h | 0.637..1.055 / 0.213 | 0.561..0.954 / 0.213 | 0.692..1.092 / 0.224 | 0.700..1.115 / 0.199 |
| qm_d | 0.743..1.072 / 0.104 | 0.650..0.963 / 0.122 | 0.808..1.112 / 0.103 | 0.812..1.129 / 0.081 |
| qdd | 0.650..0.882 / 0.000 | 0.574..0.815 / 0.000 | 0.740..0.949 / 0.000 | 0.709..0.921 / 0.000 |
| qs_p | 0.399..0.945 / 0.275 | 0.317..0.845 / 0.263 | 0.453..1.017 / 0.310 | 0.469..0.994 / 0.273 |
| qs_n | 0.399..0.946 / 0.278 | 0.316..0.848 / 0.264 | 0.453..1.019 / 0.311 | 0.469..0.995 / 0.275 |
| qk_p | 0.410..0.876 / 0.286 | 0.338..0.804 / 0.275 | 0.460..0.944 / 0.328 | 0.475..0.919 / 0.282 |
| qk_n | 0.410..0.876 / 0.283 | 0.336..0.804 / 0.274 | 0.459..0.943 / 0.324 | 0.475..0.919 / 0.277 |
| qs_t | 0.637..1.051 / 0.205 | 0.561..0.948 / 0.201 | 0.693..1.089 / 0.217 | 0.701..1.111 / 0.193 |
| qs_h | 0.731..1.038 / 0.111 | 0.624..0.927 / 0.138 | 0.796..1.085 / 0.112 | 0.802..1.107 / 0.087 |
| qtp | 0.981..0.988 / -0.118 | 0.934..0.942 / -0.143 | 0.733..0.737 / 0.199 | 1.077..1.083 / -0.172 |
| qti | 1.056..1.141 / -0.239 | 1.006..1.080 / -0.273 | 0.790..0.880 / 0.095 | 1.159..1.254 / -0.291 |
| qtm | 0.577..0.706 / 0.269 | 0.641..0.736 / 0.131 | 0.301..0.424 / 0.613 | 0.588..0.739 / 0.304 |
| qts | 0.608..0.738 / 0.263 | 0.679..0.776 / 0.121 | 0.333..0.458 / 0.608 | 0.612..0.765 / 0.301 |

Reading it:
- Every decision right in every case at every corner, the error slicer's included: at level 63 and
  trim 63 (threshold +309 mV at ss_hot) and level 0 and trim 0 (-319 mV) against the +-0.35 V
  pattern, and 20 mV either side of its threshold at level 56 (ez) with the next, opposite bit
  arriving mid-hold. The hold is the data slicer's: the master and slave are the same devices.
- The error slicer's thresholds here come from bench sinks (the bench's header); on the real DACs
  at every level code they are in docs/notes/lvl_dac.md (-315 to +305 mV at ss_hot, monotonic).
- The error slicer's own devices (qp, qtp) stay under 1.28 V of Vce with at most 0.19 V of forward
  Vbc (qp) and 0.20 V (qtp at ss_cold).
- Not met at ss_cold, for every slicer (the master and slave are unchanged): the hold pair (qh) 0.329
  V and the slave's pairs (qk 0.328 V, qs 0.311 V) of forward Vbc, over the 0.3 V asked, and the
  clocked stacks' tails (qtm, qts) 0.61 V forward at the clock's crossing (0.59 V in the table below,
  with the stand-in's lower vb); ff_cold's tails 0.30 V. With the real bias block's vb at ss_cold the
  tails carry more than with the old stand-in, and the held swings (the hold pair's Vbc) grow with
  them: q swings 340 mV a side at ss_cold (314 mV before). Not fixed here (it is the data slicers'
  master and slave: a smaller rlm and rls would change the hold margin and the DFE loop of all three).

## Older run (history): the data slicer

Command: `signoff sim benches/blocks.toml blk_slicer --corner tt,ss_hot,ss_cold,ff_cold -j 1`
(pinned to one core), on the uncommitted tree on top of c8d8db9 (the loads dfe_sum, cml_latch and
cml_demux2 as they stood in that tree, with dfe_sum's new feedback followers).

Bench (benches/blocks/slicer.sp): 5 GHz clock from 25 ohm legs, 20 ps edges; data through 300 ohm
legs at common mode vcc - 0.25 V, 25 ps edges; each slicer loaded by a real dfe_sum feedback input
(1.5 mA tap), a real cml_demux2 and 15 fF of estimated wire per q net; ideal sinks stand in for
trim_dac and lvl_dac at their worst-corner full scale (63 uA, 306 + 63 = 369 uA) with their output
capacitance. The half-rate pattern is the 10 Gb/s stream 1 0 0 1 repeated: every sampled bit is
followed, half-way through its hold, by its opposite. 13 decisions a case (k = 2 .. 14), read at
130 ps after the clock's crossing, right only with the right sign and at least 0.15 V of q_p - q_n.

The table was copied from the four corners' logs of that one run (build folder spec/blk_slicer/CORNER/run.log)
by a small script that is not in the repository.

| figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| wrong / decisions, a0 (trim mid), +-0.35 V | 0 / 13 | 0 / 13 | 0 / 13 | 0 / 13 |
| wrong / decisions, trim + (63 uA on it_p) | 0 / 13 | 0 / 13 | 0 / 13 | 0 / 13 |
| wrong / decisions, trim - (63 uA on it_n) | 0 / 13 | 0 / 13 | 0 / 13 | 0 / 13 |
| wrong / decisions, level + (369 uA on it_p) | 0 / 13 | 0 / 13 | 0 / 13 | 0 / 13 |
| wrong / decisions, level - (369 uA on it_n) | 0 / 13 | 0 / 13 | 0 / 13 | 0 / 13 |
| wrong / decisions, +-10 mV | 0 / 13 | 0 / 13 | 0 / 13 | 0 / 13 |
| smallest input resolved right, mV | 0.2 | 0.5 | 0.05 | 0.5 |
| clock-to-q at 10 mV, max (min), ps | 23.9 (23.5) | 39.6 (39.1) | 24.5 (24.2) | 16.2 (15.9) |
| clock-to-q at +-0.35 V, max (min), ps | 19.0 (19.0) | 27.6 (27.5) | 20.3 (20.2) | 14.0 (14.0) |
| clock-to-q, level + case, max, ps | 19.1 | 28.8 | 20.3 | 14.0 |
| other summer settled (90 %), ps | 41.8 | 75.4 | 42.7 | 27.0 |
| setup, ps | -7.5 | -7.5 | -7.5 | -5.0 |
| DFE loop (settle + setup), ps (<= 100) | 34.3 | 67.9 | 35.2 | 22.0 |
| q swing per side, mV | 303 | 260 | 314 | 330 |
| master held difference, with the input / least against it (level cases), mV | 294 / 229 | 253 / 199 | 304 / 240 | 326 / 250 |
| idd from vcc (trim sinks excluded), mA | 4.43 | 3.66 | 4.19 | 5.21 |
| Vce max / min, V | 1.181 / 0.401 | 1.158 / 0.342 | 1.254 / 0.321 | 1.249 / 0.438 |
| tails' Vce min, V | 0.576 | 0.662 | 0.321 | 0.562 |
| worst Vbc, switching devices / tails, V | 0.294 / 0.271 | 0.254 / 0.104 | 0.304 / 0.590 | 0.326 / 0.334 |
| threshold at 0 uA, mV | 0.01 | 0.01 | 0.01 | 0.01 |
| threshold at +300 / -300 uA, mV | 115.0 / -115.0 | 141.4 / -141.4 | 122.2 / -122.2 | 96.1 / -96.0 |
| threshold at +60 uA, mV | 22.7 | 27.8 | 24.2 | 19.0 |
| threshold at +360 / -360 uA, mV | 138.5 / -138.5 | 171.1 / -171.0 | 147.0 / -147.0 | 115.5 / -115.5 |
| threshold per uA (mean over +-300 uA), mV/uA | 0.383 | 0.471 | 0.407 | 0.320 |
| tracking gain (d to master) | 0.247 | 0.156 | 0.312 | 0.361 |
| vb, V | 1.034 | 0.937 | 1.105 | 1.096 |
| measurement failures | 0 | 0 | 0 | 0 |

Reading the table:
- Every decision right in every case at every corner: the hold survives the next bit at +-0.35 V
  with the trim at full scale either way and with the error slicer's full level plus trim either
  way, and at +-10 mV.
- DFE loop: 68 ps at ss_hot (clock-to-q at 10 mV 39.6 ps inside the 75 ps to the other summer's
  90 % point, then -7.5 ps of setup), within the 100 ps.
- Vce: at most 1.25 V (ss_cold, ff_cold), under 1.4 V. Vbc: the switching devices reach 0.30 V at
  ss_cold (the hold pair, at the master's largest held difference) and 0.33 V at ff_cold; the
  tails of the two clocked stacks reach 0.59 V forward (Vce 0.32 V) at ss_cold at the clock's
  crossing: with vcc at 2.375 V, a clock pair one Vbe under the clock and a tail base at vb (1.1 V)
  the stack leaves no more (the old design and cml_latch are the same there); not met for the tails,
  and said so.
- Trim, for trim_dac and lvl_dac: the threshold moves by the table's mV per uA (mean slope over
  +-300 uA): 0.38 at tt, 0.47 at ss_hot, 0.41 at ss_cold, 0.32 at ff_cold; +-300 uA gives
  +-115 mV at tt (+-116.7 mV before), +-96 mV at ff_cold (+-98.8 mV before).

Cases: a0 trim at mid; trim + / - = trim_dac full scale (63 uA) on it_p / it_n; level + / - =
the error slicer with lvl_dac's full level plus full trim on one side (369 uA on it_p / it_n,
about +-140 to +-180 mV of threshold); all at +-0.35 V. 10 mV: the same pattern at +-10 mV.
Smallest input: decisions at falling amplitudes (10, 7, 5, 3, 2, 1.5, 1, 0.7, 0.5, 0.3, 0.2, 0.1,
0.05 mV, signs alternating); the figure is the smallest amplitude at and above which every decision
was right. Clock-to-q: from the clock's crossing at the slicer's pins to q_p - q_n crossing zero.
Summer settling: the other path's dfe_sum output within 10 % of its step, from the clock's
crossing (the larger of the +-0.35 V and the 10 mV case). Setup: a 0.2 V step to +-0.1 V whose
25 ps edge ends delta before the clock's crossing, delta stepped by 5 ps; the smallest delta from
which on every decision is right (negative: the input may still move at the crossing). Loop =
summer settling + setup, to be within 100 ps (the other master samples 100 ps after this clock
edge). Vce, Vbc: every npn13G2 of the mid, level + and level - slicers from 0.5 ns on; "tails" are
the four current-source devices on vb, whose collectors sit under a stack; Vbc positive = forward.
Thresholds: slicers with the clock held low (master tracking) on short triangles of input about
each threshold, the mean of the rising and falling crossings (checked at tt against a DC sweep:
within 1 mV at +300 uA).

## Design failures
- Hold lost to the next bit (design review of the first lane): the master's always-on input pair
  (0.9 mA) and up to 0.36 mA of trim and level in the master's loads overpowered the 1.3 mA hold
  pair when the next 10 Gb/s bit, opposite, arrived mid-hold. Fix: see the failures log; the
  trim moved into a preamplifier and the master's input pair became a 0.25 mA limiter.
- First try of the fix, a larger hold tail only (2.1 mA, 95 ohm loads, Nx=1 hold pair, trim
  still in the master): the held state was lost at tt against the input alone (0.6 mA); a DC
  hold test (clock held high, opposing current swept) showed the hold pair at 2 mA holding only
  0.2 to 0.5 mA at ss_hot, far below the ideal tanh estimate, because the held difference must
  stay under 0.3 V (the hold pair's Vbc) and Vt is 30 % larger at 125 C.
- The master input tail first had its collector one Vbe under level A: 1.46 V of Vce at tt.
  Fix: 1.2 kohm in its collector (0.3 V).
- Bench: the unbuffered diode reference for vb was starved by nine slicers' base currents (vb
  0.994 V instead of 1.03 V at tt); now buffered. A nested DC sweep of the whole deck stalled at
  ss_hot in gmin stepping, and a slow triangle read 8 mV of thermal history as offset: the
  thresholds now come from short triangles in the transient. Six tracking slicers on one 300 ohm
  source shifted each other's inputs by their base currents: each has its own legs.

- Error slicer (this session): the level DAC's 0.70 mA plus the trim's 90 uA against the 0.9 mA
  preamplifier put its threshold at +349 / -365 mV at ss_hot at the codes' ends (steps up to 12 mV a
  code); the error instance now has a 1.6 mA preamplifier (the failures log). The slicer bench with
  the real trim and level DACs on the slicers' nodes found no DC operating point at tt: the bench keeps
  sinks at the real DACs' currents of the corner, and the threshold on the real DACs at every level code
  is the lvl_dac bench's.

Not run: mismatch samples (the offset rows; the error slicer's own offset with its larger
preamplifier is not measured here), the real trim_dac / lvl_dac on the slicer bench's nodes (bench
sinks at their currents stand in; the real DACs are on the error slicer in the lvl_dac bench), a PRBS
pattern (the pattern here alternates, so every decision is a transition), the lane with the new error
slicer (its error_slicer_agreement row).

## Thermal memory: the threshold after a run of one bit

Every npn13G2 of the kit has its own thermal node (the VBIC's t; its voltage is the device's
temperature rise in K): rth = 3.26 kK/W * (4/Nx)^0.9 (11.35 kK/W at Nx=1, 6.08 at Nx=2, 3.26 at Nx=4),
cth = 1.6 pF * (Nx/4)^0.95, no coupling between devices. A step of power into one device at 125 C
(hbt_wcs, fixed Vce and Ic, a stand-alone deck) rises with a time constant of about 10 ns at Nx=1 and
6 ns at Nx=2, not rth * cth (5 ns): a 3 ns run builds only about 30 to 40 % of the final difference.
In a fully switched pair the device that conducts dissipates I * Vce and the other nothing, so after a
run of one bit the conducting side is hotter, its Vbe lower (about 1.5 to 2 mV/K), and the stage
favours the held bit. No bias point balances that: P(0) = 0 while the conducting device keeps
Vce = Vbe - Vbc >= 0.5 V (its Vbc is already 0.1 V forward in the preamplifier with d at vcc - 0.075 V,
and 0.02 V in the master input pair), so "each device's power equal in both states" would need
Vce = 0 (the balance of a quadratic P(I) = I (V0 - I R) between I = 0 and I = 2 I0 is V0 = 2 I0 R, where
the conducting device's Vce is zero). A cascode can only raise the pair's Vce here (its base would
have to sit above vcc). What is left: the thermal resistance (a larger emitter) and, for the stages
after the preamplifier, the gain in front of them.

The bench (benches/blocks/slicer.sp, "thermal memory"; a second transient of 24 ns after every other
figure) reads
- the tracking threshold (clock held low) of a data slicer at trim 32 after a 3 ns and a 20 ns run of
  ones and of zeros at +-0.35 V, from a balanced operating point: thermal_shift_Nns_mv is half the
  difference, positive toward the held bit; thermal_rise_k rows give the temperature rises at the end
  of the run;
- the clocked decision's threshold after a 3 ns and a 20 ns run of ones against an alternating
  history ending in a one (the same last bit), on a slow ramp (1.74 mV a decision):
  thermal_clk_shift_Nns_mv, and the hold pair's rises.

Attribution (a stand-alone deck of the bias block and these slicers, self-heating switched off per
group with the kit's selft instance parameter on a copy of the block, 20 ns run, tracking): at ss_hot
the preamplifier pair gives 3.76 mV (self-heating off elsewhere), the master input pair 3.06 mV, both
6.82 mV, none 0; at tt 4.76 and 3.38 mV. The tails (qtp, qti) carry the same power in both states
(qtp 11.5 K, qti 3.1 K up at tt after either run). At tt after 20 ns of ones the preamplifier pair is
6.99 / 1.28 K up (5.7 K apart), the master input pair 2.02 / 0.21 K (1.8 K apart, divided by the
preamplifier's gain when referred to the input). In the clocked decision the hold pair adds more: its
held device carries the 2 mA hold tail every hold phase, and its offset is divided by the tracking gain
(0.17 at ss_hot): with Nx=2 it was 3.0 K apart after 20 ns at ss_hot, and with its self-heating off the
clocked shift fell from about 19 to 4 to 8 mV there.

Change: the hold pair qh Nx=2 -> Nx=4 (rth halved; no current added). Figures (schematic, ngspice):
tracking from the bench at tt (`signoff sim benches/blocks.toml blk_slicer --corner tt`, uncommitted
tree on top of 33153ef, qh Nx=2; the hold pair does not enter the tracking threshold) and at ss_hot (`--corner ss_hot`, uncommitted tree on top of 2eac70a, qh Nx=4: 1.96 / 6.80 mV, the same as
the stand-alone deck's 1.98 / 6.84, and clocked 5.2 / 14.0 mV as there); the other corners and every clocked figure from the stand-alone deck of the
bench's own thermal lines (bias block and the eight thermal slicers, the block with qh Nx=2 and Nx=4).

| figure, mV | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| tracking threshold shift after 3 ns (thermal_shift_3ns_mv) | 2.34 | 1.98 | 2.36 | 2.64 |
| tracking threshold shift after 20 ns (thermal_shift_20ns_mv) | 8.12 | 6.84 | 8.18 | 9.18 |
| clocked shift after 3 ns, hold pair Nx=2 / Nx=4 | 8.7 / 5.2 | 8.7 / 5.2 | 7.0 / 5.2 | 7.0 / 5.2 |
| clocked shift after 20 ns, hold pair Nx=2 / Nx=4 | 20.9 / 14.0 | 19.2 / 14.0 | 17.4 / 14.0 | 19.2 / 15.7 |

The clocked figures are read to one ramp step (1.74 mV). The reference's own clocked threshold (alternating
history, last decision a one) is +2.2 mV at tt, +0.4 mV at ss_hot, +2.2 mV at ss_cold and ff_cold.

Tried and not taken:
- Nx=2 for the preamplifier pair and the master input pair (tracking, stand-alone deck): after 20 ns
  8.12 -> 5.12 mV at tt, 6.82 -> 4.24 at ss_hot, 8.18 -> 5.20 at ss_cold, 9.16 -> 5.82 at ff_cold; after
  3 ns only 2.34 -> 2.14, 1.96 -> 1.78, 2.36 -> 2.16, 2.64 -> 2.44 (the larger device's faster thermal rise,
  above). The master input pair alone at Nx=2: 20 ns 6.80 -> 5.68 mV at ss_hot, 3 ns 1.96 -> 1.90. The
  preamplifier pair at Nx=2 doubles the data slicer's input capacitance share of the pair and would make
  the error slicer's input differ from epre_dummy's unless the error instance kept Nx=1 (a new instance
  parameter in parents/dfe.sp); for 10 % at 3 ns that was not taken.
- Balancing the pairs' dissipation by bias (above): not possible with fully switched pairs.

What the hold pair at Nx=4 costs (the slicer bench's first transient; Nx=2: the tables above, the tt column
reproduced by the run of 33153ef; ff_cold's Nx=2 column from this tree's deck run the same way as Nx=4 (623 s);
Nx=4: the same deck with only the hold pair changed, run stand-alone with ngspice on the corner's models, one
core: tt 226 s, ss_hot 360 s, ss_cold 494 s, ff_cold 537 s of CPU):

| figure (Nx=2 -> Nx=4) | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| wrong decisions, every case | 0 -> 0 | 0 -> 0 | 0 -> 0 | 0 -> 0 |
| clock-to-q max, +-0.35 V / 10 mV, ps | 19.0 / 23.9 -> 19.6 / 25.1 | 27.0 / 38.1 -> 27.6 / 39.5 | 20.2 / 24.2 -> 20.4 / 24.7 | 14.3 / 16.8 -> 14.7 / 17.6 |
| clock-to-q max, error slicer ep/en / ez, ps | 23.8 / 25.3 -> 24.8 / 26.6 | 41.9 / 39.7 -> 43.4 / 41.2 | 24.2 / 25.7 -> 24.6 / 26.2 | 16.8 / 18.4 -> 17.3 / 19.2 |
| setup, ps | -7.5 -> -5.0 | -7.5 -> -7.5 | -7.5 -> -5.0 | -5.0 -> -5.0 |
| DFE loop (settle + setup), ps | 35.5 -> 39.2 | 64.9 -> 66.1 | 35.1 -> 37.9 | 24.9 -> 25.6 |
| smallest input resolved, mV | 0.20 -> 0.05 | 0.50 -> 0.50 | 0.20 -> 0.20 | 0.50 -> 0.20 |
| master held difference, least, mV | 227 -> 228 | 220 -> 221 | 261 -> 261 | 221 -> 221 |
| Vbc max, switching devices, V | 0.293 -> 0.292 | 0.280 -> 0.279 | 0.329 -> 0.330 | 0.291 -> 0.284 |
| Vbc max, tails, V | 0.270 -> 0.269 | 0.133 -> 0.011 | 0.614 -> 0.493 | 0.425 -> 0.425 |

The tails' Vbc is a peak at the clock's crossing and moves with the deck: at ff_cold this tree's deck gives
0.425 V with either hold pair against 0.305 V in the older table, so the ss_hot and ss_cold tail columns
compare two decks, not the two hold pairs. No current is added (the tails are unchanged). The larger hold pair loads mp/mn: clock-to-q 0.2 to 2.3 ps
longer, setup one 2.5 ps step later at tt and ss_cold, the DFE loop 0.7 to 3.7 ps longer, all well inside
the 100 ps; the hold is as strong (the held difference) and the smallest input resolved the same or
smaller.

Cost of the thermal lines in the bench: the second transient (24 ns at 5 ps steps) carries the whole deck,
about 6 to 13 minutes of one core (1052 s of CPU at ss_hot for the whole bench, 245 s before); the same lines
in a deck of their own (the bias block and the eight thermal slicers) take 30 to 60 s a corner.
