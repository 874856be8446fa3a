slicer bench: data and error slicers on the real trim and level DACs at their extremes, the error slicer's threshold at every level code, hold, sensitivity, clock-to-q, setup, loads, input capacitance, op table, thermal memory
* Clock: 5 GHz CML from a 50 ohm differential source (25 ohm each leg), level A: each leg from
*   vcc down to vcc - 0.3 V, 20 ps edges; rising crossings (ck_p going above ck_n) at
*   t_k = 10 ps + k * 200 ps. Decision k is read as the sign of q_p - q_n at t_k + 130 ps and
*   counts as right only with the right sign and at least 0.15 V of differential (half of one
*   side's swing); decisions k = 2 .. 14 are counted (13 a case).
* The half-rate pattern: each slicer of the half-rate DFE samples every other 10 Gb/s bit, and
*   the next bit (the other path's) reaches its input half-way through its hold. The data here
*   are the 10 Gb/s stream 1 0 0 1 repeated, each bit centred on a clock crossing or half-way
*   between two: every sampled bit is followed by its opposite, which stays at the input for
*   the rest of the hold, and the sampled bits alternate (q toggles every clock). It is a
*   400 ps square wave, +-0.35 V differential (+-0.175 V a leg), edges 25 ps, at
*   60 ps + k * 200 ps, common mode vcc - 0.25 V (the summer's output), through 300 ohm a leg.
* Slicers: the data slicer is the slicer block with its default sizes; the error slicer is the
*   same block with the error instance parameters of parents/dfe.sp (rdg=300 rlp=120 rep=108
*   ntp=2: a 1.6 mA preamplifier, the block's header), each with bench sinks carrying the real
*   DACs' currents at the corner for its codes (the table at the sinks below):
*     a0: data slicer, trim code 32 (mid);
*     ap / an: data slicer, trim code 63 / 0 (threshold + / -);
*     ep / en: error slicer, level code 63 with trim code 63 / both at code 0: the highest and
*       the lowest threshold the two codes can give (level and trim on the same side);
*     ez: error slicer at level code 56 and trim 32 (the level near the data level, where the
*       sign-sign LMS puts it): the same pattern, but its two levels are the slicer's own DC
*       threshold at those currents (measured first, below) +20 mV and -20 mV: the error
*       slicer's decisions 20 mV from its threshold;
*     m: data slicer at +-10 mV (sensitivity and the clock-to-q at 10 mV), trim 32;
*     s: smallest input resolved: the same edges with the amplitude falling from decision to
*       decision, 10 mV at k = 2 down to 0.05 mV at k = 14 (the list amp below), signs
*       alternating, trim 32; sens_min_mv is the smallest amplitude from which on (and at every
*       larger one) all decisions are right (99 if the first is wrong);
*     u: setup: a 390 ps square wave of +-0.1 V differential, 25 ps edges, against the 400 ps
*       clock period, so the end of the edge before decision k lies delta_k = -40 ps + k * 5 ps
*       before the clock's crossing (-30 ps at k = 2 to +30 ps at k = 14; negative: the input
*       still moves at the crossing); setup_ps is the smallest delta from which on every decision
*       is right (99 if the last is wrong); trim 32.
*   Every case's slicer has its own vcc source (its current) and its own 1 kohm / 10 pF vb line.
* Loads, each slicer: the other path's real dfe_sum (its feedback input on q; tail 1.5 mA from
*   an ideal sink standing in for tap_dac, main input at the common mode) and a real cml_demux2
*   (on a 2.5 GHz clock whose crossings sit in the middle of q's bits), with 15 fF of estimated
*   wire on each q net (cw_q*).
* DFE loop: fb_settle_ps is the time from the clock's crossing to the other path's summer
*   output (the dfe_sum load of a0 and of m) within 10 % of its step; loop_ps = the larger of
*   the two + setup_ps must stay within 100 ps (the other master samples 100 ps later).
* Data slicer's threshold per uA: six data slicers with the clock held low (master tracking) on
*   short triangles of input give the input-referred threshold against I(it_p) - I(it_n) (ideal
*   test currents, the figure that trim_dac's notes use) and the tracking gain (below).
* Error slicer's threshold at the cases' currents (DC, first): the error slicer xlv, its clock
*   held low (master tracking), its input through 300 ohm a leg from bench sources at
*   vcc - 0.25 V, its sinks set in turn to those of ep, en and ez; a bench servo (on only there)
*   moves the differential input until the master's nodes are equal (v(mp) = v(mn)), and the
*   threshold (thx_ep_mv, thx_en_mv, thx_ez_mv) is the differential input there (the servo's
*   residual, 1000 V/V, leaves it 0.5 to 0.9 % short). The threshold at every level code on the
*   real DACs is the lvl_dac bench's. The error slicer's tracking gain d(v(mp) - v(mn))/d(vid)
*   at ez's threshold and at the mid codes' currents (servo off, +-5 mV about the threshold).
* Input capacitance (AC at 5 GHz, after the DC): a data slicer, an error slicer (both tracking,
*   test sinks at their mid-code DAC currents) and an epre_dummy, each leg driven straight from
*   a bench source at vcc - 0.25 V with +-0.5 V of AC in antiphase on the two legs: C of one leg
*   = Im(I) / (2 pi f * 0.5 V).
* Thermal memory (a second transient, after every figure of the first is printed; the netlist and the
*   .control lines under "thermal memory" below): the data slicer's tracking threshold after a 3 ns and
*   a 20 ns run of ones and of zeros at +-0.35 V (thermal_shift_3ns_mv, thermal_shift_20ns_mv: half the
*   difference, positive toward the held bit), the temperature rises of its preamplifier pair, master
*   input pair and their tails at the end of the run (thermal_rise_k rows, thermal_dt_*_k), and the
*   clocked decision's threshold after a 3 ns and a 20 ns run of ones against an alternating history
*   (thermal_clk_shift_3ns_mv, thermal_clk_shift_20ns_mv), with the hold pair's rises.
* Op table: Vce (collector - emitter) and Vbc (base - collector, positive = forward) of every
*   npn13G2 of the error slicer (ep, en, ez over the transient from 0.5 ns on): one row per
*   device, "op DEVICE vce_min vce_max vbc_max", the worst of the three cases; "opdc CASE N vce
*   vbc" rows for xlv's preamplifier, master input pair and their tails at each DC threshold
*   (N: 3, 4 qp_p, qp_n; 5, 6 qi_p, qi_n; 18 qtp; 19 qti); the DACs' cascodes are in the lvl_dac
*   bench's op rows. The summary
*   figures vce_max, vce_min, vbc_max_sw, vbc_max_tail cover a0, ep, en and ez; "tails" are
*   the four current-source devices on vb (qtp, qti, qtm, qts), whose collectors sit under a stack.
* vb: the real bias block (100 uA reference from an ideal current source), shared by the slicers
*   under test, one 1 kohm / 10 pF line a slicer. The loads (dfe_sum, cml_demux2) take their own line vbl from a
*   stand-in: Vbe of a diode-connected npn13G2 at 100 uA, buffered (an ideal unity-gain source),
*   plus 0.25 V, because the bias block is sized for about 0.5 mA of base current.
* Models and standard cells: signoff's header and netlist (they replace a deck's own .lib and .include
* lines); a stand-alone run includes the corner's .lib lines from $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models
* first.
.param vdd=2.5
.param vddl=1.2
.include ../../blocks/slicer.sp
.include ../../blocks/cml_latch.sp
.include ../../blocks/dfe_sum.sp
.include ../../blocks/bias.sp
.include ../../blocks/epre_dummy.sp
.include ../../parents/cml_demux2.sp

vcca0 vcca0 0 {vdd}
vccap vccap 0 {vdd}
vccan vccan 0 {vdd}
vccep vccep 0 {vdd}
vccen vccen 0 {vdd}
vccez vccez 0 {vdd}
vccs vccs 0 {vdd}
vccl vccl 0 {vdd}
vccd vccd 0 {vdd}
vccx vccx 0 {vdd}
vccc vccc 0 {vdd}
vccda vccda 0 {vdd}
vddl hi 0 {vddl}

* ---- bias: the real bias block for the slicers under test and their DACs ----
vccb vccb 0 {vdd}
iref vccb iref dc 100u
xbias iref nvb0 vcm vccb hi 0 bias
* each slicer its own 1 kohm / 10 pF bias line
rvba0 nvb0 vba0 1k
cvba0 vba0 0 10p
rvbap nvb0 vbap 1k
cvbap vbap 0 10p
rvban nvb0 vban 1k
cvban vban 0 10p
rvbep nvb0 vbep 1k
cvbep vbep 0 10p
rvben nvb0 vben 1k
cvben vben 0 10p
rvbez nvb0 vbez 1k
cvbez vbez 0 10p
rvbm nvb0 vbm 1k
cvbm vbm 0 10p
rvbs nvb0 vbs 1k
cvbs vbs 0 10p
rvbu nvb0 vbu 1k
cvbu vbu 0 10p
rvblv nvb0 vblv 1k
cvblv vblv 0 10p
rvbd0 nvb0 vbd0 1k
cvbd0 vbd0 0 10p
rvbd1 nvb0 vbd1 1k
cvbd1 vbd1 0 10p
rvbd2 nvb0 vbd2 1k
cvbd2 vbd2 0 10p
rvbd3 nvb0 vbd3 1k
cvbd3 vbd3 0 10p
rvbd4 nvb0 vbd4 1k
cvbd4 vbd4 0 10p
rvbd5 nvb0 vbd5 1k
cvbd5 vbd5 0 10p
rvbc nvb0 vbc 1k
cvbc vbc 0 10p
* the loads' own line (stand-in: buffered diode reference + 0.25 V)
ibr 0 nbr 100u
xqbr nbr nbr 0 0 npn13G2 Nx=1
ebr nbrb 0 nbr 0 1
vbo nvbl nbrb 0.25
rvbl nvbl vbl 1k
cvbl vbl 0 10p

* 5 GHz clock
vckp sckp 0 pulse({vdd-0.3} {vdd} 0 20p 20p 80p 200p)
vckn sckn 0 pulse({vdd} {vdd-0.3} 0 20p 20p 80p 200p)
rckp sckp ck_p 25
rckn sckn ck_n 25
cw_ck_p ck_p 0 10f
cw_ck_n ck_n 0 10f
* 2.5 GHz clock of the 1:2 loads, crossings at 140 ps + k * 200 ps
vc2p sc2p 0 pulse({vdd-0.3} {vdd} 130p 20p 20p 180p 400p)
vc2n sc2n 0 pulse({vdd} {vdd-0.3} 130p 20p 20p 180p 400p)
rc2p sc2p c2_p 25
rc2n sc2n c2_n 25
* static clock (master tracking) of the threshold and capacitance slicers
vcdp ckdp 0 {vdd-0.3}
vcdn ckdn 0 {vdd}

* data: the half-rate pattern at +-0.35 V (high first; edges' 50 % at 60 ps + k * 200 ps)
vdhp sdh_p 0 pulse({vdd-0.25+0.175} {vdd-0.25-0.175} 47.5p 25p 25p 175p 400p)
vdhn sdh_n 0 pulse({vdd-0.25-0.175} {vdd-0.25+0.175} 47.5p 25p 25p 175p 400p)
* the same about the error slicer's threshold at code 56, +-20 mV (levels set in .control)
vdzp sdz_p 0 pulse({vdd-0.25+0.01} {vdd-0.25-0.01} 47.5p 25p 25p 175p 400p)
vdzn sdz_n 0 pulse({vdd-0.25-0.01} {vdd-0.25+0.01} 47.5p 25p 25p 175p 400p)
* the same at +-10 mV
vdmp sdm_p 0 pulse({vdd-0.25+0.005} {vdd-0.25-0.005} 47.5p 25p 25p 175p 400p)
vdmn sdm_n 0 pulse({vdd-0.25-0.005} {vdd-0.25+0.005} 47.5p 25p 25p 175p 400p)
* falling amplitude (differential, V), the same edges; legs = cm +- half of it
vst nst 0 pwl(0 10m 47.5p 10m 72.5p -10m 247.5p -10m 272.5p 10m 447.5p 10m 472.5p -7m 647.5p -7m
+ 672.5p 5m 847.5p 5m 872.5p -3m 1047.5p -3m 1072.5p 2m 1247.5p 2m 1272.5p -1.5m 1447.5p -1.5m
+ 1472.5p 1m 1647.5p 1m 1672.5p -0.7m 1847.5p -0.7m 1872.5p 0.5m 2047.5p 0.5m 2072.5p -0.3m 2247.5p -0.3m
+ 2272.5p 0.2m 2447.5p 0.2m 2472.5p -0.1m 2647.5p -0.1m 2672.5p 0.05m 2847.5p 0.05m 2872.5p -0.03m 3100p -0.03m)
rst nst 0 1meg
vcms cms 0 {vdd-0.25}
esp sds_p cms nst 0 0.5
esn sds_n cms nst 0 -0.5
* setup vernier: 390 ps period, +-0.1 V differential, first edge (high to low) from 25 ps to 50 ps
vdup sdu_p 0 pulse({vdd-0.25+0.05} {vdd-0.25-0.05} 25p 25p 25p 170p 390p)
vdun sdu_n 0 pulse({vdd-0.25-0.05} {vdd-0.25+0.05} 25p 25p 25p 170p 390p)

* source impedance, 300 ohm a leg
rda0p sdh_p da0_p 300
rda0n sdh_n da0_n 300
rdapp sdh_p dap_p 300
rdapn sdh_n dap_n 300
rdanp sdh_p dan_p 300
rdann sdh_n dan_n 300
rdepp sdh_p dep_p 300
rdepn sdh_n dep_n 300
rdenp sdh_p den_p 300
rdenn sdh_n den_n 300
rdezp sdz_p dez_p 300
rdezn sdz_n dez_n 300
rdmp sdm_p dm_p 300
rdmn sdm_n dm_n 300
rdsp sds_p ds_p 300
rdsn sds_n ds_n 300
rdup sdu_p du_p 300
rdun sdu_n du_n 300

* ---- trim and level currents of the cases ----
* Bench sinks stand in for trim_dac and lvl_dac at their codes, with the currents the real DACs give
* at the corner (its temperature and vdd select them: 125 C ss_hot, -40 C with 2.625 V ff_cold,
* -40 C with 2.375 V ss_cold, else tt), with the DACs' output capacitance (3.5 fF a side for a
* trim_dac, 7 fF with the lvl_dac). The currents (uA, it_p / it_n) come from stand-alone DC runs of
* the real bias block, lvl_dac and trim_dac on the error slicer at each corner (their difference at
* level codes 0 and 63 with trim codes 0, 32 and 63; lvl_dac's total 0.526 of its full scale, as its
* bench gives 725 uA at tt; trim_dac's total with its bleeds from its notes), uncommitted tree on top
* of fc3e3a3, schematic:
*                              tt         ss_hot     ss_cold    ff_cold
*   trim 32 (a0, m, s, u)    59 / 59    50 / 50    45 / 45    71 / 71
*   trim 63 (ap)            103 / 14    87 / 14    82 / 8    126 / 16
*   trim 0 (an)              12 / 105   13 / 88     7 / 83    14 / 128
*   level 63 + trim 63 (ep) 805 / 37   765 / 36   740 / 31   856 / 41
*   level 0 + trim 0 (en)    25 / 818   24 / 777   19 / 752   27 / 870
*   level 56 + trim 32 (ez) 684 / 159  654 / 147  631 / 139  721 / 175
* The real DACs do not hang here: with them on the slicers' nodes (or held at those nodes' voltages
* and their currents copied) the deck found no DC operating point at tt; the error slicer's threshold
* at every level code on the real DACs is the lvl_dac bench's.
vma0p ta0_p sa0_p 0
vma0n ta0_n sa0_n 0
bita0p sa0_p 0 i = (temper > 100) ? 50u : ((temper < 0) ? (({vdd} > 2.5) ? 71u : 45u) : 59u)
bita0n sa0_n 0 i = (temper > 100) ? 50u : ((temper < 0) ? (({vdd} > 2.5) ? 71u : 45u) : 59u)
bitapp tap_p 0 i = (temper > 100) ? 87u : ((temper < 0) ? (({vdd} > 2.5) ? 126u : 82u) : 103u)
bitapn tap_n 0 i = (temper > 100) ? 14u : ((temper < 0) ? (({vdd} > 2.5) ? 16u : 8u) : 14u)
bitanp tan_p 0 i = (temper > 100) ? 13u : ((temper < 0) ? (({vdd} > 2.5) ? 14u : 7u) : 12u)
bitann tan_n 0 i = (temper > 100) ? 88u : ((temper < 0) ? (({vdd} > 2.5) ? 128u : 83u) : 105u)
bitepp tep_p 0 i = (temper > 100) ? 765u : ((temper < 0) ? (({vdd} > 2.5) ? 856u : 740u) : 805u)
bitepn tep_n 0 i = (temper > 100) ? 36u : ((temper < 0) ? (({vdd} > 2.5) ? 41u : 31u) : 37u)
bitenp ten_p 0 i = (temper > 100) ? 24u : ((temper < 0) ? (({vdd} > 2.5) ? 27u : 19u) : 25u)
bitenn ten_n 0 i = (temper > 100) ? 777u : ((temper < 0) ? (({vdd} > 2.5) ? 870u : 752u) : 818u)
vmezp tez_p sez_p 0
vmezn tez_n sez_n 0
bitezp sez_p 0 i = (temper > 100) ? 654u : ((temper < 0) ? (({vdd} > 2.5) ? 721u : 631u) : 684u)
bitezn sez_n 0 i = (temper > 100) ? 147u : ((temper < 0) ? (({vdd} > 2.5) ? 175u : 139u) : 159u)
bitmp tm_p 0 i = (temper > 100) ? 50u : ((temper < 0) ? (({vdd} > 2.5) ? 71u : 45u) : 59u)
bitmn tm_n 0 i = (temper > 100) ? 50u : ((temper < 0) ? (({vdd} > 2.5) ? 71u : 45u) : 59u)
bitsp ts_p 0 i = (temper > 100) ? 50u : ((temper < 0) ? (({vdd} > 2.5) ? 71u : 45u) : 59u)
bitsn ts_n 0 i = (temper > 100) ? 50u : ((temper < 0) ? (({vdd} > 2.5) ? 71u : 45u) : 59u)
bitup tu_p 0 i = (temper > 100) ? 50u : ((temper < 0) ? (({vdd} > 2.5) ? 71u : 45u) : 59u)
bitun tu_n 0 i = (temper > 100) ? 50u : ((temper < 0) ? (({vdd} > 2.5) ? 71u : 45u) : 59u)
cdaca0p ta0_p 0 3.5f
cdaca0n ta0_n 0 3.5f
cdacapp tap_p 0 3.5f
cdacapn tap_n 0 3.5f
cdacanp tan_p 0 3.5f
cdacann tan_n 0 3.5f
cdacepp tep_p 0 7f
cdacepn tep_n 0 7f
cdacenp ten_p 0 7f
cdacenn ten_n 0 7f
cdacezp tez_p 0 7f
cdacezn tez_n 0 7f
cdacmp tm_p 0 3.5f
cdacmn tm_n 0 3.5f
cdacsp ts_p 0 3.5f
cdacsn ts_n 0 3.5f
cdacup tu_p 0 3.5f
cdacun tu_n 0 3.5f

* slicers under test
xa0 da0_p da0_n ck_p ck_n qa0_p qa0_n ta0_p ta0_n vba0 vcca0 0 slicer
xap dap_p dap_n ck_p ck_n qap_p qap_n tap_p tap_n vbap vccap 0 slicer
xan dan_p dan_n ck_p ck_n qan_p qan_n tan_p tan_n vban vccan 0 slicer
xep dep_p dep_n ck_p ck_n qep_p qep_n tep_p tep_n vbep vccep 0 slicer rdg=300 rlp=120 rep=108 ntp=2
xen den_p den_n ck_p ck_n qen_p qen_n ten_p ten_n vben vccen 0 slicer rdg=300 rlp=120 rep=108 ntp=2
xez dez_p dez_n ck_p ck_n qez_p qez_n tez_p tez_n vbez vccez 0 slicer rdg=300 rlp=120 rep=108 ntp=2
xm dm_p dm_n ck_p ck_n qm_p qm_n tm_p tm_n vbm vccs 0 slicer
xs ds_p ds_n ck_p ck_n qs_p qs_n ts_p ts_n vbs vccs 0 slicer
xu du_p du_n ck_p ck_n qu_p qu_n tu_p tu_n vbu vccs 0 slicer

* loads of each: estimated wire (15 fF a q net), the other summer's feedback input, a cml_demux2
cw_qa0_p qa0_p 0 15f
cw_qa0_n qa0_n 0 15f
xsuma0 sin_p sin_n qa0_p qa0_n soa0_p soa0_n itapa0 vbl vccl 0 dfe_sum
itapa0 itapa0 0 1.5m
xdmxa0 qa0_p qa0_n c2_p c2_n aa0_p aa0_n ba0_p ba0_n vbl vccl 0 cml_demux2
cw_qap_p qap_p 0 15f
cw_qap_n qap_n 0 15f
xsumap sin_p sin_n qap_p qap_n soap_p soap_n itapap vbl vccl 0 dfe_sum
itapap itapap 0 1.5m
xdmxap qap_p qap_n c2_p c2_n aap_p aap_n bap_p bap_n vbl vccl 0 cml_demux2
cw_qan_p qan_p 0 15f
cw_qan_n qan_n 0 15f
xsuman sin_p sin_n qan_p qan_n soan_p soan_n itapan vbl vccl 0 dfe_sum
itapan itapan 0 1.5m
xdmxan qan_p qan_n c2_p c2_n aan_p aan_n ban_p ban_n vbl vccl 0 cml_demux2
* the error slicer's load in the dfe: the error path's first cml_latch (deser) and 18 + 15 fF of wire
cw_qep_p qep_p 0 33f
cw_qep_n qep_n 0 33f
xlaep qep_p qep_n c2_n c2_p lep_p lep_n vbl vccl 0 cml_latch
cw_qen_p qen_p 0 33f
cw_qen_n qen_n 0 33f
xlaen qen_p qen_n c2_n c2_p len_p len_n vbl vccl 0 cml_latch
cw_qez_p qez_p 0 33f
cw_qez_n qez_n 0 33f
xlaez qez_p qez_n c2_n c2_p lez_p lez_n vbl vccl 0 cml_latch
cw_qm_p qm_p 0 15f
cw_qm_n qm_n 0 15f
xsumm sin_p sin_n qm_p qm_n som_p som_n itapm vbl vccl 0 dfe_sum
itapm itapm 0 1.5m
xdmxm qm_p qm_n c2_p c2_n am_p am_n bm_p bm_n vbl vccl 0 cml_demux2
cw_qs_p qs_p 0 15f
cw_qs_n qs_n 0 15f
xsums sin_p sin_n qs_p qs_n sos_p sos_n itaps vbl vccl 0 dfe_sum
itaps itaps 0 1.5m
xdmxs qs_p qs_n c2_p c2_n as_p as_n bs_p bs_n vbl vccl 0 cml_demux2
cw_qu_p qu_p 0 15f
cw_qu_n qu_n 0 15f
xsumu sin_p sin_n qu_p qu_n sou_p sou_n itapu vbl vccl 0 dfe_sum
itapu itapu 0 1.5m
xdmxu qu_p qu_n c2_p c2_n au_p au_n bu_p bu_n vbl vccl 0 cml_demux2
vsinp sin_p 0 {vdd-0.25}
vsinn sin_n 0 {vdd-0.25}

* ---- the error slicer's threshold at the cases' currents (DC, a bench servo) ----
* xlv: an error slicer with the clock held low (master tracking), its sinks those of ep, en, ez
* (vsel = 0, 1, 2) or the mid codes of both DACs (vsel = 3: half of lvl_dac's and trim_dac's totals,
* 421 / 401 / 385 / 448 uA a side at tt / ss_hot / ss_cold / ff_cold), 7 fF on each node
vsel sel 0 dc 2
bitlvp tlv_p 0 i = (v(sel) < 0.5) ? ((temper > 100) ? 765u : ((temper < 0) ? (({vdd} > 2.5) ? 856u : 740u) : 805u)) : ((v(sel) < 1.5) ? ((temper > 100) ? 24u : ((temper < 0) ? (({vdd} > 2.5) ? 27u : 19u) : 25u)) : ((v(sel) < 2.5) ? ((temper > 100) ? 654u : ((temper < 0) ? (({vdd} > 2.5) ? 721u : 631u) : 684u)) : ((temper > 100) ? 401u : ((temper < 0) ? (({vdd} > 2.5) ? 448u : 385u) : 421u))))
bitlvn tlv_n 0 i = (v(sel) < 0.5) ? ((temper > 100) ? 36u : ((temper < 0) ? (({vdd} > 2.5) ? 41u : 31u) : 37u)) : ((v(sel) < 1.5) ? ((temper > 100) ? 777u : ((temper < 0) ? (({vdd} > 2.5) ? 870u : 752u) : 818u)) : ((v(sel) < 2.5) ? ((temper > 100) ? 147u : ((temper < 0) ? (({vdd} > 2.5) ? 175u : 139u) : 159u)) : ((temper > 100) ? 401u : ((temper < 0) ? (({vdd} > 2.5) ? 448u : 385u) : 421u))))
cdaclvp tlv_p 0 7f
cdaclvn tlv_n 0 7f
* the summer's output: common mode vcc - 0.25 V, the differential input vid = vin + servo split evenly
vin vinx 0 0
ven en 0 0
bxp sxv_p 0 v = {vdd-0.25} + (v(vinx) + v(srv))/2
bxn sxv_n 0 v = {vdd-0.25} - (v(vinx) + v(srv))/2
* threshold servo (bench only, off unless ven = 1): moves vid until v(mp) = v(mn) of xlv, limited to +-0.6 V
bsrv srv 0 v = v(en) * 0.6 * tanh(-1e3 * (v(xlv.mp) - v(xlv.mn)) / 0.6)
rxvp sxv_p xv_p 300
rxvn sxv_n xv_n 300
xlv xv_p xv_n ckdp ckdn qlv_p qlv_n tlv_p tlv_n vblv vccx 0 slicer rdg=300 rlp=120 rep=108 ntp=2
cw_qlv_p qlv_p 0 10f
cw_qlv_n qlv_n 0 10f

* ---- input capacitance (AC): each leg straight from a bench source, +-0.5 V of AC in antiphase ----
vcip cip 0 dc {vdd-0.25} ac 0.5 0
vcin cin 0 dc {vdd-0.25} ac 0.5 180
vcep cep 0 dc {vdd-0.25} ac 0.5 0
vcen cen 0 dc {vdd-0.25} ac 0.5 180
vcyp cyp 0 dc {vdd-0.25} ac 0.5 0
vcyn cyn 0 dc {vdd-0.25} ac 0.5 180
xcd cip cin ckdp ckdn qcd_p qcd_n tcd_p tcd_n vbc vccc 0 slicer
xce cep cen ckdp ckdn qce_p qce_n tce_p tce_n vbc vccc 0 slicer rdg=300 rlp=120 rep=108 ntp=2
xcy cyp cyn vbc vccc 0 epre_dummy
* test sinks at the mid-code DAC currents: trim 45 uA a side; level 350 uA plus trim 45 uA a side
itcdp tcd_p 0 45u
itcdn tcd_n 0 45u
itcep tce_p 0 395u
itcen tce_n 0 395u
cw_qcd_p qcd_p 0 10f
cw_qcd_n qcd_n 0 10f
cw_qce_p qce_p 0 10f
cw_qce_n qce_n 0 10f

* ---- data slicer's threshold per uA, in the transient ----
* six slicers with the clock held low (master tracking), each on its own short triangle of vid
* about a centre near its threshold (op at the centre, down 55 mV in 75 ps, up 110 mV in 150 ps,
* down again, 0.73 V/ns), symmetric about vcc - 0.25 V through 300 ohm a leg; the threshold is
* the mean of vid where mp - mn rises and falls through zero, so the stage's delay cancels.
* Short ramps from an operating point near the threshold keep the devices' self-heating as it
* is there (a slow 0.6 V triangle from -0.3 V read 8 mV of thermal history as offset at tt).
* Ideal test currents I(it_p) - I(it_n) = 0 (30 uA a side), +300 (330/30), -300 (30/330),
* +60 (60/0), +360 (360/0) and -360 uA (0/360).
vdcp sdcp 0 {vdd-0.25}
vtr0 ntr0 0 pwl(0 0 0.3n 0 0.375n -0.055 0.525n 0.055 0.675n -0.055 0.75n 0)
rtr0 ntr0 0 1meg
ecp0 sxd0_p sdcp ntr0 0 0.5
ecn0 sxd0_n sdcp ntr0 0 -0.5
rxd0p sxd0_p xd0_p 300
rxd0n sxd0_n xd0_n 300
vtr1 ntr1 0 pwl(0 0.13 0.3n 0.13 0.375n 0.075 0.525n 0.185 0.675n 0.075 0.75n 0.13)
rtr1 ntr1 0 1meg
ecp1 sxd1_p sdcp ntr1 0 0.5
ecn1 sxd1_n sdcp ntr1 0 -0.5
rxd1p sxd1_p xd1_p 300
rxd1n sxd1_n xd1_n 300
vtr2 ntr2 0 pwl(0 -0.13 0.3n -0.13 0.375n -0.185 0.525n -0.075 0.675n -0.185 0.75n -0.13)
rtr2 ntr2 0 1meg
ecp2 sxd2_p sdcp ntr2 0 0.5
ecn2 sxd2_n sdcp ntr2 0 -0.5
rxd2p sxd2_p xd2_p 300
rxd2n sxd2_n xd2_n 300
vtr3 ntr3 0 pwl(0 0.028 0.3n 0.028 0.375n -0.027 0.525n 0.083 0.675n -0.027 0.75n 0.028)
rtr3 ntr3 0 1meg
ecp3 sxd3_p sdcp ntr3 0 0.5
ecn3 sxd3_n sdcp ntr3 0 -0.5
rxd3p sxd3_p xd3_p 300
rxd3n sxd3_n xd3_n 300
vtr4 ntr4 0 pwl(0 0.156 0.3n 0.156 0.375n 0.101 0.525n 0.211 0.675n 0.101 0.75n 0.156)
rtr4 ntr4 0 1meg
ecp4 sxd4_p sdcp ntr4 0 0.5
ecn4 sxd4_n sdcp ntr4 0 -0.5
rxd4p sxd4_p xd4_p 300
rxd4n sxd4_n xd4_n 300
vtr5 ntr5 0 pwl(0 -0.156 0.3n -0.156 0.375n -0.211 0.525n -0.101 0.675n -0.211 0.75n -0.156)
rtr5 ntr5 0 1meg
ecp5 sxd5_p sdcp ntr5 0 0.5
ecn5 sxd5_n sdcp ntr5 0 -0.5
rxd5p sxd5_p xd5_p 300
rxd5n sxd5_n xd5_n 300
itd0p td0_p 0 30u
itd0n td0_n 0 30u
itd1p td1_p 0 330u
itd1n td1_n 0 30u
itd2p td2_p 0 30u
itd2n td2_n 0 330u
itd3p td3_p 0 60u
itd3n td3_n 0 0
itd4p td4_p 0 360u
itd4n td4_n 0 0
itd5p td5_p 0 0
itd5n td5_n 0 360u
xd0 xd0_p xd0_n ckdp ckdn qd0_p qd0_n td0_p td0_n vbd0 vccd 0 slicer
xd1 xd1_p xd1_n ckdp ckdn qd1_p qd1_n td1_p td1_n vbd1 vccd 0 slicer
xd2 xd2_p xd2_n ckdp ckdn qd2_p qd2_n td2_p td2_n vbd2 vccd 0 slicer
xd3 xd3_p xd3_n ckdp ckdn qd3_p qd3_n td3_p td3_n vbd3 vccd 0 slicer
xd4 xd4_p xd4_n ckdp ckdn qd4_p qd4_n td4_p td4_n vbd4 vccd 0 slicer
xd5 xd5_p xd5_n ckdp ckdn qd5_p qd5_n td5_p td5_n vbd5 vccd 0 slicer

* ---- thermal memory: the data slicer's tracking threshold after a run of one bit ----
* Five data slicers with the clock held low (master tracking), each on its own legs (300 ohm) about
* vcc - 0.25 V, trim-32 sinks of the corner (as a0) with 3.5 fF, their own vb lines from the bias
* block, 10 fF on each q net. Their inputs stay at 0 V (balanced) through the transient above; before
* a second transient (below) they are set to: xw3p / xw3n +0.35 V / -0.35 V from 17.0 ns to 20.05 ns
* (a 3 ns run of ones / zeros after 17 ns balanced), xw20p / xw20n +-0.35 V from 0.1 ns to 20.05 ns
* (a 20 ns run from the balanced operating point; each run starts with a 100 ps ramp, centred on the
* start time given), xwb balanced throughout (the reference); then the
* same read for all five: to -60 mV by 20.1 ns, up to +60 mV by 20.25 ns, down to -60 mV by 20.4 ns
* (0.8 V/ns). The threshold is the mean of vid where mp - mn rises and where it falls through zero,
* so the stage's delay cancels. thermal_shift_Nns_mv = (th after zeros - th after ones) / 2, positive
* when the threshold moves toward the held bit. The HBTs' thermal nodes (t of each npn13G2: its
* temperature rise, K) of the preamplifier pair, the master input pair and their tails are read at
* 20.05 ns, the end of the run. The second transient runs with the clocks and the other cases'
* sources held at their starting levels, so only these five slicers move.
vtwp3 ntwp3 0 pwl(0 0 1n 0)
vtwn3 ntwn3 0 pwl(0 0 1n 0)
vtwp20 ntwp20 0 pwl(0 0 1n 0)
vtwn20 ntwn20 0 pwl(0 0 1n 0)
vtwb ntwb 0 pwl(0 0 1n 0)
rtwp3 ntwp3 0 1meg
rtwn3 ntwn3 0 1meg
rtwp20 ntwp20 0 1meg
rtwn20 ntwn20 0 1meg
rtwb ntwb 0 1meg
ecwp3 sxwp3_p sdcp ntwp3 0 0.5
ecnwp3 sxwp3_n sdcp ntwp3 0 -0.5
ecwn3 sxwn3_p sdcp ntwn3 0 0.5
ecnwn3 sxwn3_n sdcp ntwn3 0 -0.5
ecwp20 sxwp20_p sdcp ntwp20 0 0.5
ecnwp20 sxwp20_n sdcp ntwp20 0 -0.5
ecwn20 sxwn20_p sdcp ntwn20 0 0.5
ecnwn20 sxwn20_n sdcp ntwn20 0 -0.5
ecwb sxwb_p sdcp ntwb 0 0.5
ecnwb sxwb_n sdcp ntwb 0 -0.5
rxwp3p sxwp3_p xwp3_p 300
rxwp3n sxwp3_n xwp3_n 300
rxwn3p sxwn3_p xwn3_p 300
rxwn3n sxwn3_n xwn3_n 300
rxwp20p sxwp20_p xwp20_p 300
rxwp20n sxwp20_n xwp20_n 300
rxwn20p sxwn20_p xwn20_p 300
rxwn20n sxwn20_n xwn20_n 300
rxwbp sxwb_p xwb_p 300
rxwbn sxwb_n xwb_n 300
bitwp3p twp3_p 0 i = (temper > 100) ? 50u : ((temper < 0) ? (({vdd} > 2.5) ? 71u : 45u) : 59u)
bitwp3n twp3_n 0 i = (temper > 100) ? 50u : ((temper < 0) ? (({vdd} > 2.5) ? 71u : 45u) : 59u)
bitwn3p twn3_p 0 i = (temper > 100) ? 50u : ((temper < 0) ? (({vdd} > 2.5) ? 71u : 45u) : 59u)
bitwn3n twn3_n 0 i = (temper > 100) ? 50u : ((temper < 0) ? (({vdd} > 2.5) ? 71u : 45u) : 59u)
bitwp20p twp20_p 0 i = (temper > 100) ? 50u : ((temper < 0) ? (({vdd} > 2.5) ? 71u : 45u) : 59u)
bitwp20n twp20_n 0 i = (temper > 100) ? 50u : ((temper < 0) ? (({vdd} > 2.5) ? 71u : 45u) : 59u)
bitwn20p twn20_p 0 i = (temper > 100) ? 50u : ((temper < 0) ? (({vdd} > 2.5) ? 71u : 45u) : 59u)
bitwn20n twn20_n 0 i = (temper > 100) ? 50u : ((temper < 0) ? (({vdd} > 2.5) ? 71u : 45u) : 59u)
bitwbp twb_p 0 i = (temper > 100) ? 50u : ((temper < 0) ? (({vdd} > 2.5) ? 71u : 45u) : 59u)
bitwbn twb_n 0 i = (temper > 100) ? 50u : ((temper < 0) ? (({vdd} > 2.5) ? 71u : 45u) : 59u)
cdacwp3p twp3_p 0 3.5f
cdacwp3n twp3_n 0 3.5f
cdacwn3p twn3_p 0 3.5f
cdacwn3n twn3_n 0 3.5f
cdacwp20p twp20_p 0 3.5f
cdacwp20n twp20_n 0 3.5f
cdacwn20p twn20_p 0 3.5f
cdacwn20n twn20_n 0 3.5f
cdacwbp twb_p 0 3.5f
cdacwbn twb_n 0 3.5f
rvbwp3 nvb0 vbwp3 1k
cvbwp3 vbwp3 0 10p
rvbwn3 nvb0 vbwn3 1k
cvbwn3 vbwn3 0 10p
rvbwp20 nvb0 vbwp20 1k
cvbwp20 vbwp20 0 10p
rvbwn20 nvb0 vbwn20 1k
cvbwn20 vbwn20 0 10p
rvbwb nvb0 vbwb 1k
cvbwb vbwb 0 10p
xwp3 xwp3_p xwp3_n ckdp ckdn qwp3_p qwp3_n twp3_p twp3_n vbwp3 vccw 0 slicer
xwn3 xwn3_p xwn3_n ckdp ckdn qwn3_p qwn3_n twn3_p twn3_n vbwn3 vccw 0 slicer
xwp20 xwp20_p xwp20_n ckdp ckdn qwp20_p qwp20_n twp20_p twp20_n vbwp20 vccw 0 slicer
xwn20 xwn20_p xwn20_n ckdp ckdn qwn20_p qwn20_n twn20_p twn20_n vbwn20 vccw 0 slicer
xwb xwb_p xwb_n ckdp ckdn qwb_p qwb_n twb_p twb_n vbwb vccw 0 slicer
cw_qwp3_p qwp3_p 0 10f
cw_qwp3_n qwp3_n 0 10f
cw_qwn3_p qwn3_p 0 10f
cw_qwn3_n qwn3_n 0 10f
cw_qwp20_p qwp20_p 0 10f
cw_qwp20_n qwp20_n 0 10f
cw_qwn20_p qwn20_p 0 10f
cw_qwn20_n qwn20_n 0 10f
cw_qwb_p qwb_p 0 10f
cw_qwb_n qwb_n 0 10f
vccw vccw 0 {vdd}
* The clocked decision after a run (the hold pair's dissipation follows the held bit too): three data
* slicers on their own 5 GHz clock (25 ohm legs, 10 fF, the same phase as ck; held with ck_p low
* through the first transient, running in the second), their inputs the same legs as above:
*   xkp20: +0.35 V from 0.1 ns (a 100 ps ramp) on, every decision a one for 20 ns;
*   xkp3: the half-rate pattern's alternating decisions (the source vka, +-0.35 V, as vdhp) up to
*     16.96 ns, then +0.35 V: the fifteen decisions k = 85 .. 99 are ones (a 3 ns run);
*   xkb: alternating up to decision k = 99 (a one), the reference;
* then, from the edge before decision k = 100 (19.86 ns) on, all three on a slow ramp from +6 mV
* down to -30 mV at 24 ns (8.7 mV/ns, 1.74 mV a decision). The decision threshold is the input at the
* first decision (k = 100 .. 119) that comes out a zero, averaged with the one before (+6 mV for k = 100);
* thermal_clk_shift_Nns_mv = (reference's threshold - the threshold after the run), positive toward the
* held bit. While the ramp is read the decisions stay ones, so the hold pair keeps heating on that side,
* and the preamplifier and master input pair, near balance, cool by about a tenth (their time constant is
* about 10 ns).
vckwp sckwp 0 pulse({vdd-0.3} {vdd-0.3} 0 20p 20p 80p 200p)
vckwn sckwn 0 pulse({vdd} {vdd} 0 20p 20p 80p 200p)
rckwp sckwp ckw_p 25
rckwn sckwn ckw_n 25
cw_ckw_p ckw_p 0 10f
cw_ckw_n ckw_n 0 10f
vka nka 0 pulse(-0.35 0.35 47.5p 25p 25p 175p 400p)
rka nka 0 1meg
vtkp3 ntkr3 0 pwl(0 0 1n 0)
vtkp20 ntkp20 0 pwl(0 0 1n 0)
vtkb ntkrb 0 pwl(0 0 1n 0)
rtkr3 ntkr3 0 1meg
rtkp20 ntkp20 0 1meg
rtkrb ntkrb 0 1meg
* the selection (bench stimulus only): 0 V through the first transient (ven2 = 0), then the pulse up to
* the switch time and the run / ramp after it
ven2 en2 0 0
btkp3 ntkp3 0 v = v(en2) * ((time < 16.96n) ? v(nka) : v(ntkr3))
btkb ntkb 0 v = v(en2) * ((time < 19.76n) ? v(nka) : v(ntkrb))
ecksp3 sxkp3_p sdcp ntkp3 0 0.5
ecknp3 sxkp3_n sdcp ntkp3 0 -0.5
ecksp20 sxkp20_p sdcp ntkp20 0 0.5
ecknp20 sxkp20_n sdcp ntkp20 0 -0.5
ecksb sxkb_p sdcp ntkb 0 0.5
ecknb sxkb_n sdcp ntkb 0 -0.5
rxkp3p sxkp3_p xkp3_p 300
rxkp3n sxkp3_n xkp3_n 300
rxkp20p sxkp20_p xkp20_p 300
rxkp20n sxkp20_n xkp20_n 300
rxkbp sxkb_p xkb_p 300
rxkbn sxkb_n xkb_n 300
bitkp3p tkp3_p 0 i = (temper > 100) ? 50u : ((temper < 0) ? (({vdd} > 2.5) ? 71u : 45u) : 59u)
bitkp3n tkp3_n 0 i = (temper > 100) ? 50u : ((temper < 0) ? (({vdd} > 2.5) ? 71u : 45u) : 59u)
bitkp20p tkp20_p 0 i = (temper > 100) ? 50u : ((temper < 0) ? (({vdd} > 2.5) ? 71u : 45u) : 59u)
bitkp20n tkp20_n 0 i = (temper > 100) ? 50u : ((temper < 0) ? (({vdd} > 2.5) ? 71u : 45u) : 59u)
bitkbp tkb_p 0 i = (temper > 100) ? 50u : ((temper < 0) ? (({vdd} > 2.5) ? 71u : 45u) : 59u)
bitkbn tkb_n 0 i = (temper > 100) ? 50u : ((temper < 0) ? (({vdd} > 2.5) ? 71u : 45u) : 59u)
cdackp3p tkp3_p 0 3.5f
cdackp3n tkp3_n 0 3.5f
cdackp20p tkp20_p 0 3.5f
cdackp20n tkp20_n 0 3.5f
cdackbp tkb_p 0 3.5f
cdackbn tkb_n 0 3.5f
rvbkp3 nvb0 vbkp3 1k
cvbkp3 vbkp3 0 10p
rvbkp20 nvb0 vbkp20 1k
cvbkp20 vbkp20 0 10p
rvbkb nvb0 vbkb 1k
cvbkb vbkb 0 10p
xkp3 xkp3_p xkp3_n ckw_p ckw_n qkp3_p qkp3_n tkp3_p tkp3_n vbkp3 vccw 0 slicer
xkp20 xkp20_p xkp20_n ckw_p ckw_n qkp20_p qkp20_n tkp20_p tkp20_n vbkp20 vccw 0 slicer
xkb xkb_p xkb_n ckw_p ckw_n qkb_p qkb_n tkb_p tkb_n vbkb vccw 0 slicer
cw_qkp3_p qkp3_p 0 15f
cw_qkp3_n qkp3_n 0 15f
cw_qkp20_p qkp20_p 0 15f
cw_qkp20_n qkp20_n 0 15f
cw_qkb_p qkb_p 0 15f
cw_qkb_n qkb_n 0 15f

.control
set num_threads=1
set noaskquit
* DC and AC figures are printed at once or kept as strings (each analysis has its own plot)
* ==== DC: the error slicer's threshold at the currents of ep, en and ez (servo on) ====
alter ven dc = 1
set s_xres = 0
let kc = 0
foreach cs ep en ez
  alter vsel dc = $&kc
  let kc = kc + 1
  set s_kc = "$&kc"
  dc vin 0 0.001 0.001
  let kc = $s_kc
  let vddv = v(vcca0)[0]
  set s_vdd = "$&vddv"
  let x = (v(xv_p)[0] - v(xv_n)[0])*1e3
  echo "thx_{$cs}_mv = $&x"
  set s_th{$cs} = "$&x"
  let xr = abs(v(xlv.mp)[0] - v(xlv.mn)[0])*1e3
  if xr gt $s_xres
    set s_xres = "$&xr"
  end
* device voltages of xlv at its threshold (rows "opdc"): qp, qi and the two input tails
  let vce3 = v(tlv_n) - v(xlv.ep_p)
  let vbc3 = v(xv_p) - v(tlv_n)
  let vce4 = v(tlv_p) - v(xlv.ep_n)
  let vbc4 = v(xv_n) - v(tlv_p)
  let vce5 = v(xlv.mn) - v(xlv.ei)
  let vbc5 = v(tlv_p) - v(xlv.mn)
  let vce6 = v(xlv.mp) - v(xlv.ei)
  let vbc6 = v(tlv_n) - v(xlv.mp)
  let vce18 = v(xlv.ep) - v(xlv.erp)
  let vbc18 = v(vblv) - v(xlv.ep)
  let vce19 = v(xlv.eci) - v(xlv.eri)
  let vbc19 = v(vblv) - v(xlv.eci)
  foreach n 3 4 5 6 18 19
    let a1 = vce{$n}[0]
    let a3 = vbc{$n}[0]
    echo "opdc $cs $n $&a1 $&a3"
  end
end
echo "thx_servo_residual_mv = $s_xres"
* ---- tracking gain at ez's threshold (servo off, +-5 mV about it) ----
alter ven dc = 0
let a = $s_thez/1e3 - 0.005
let b = $s_thez/1e3 + 0.005
dc vin $&a $&b 0.005
let gx = v(xlv.mp) - v(xlv.mn)
let g = (gx[2] - gx[0])/0.01
echo "gain_track_err_ez = $&g"
alter vin dc = 0
alter vsel dc = 3
dc vin -0.005 0.005 0.005
let gx = v(xlv.mp) - v(xlv.mn)
let g = (gx[2] - gx[0])/0.01
echo "gain_track_err_mid = $&g"
alter vin dc = 0
* ==== AC: input capacitance of one leg at 5 GHz ====
ac lin 1 5g 5g
let c1 = abs(imag(i(vcip)))/(2*pi*5e9*0.5)*1e15
let c2 = abs(imag(i(vcep)))/(2*pi*5e9*0.5)*1e15
let c3 = abs(imag(i(vcyp)))/(2*pi*5e9*0.5)*1e15
echo "cin_data_ff = $&c1"
echo "cin_err_ff = $&c2"
echo "cin_dummy_ff = $&c3"
* ---- ez: the pattern at its threshold, +-20 mV ----
let zc = $s_thez/1e3
let zph = $s_vdd - 0.25 + (zc + 0.02)/2
let zpl = $s_vdd - 0.25 + (zc - 0.02)/2
let znh = $s_vdd - 0.25 - (zc + 0.02)/2
let znl = $s_vdd - 0.25 - (zc - 0.02)/2
alter @vdzp[pulse] = [ $&zph $&zpl 47.5p 25p 25p 175p 400p ]
alter @vdzn[pulse] = [ $&znh $&znl 47.5p 25p 25p 175p 400p ]
* ==== transient ====
tran 1p 3.0n 0 2p
let fails = 0
* thresholds (tracking slicers xd0..xd5): mean of vid at the rising and the falling zero crossing,
* searched from 0.39 ns (centre - 47 mV, rising) and 0.535 ns (centre + 51 mV, falling), past the
* start, where the centred slicer xd0 sits at zero
let thv = vector(6)
let c = 0
foreach x 0 1 2 3 4 5
  let vm = v(xd{$x}.mp) - v(xd{$x}.mn)
  let t1 = 0
  let t2 = 0
  let v1 = 9
  let v2 = 9
  meas tran t1 when vm=0 rise=1 td=0.39n
  meas tran t2 when vm=0 fall=1 td=0.535n
  meas tran v1 find v(ntr{$x}) at=$&t1
  meas tran v2 find v(ntr{$x}) at=$&t2
  let thv[c] = (v1 + v2)/2*1e3
  let c = c + 1
end
* tracking gain at the threshold (xd0): d(mp - mn)/d(vid) over +-5 mV (6.85 ps of the ramp)
let vm = v(xd0.mp) - v(xd0.mn)
let t1 = 0
meas tran t1 when vm=0 rise=1 td=0.39n
let ta = t1 - 6.85p
let tb = t1 + 6.85p
meas tran ga find vm at=$&ta
meas tran gb find vm at=$&tb
let x = (gb - ga)/0.01
set s_g0 = "$&x"
let x = thv[0]
set s_th0 = "$&x"
let x = thv[1]
set s_thp = "$&x"
let x = thv[2]
set s_thm = "$&x"
let x = thv[3]
set s_tht = "$&x"
let x = thv[4]
set s_thx = "$&x"
let x = thv[5]
set s_thy = "$&x"
let x = (thv[1] - thv[2])/600
set s_slope = "$&x"
let dck = v(ck_p) - v(ck_n)
* sampled sign of each case at decision k: +1 for k even, -1 for k odd (u: the opposite)
compose amp values 10 10 10 7 5 3 2 1.5 1 0.7 0.5 0.3 0.2 0.1 0.05
let nerr = vector(7)
let ndec = vector(7)
let okdec = 0.15
* cases a0 ap an ep en m ez: wrong decisions out of 13
let c = 0
foreach x a0 ap an ep en m ez
  let dq = v(q{$x}_p) - v(q{$x}_n)
  let k = 2
  let nwr = 0
  let ndd = 0
  while k < 15
    let ts = 10p + k*200p + 130p
    meas tran yq find dq at=$&ts
    let sg = 1 - 2*(k - 2*floor(k/2))
    if yq*sg lt okdec
      let nwr = nwr + 1
    end
    let ndd = ndd + 1
    let k = k + 1
  end
  let nerr[c] = nwr
  let ndec[c] = ndd
  let c = c + 1
end
* smallest input resolved (s): the smallest amplitude from which on (larger ones) all are right
let dq = v(qs_p) - v(qs_n)
let k = 2
let smin = 99
let sbad = 0
while k < 15
  let ts = 10p + k*200p + 130p
  meas tran yq find dq at=$&ts
  let sg = 1 - 2*(k - 2*floor(k/2))
  if yq*sg lt okdec
    let sbad = 1
  end
  if sbad eq 0
    let smin = amp[$&k]
  end
  let k = k + 1
end
* setup (u): the smallest delta from which on every decision is right (99 if the last is wrong)
let dq = v(qu_p) - v(qu_n)
let k = 14
let sbad = 0
let setup = 99
while k > 1
  let ts = 10p + k*200p + 130p
  meas tran yq find dq at=$&ts
  let sg = 2*(k - 2*floor(k/2)) - 1
  if yq*sg lt okdec
    let sbad = 1
  end
  if sbad eq 0
    let setup = -20 + 2.5*k
  end
  let k = k - 1
end
* clock-to-q: from the clock's crossing to q_p - q_n crossing zero, every decision k = 2..14
let ckq = vector(5)
let ckqmin = vector(5)
let c = 0
foreach x a0 m ep en ez
  let dq = v(q{$x}_p) - v(q{$x}_n)
  let cmax = 0
  let cmin = 1
  let k = 2
  while k < 15
    let te = 10p + k*200p - 60p
    let tc = 0
    meas tran tc when dck=0 rise=1 td=$&te
    let tq = 0
    meas tran tq when dq=0 cross=1 td=$&tc
    let d = tq - tc
    if d le 0
      let fails = fails + 1
    end
    if d gt cmax
      let cmax = d
    end
    if d lt cmin
      let cmin = d
    end
    let k = k + 1
  end
  let ckq[c] = cmax*1e12
  let ckqmin[c] = cmin*1e12
  let c = c + 1
end
* the other path's summer: 90 % of its step, from the clock's crossing (a0 and m)
let fbs = vector(2)
let c = 0
foreach x a0 m
  let so = v(so{$x}_p) - v(so{$x}_n)
  let ssq = so*so
  meas tran so_max max so from=0.5n to=2.95n
  let thr = (0.9*so_max)^2
  let fbmax = 0
  let k = 2
  while k < 15
    let te = 10p + k*200p - 60p
    let tc = 0
    meas tran tc when dck=0 rise=1 td=$&te
    let tz = 0
    meas tran tz when so=0 cross=1 td=$&tc
    let t90 = 0
    meas tran t90 when ssq=thr rise=1 td=$&tz
    if t90 le tz
      let fails = fails + 1
    end
    if t90 - tc gt fbmax
      let fbmax = t90 - tc
    end
    let k = k + 1
  end
  let fbs[c] = fbmax*1e12
  let c = c + 1
end
let fb_settle_ps = vecmax(fbs)
let loop_ps = fb_settle_ps + setup
* swings and current (a0; ez: its own current, the DACs' currents through its loads taken out)
meas tran q1max max v(qa0_p) from=0.5n to=2.95n
meas tran q1min min v(qa0_p) from=0.5n to=2.95n
let swing_mv = (q1max - q1min)*1e3
meas tran q2max max v(qez_p) from=0.5n to=2.95n
meas tran q2min min v(qez_p) from=0.5n to=2.95n
let swing_err_mv = (q2max - q2min)*1e3
let dma = v(xa0.mp) - v(xa0.mn)
meas tran mmax max dma from=0.5n to=2.95n
meas tran mmin min dma from=0.5n to=2.95n
let master_peak_mv = 1e3*min(abs(mmax), abs(mmin))
meas tran i1 avg i(vcca0) from=0.4n to=2.81n
let izs = i(vmezp) + i(vmezn)
meas tran izd avg izs from=0.4n to=2.81n
meas tran i2 avg i(vccez) from=0.4n to=2.81n
* the slicers' own current: the sinks' current taken out
let ia0s = i(vma0p) + i(vma0n)
meas tran ia0d avg ia0s from=0.4n to=2.81n
let idd_ma = -i1*1e3 - ia0d*1e3
let idd_err_ma = -i2*1e3 - izd*1e3
let idd_added_ma = idd_err_ma - idd_ma
let izdac_ma = izd*1e3
meas tran vbv avg v(vba0) from=0.4n to=2.81n
* held master difference at the clock's fall (end of hold) for ep and en, the weakest hold
let hmin = 1
foreach x ep en
  let dmx = v(x{$x}.mp) - v(x{$x}.mn)
  let k = 2
  while k < 15
    let ts = 10p + k*200p + 90p
    meas tran yh find dmx at=$&ts
    if abs(yh) lt hmin
      let hmin = abs(yh)
    end
    let k = k + 1
  end
end
let hold_diff_min_mv = hmin*1e3
* ---- device voltages from 0.5 ns on: a0 (summary only) and the error slicers ep, en, ez (op rows) ----
let win = 10*(time lt 0.5n)
let vcemax = 0
let vcemin = 9
let vbcsw = -9
let vbctl = -9
let vcetl = 9
let rvmin = 0*vector(22)
let rvmax = 0*vector(22)
let rbmax = 0*vector(22)
let cx = 0
let rvmin = rvmin + 9
let rbmax = rbmax - 9
foreach x a0 ep en ez
* 1 qf_p
  let vce1 = v(vcc{$x}) - v(x{$x}.ckf_p)
  let vbc1 = v(ck_p) - v(vcc{$x})
* 2 qf_n
  let vce2 = v(vcc{$x}) - v(x{$x}.ckf_n)
  let vbc2 = v(ck_n) - v(vcc{$x})
* 3 qp_p
  let vce3 = v(t{$x}_n) - v(x{$x}.ep_p)
  let vbc3 = v(d{$x}_p) - v(t{$x}_n)
* 4 qp_n
  let vce4 = v(t{$x}_p) - v(x{$x}.ep_n)
  let vbc4 = v(d{$x}_n) - v(t{$x}_p)
* 5 qi_p
  let vce5 = v(x{$x}.mn) - v(x{$x}.ei)
  let vbc5 = v(t{$x}_p) - v(x{$x}.mn)
* 6 qi_n
  let vce6 = v(x{$x}.mp) - v(x{$x}.ei)
  let vbc6 = v(t{$x}_n) - v(x{$x}.mp)
* 7 qh_p
  let vce7 = v(x{$x}.mn) - v(x{$x}.eh)
  let vbc7 = v(x{$x}.mp) - v(x{$x}.mn)
* 8 qh_n
  let vce8 = v(x{$x}.mp) - v(x{$x}.eh)
  let vbc8 = v(x{$x}.mn) - v(x{$x}.mp)
* 9 qm_h
  let vce9 = v(x{$x}.eh) - v(x{$x}.etm)
  let vbc9 = v(x{$x}.ckf_p) - v(x{$x}.eh)
* 10 qm_d
  let vce10 = v(x{$x}.edd) - v(x{$x}.etm)
  let vbc10 = v(x{$x}.ckf_n) - v(x{$x}.edd)
* 11 qdd
  let vce11 = v(vcc{$x}) - v(x{$x}.edd)
  let vbc11 = 0*time
* 12 qs_p
  let vce12 = v(q{$x}_n) - v(x{$x}.es)
  let vbc12 = v(x{$x}.mp) - v(q{$x}_n)
* 13 qs_n
  let vce13 = v(q{$x}_p) - v(x{$x}.es)
  let vbc13 = v(x{$x}.mn) - v(q{$x}_p)
* 14 qk_p
  let vce14 = v(q{$x}_n) - v(x{$x}.ek)
  let vbc14 = v(q{$x}_p) - v(q{$x}_n)
* 15 qk_n
  let vce15 = v(q{$x}_p) - v(x{$x}.ek)
  let vbc15 = v(q{$x}_n) - v(q{$x}_p)
* 16 qs_t
  let vce16 = v(x{$x}.es) - v(x{$x}.ets)
  let vbc16 = v(x{$x}.ckf_p) - v(x{$x}.es)
* 17 qs_h
  let vce17 = v(x{$x}.ek) - v(x{$x}.ets)
  let vbc17 = v(x{$x}.ckf_n) - v(x{$x}.ek)
* 18 qtp
  let vce18 = v(x{$x}.ep) - v(x{$x}.erp)
  let vbc18 = v(vb{$x}) - v(x{$x}.ep)
* 19 qti
  let vce19 = v(x{$x}.eci) - v(x{$x}.eri)
  let vbc19 = v(vb{$x}) - v(x{$x}.eci)
* 20 qtm
  let vce20 = v(x{$x}.etm) - v(x{$x}.erm)
  let vbc20 = v(vb{$x}) - v(x{$x}.etm)
* 21 qts
  let vce21 = v(x{$x}.ets) - v(x{$x}.ers)
  let vbc21 = v(vb{$x}) - v(x{$x}.ets)
  foreach n 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21
    let a = vecmax(vce{$n} - win)
    if a gt vcemax
      let vcemax = a
    end
    let a = vecmin(vce{$n} + win)
    if a lt vcemin
      let vcemin = a
    end
    let a = vecmax(vbc{$n} - win)
    if $n lt 18
      if a gt vbcsw
        let vbcsw = a
      end
    else
      if a gt vbctl
        let vbctl = a
      end
      let b = vecmin(vce{$n} + win)
      if b lt vcetl
        let vcetl = b
      end
    end
  end
  if cx gt 0
    foreach n 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21
      let a = vecmin(vce{$n} + win)
      if a lt rvmin[$n]
        let rvmin[$n] = a
      end
      let a = vecmax(vce{$n} - win)
      if a gt rvmax[$n]
        let rvmax[$n] = a
      end
      let a = vecmax(vbc{$n} - win)
      if a gt rbmax[$n]
        let rbmax[$n] = a
      end
    end
  end
  let cx = cx + 1
end
let vbc_max = max(vbcsw, vbctl)
let ervcemax = vecmax(rvmax[1,21])
let ervcemin = vecmin(rvmin[1,21])
let ervbcmax = vecmax(rbmax[1,21])
let wrong_a0 = nerr[0]
let wrong_ap = nerr[1]
let wrong_an = nerr[2]
let wrong_ep = nerr[3]
let wrong_en = nerr[4]
let wrong_10mv = nerr[5]
let wrong_ez = nerr[6]
let dec_a0 = ndec[0]
let dec_ap = ndec[1]
let dec_an = ndec[2]
let dec_ep = ndec[3]
let dec_en = ndec[4]
let dec_10mv = ndec[5]
let dec_ez = ndec[6]
let ck_to_q_max_ps = ckq[0]
let ck_to_q_min_ps = ckqmin[0]
let ck_to_q_10mv_max_ps = ckq[1]
let ck_to_q_10mv_min_ps = ckqmin[1]
let ck_to_q_level_max_ps = max(ckq[2], ckq[3])
let ck_to_q_err20_max_ps = ckq[4]
let ck_to_q_err20_min_ps = ckqmin[4]
let sens_min_mv = smin
let setup_ps = setup
let meas_fails = fails
echo "wrong_a0 = $&wrong_a0"
echo "dec_a0 = $&dec_a0"
echo "wrong_trim_p = $&wrong_ap"
echo "dec_trim_p = $&dec_ap"
echo "wrong_trim_n = $&wrong_an"
echo "dec_trim_n = $&dec_an"
echo "wrong_level_p = $&wrong_ep"
echo "dec_level_p = $&dec_ep"
echo "wrong_level_n = $&wrong_en"
echo "dec_level_n = $&dec_en"
echo "wrong_err_20mv = $&wrong_ez"
echo "dec_err_20mv = $&dec_ez"
echo "wrong_10mv = $&wrong_10mv"
echo "dec_10mv = $&dec_10mv"
echo "sens_min_mv = $&sens_min_mv"
echo "meas_fails = $&meas_fails"
echo "ck_to_q_max_ps = $&ck_to_q_max_ps"
echo "ck_to_q_min_ps = $&ck_to_q_min_ps"
echo "ck_to_q_10mv_max_ps = $&ck_to_q_10mv_max_ps"
echo "ck_to_q_10mv_min_ps = $&ck_to_q_10mv_min_ps"
echo "ck_to_q_level_max_ps = $&ck_to_q_level_max_ps"
echo "ck_to_q_err20_max_ps = $&ck_to_q_err20_max_ps"
echo "ck_to_q_err20_min_ps = $&ck_to_q_err20_min_ps"
echo "fb_settle_ps = $&fb_settle_ps"
echo "setup_ps = $&setup_ps"
echo "loop_ps = $&loop_ps"
echo "swing_mv = $&swing_mv"
echo "swing_err_mv = $&swing_err_mv"
echo "master_peak_mv = $&master_peak_mv"
echo "hold_diff_min_mv = $&hold_diff_min_mv"
echo "idd_ma = $&idd_ma"
echo "idd_err_ma = $&idd_err_ma"
echo "idd_err_added_ma = $&idd_added_ma"
echo "err_dac_current_ma = $&izdac_ma"
echo "vb_v = $&vbv"
echo "vce_max = $&vcemax"
echo "vce_min = $&vcemin"
echo "vce_tail_min = $&vcetl"
echo "vbc_max = $&vbc_max"
echo "vbc_max_sw = $&vbcsw"
echo "vbc_max_tail = $&vbctl"
echo "err_vce_max = $&ervcemax"
echo "err_vce_min = $&ervcemin"
echo "err_vbc_max = $&ervbcmax"
echo "th_zero_mv = $s_th0"
echo "th_p300_mv = $s_thp"
echo "th_m300_mv = $s_thm"
echo "th_trim60_mv = $s_tht"
echo "th_p360_mv = $s_thx"
echo "th_m360_mv = $s_thy"
echo "th_mv_per_ua = $s_slope"
echo "gain_track = $s_g0"
* op table of the error slicer (ep, en, ez over the transient, the worst of the three):
* device, Vce min, Vce max, Vbc max (V)
let kk = 1
foreach dv qf_p qf_n qp_p qp_n qi_p qi_n qh_p qh_n qm_h qm_d qdd qs_p qs_n qk_p qk_n qs_t qs_h qtp qti qtm qts
  let a1 = rvmin[kk]
  let a2 = rvmax[kk]
  let a3 = rbmax[kk]
  echo "op $dv $&a1 $&a2 $&a3"
  let kk = kk + 1
end
* ==== thermal memory (a second transient, after every figure above is printed) ====
* the clocks held low (ck_p below ck_n: every master tracking), every other case's input at the
* common mode, the triangles of xd0..xd5 and the falling amplitude at their starting levels
let vcmx = $s_vdd - 0.25
let vckl = $s_vdd - 0.3
let vckh = $s_vdd
alter @vckp[pulse] = [ $&vckl $&vckl 0 20p 20p 80p 200p ]
alter @vckn[pulse] = [ $&vckh $&vckh 0 20p 20p 80p 200p ]
alter @vc2p[pulse] = [ $&vckl $&vckl 130p 20p 20p 180p 400p ]
alter @vc2n[pulse] = [ $&vckh $&vckh 130p 20p 20p 180p 400p ]
alter @vdhp[pulse] = [ $&vcmx $&vcmx 47.5p 25p 25p 175p 400p ]
alter @vdhn[pulse] = [ $&vcmx $&vcmx 47.5p 25p 25p 175p 400p ]
alter @vdzp[pulse] = [ $&vcmx $&vcmx 47.5p 25p 25p 175p 400p ]
alter @vdzn[pulse] = [ $&vcmx $&vcmx 47.5p 25p 25p 175p 400p ]
alter @vdmp[pulse] = [ $&vcmx $&vcmx 47.5p 25p 25p 175p 400p ]
alter @vdmn[pulse] = [ $&vcmx $&vcmx 47.5p 25p 25p 175p 400p ]
alter @vdup[pulse] = [ $&vcmx $&vcmx 25p 25p 25p 170p 390p ]
alter @vdun[pulse] = [ $&vcmx $&vcmx 25p 25p 25p 170p 390p ]
alter @vst[pwl] = [ 0 0.01 1n 0.01 ]
alter @vtr0[pwl] = [ 0 0 1n 0 ]
alter @vtr1[pwl] = [ 0 0.13 1n 0.13 ]
alter @vtr2[pwl] = [ 0 -0.13 1n -0.13 ]
alter @vtr3[pwl] = [ 0 0.028 1n 0.028 ]
alter @vtr4[pwl] = [ 0 0.156 1n 0.156 ]
alter @vtr5[pwl] = [ 0 -0.156 1n -0.156 ]
* the runs (+-0.35 V, 100 ps ramps) and the read triangle
alter @vtwp3[pwl] = [ 0 0 16.95n 0 17.05n 0.35 20.05n 0.35 20.1n -0.06 20.25n 0.06 20.4n -0.06 20.45n 0 ]
alter @vtwn3[pwl] = [ 0 0 16.95n 0 17.05n -0.35 20.05n -0.35 20.1n -0.06 20.25n 0.06 20.4n -0.06 20.45n 0 ]
alter @vtwp20[pwl] = [ 0 0 0.05n 0 0.15n 0.35 20.05n 0.35 20.1n -0.06 20.25n 0.06 20.4n -0.06 20.45n 0 ]
alter @vtwn20[pwl] = [ 0 0 0.05n 0 0.15n -0.35 20.05n -0.35 20.1n -0.06 20.25n 0.06 20.4n -0.06 20.45n 0 ]
alter @vtwb[pwl] = [ 0 0 20.05n 0 20.1n -0.06 20.25n 0.06 20.4n -0.06 20.45n 0 ]
* the clocked cases: their clock running, the runs, the reference and the read ramp
alter @vckwp[pulse] = [ $&vckl $&vckh 0 20p 20p 80p 200p ]
alter @vckwn[pulse] = [ $&vckh $&vckl 0 20p 20p 80p 200p ]
alter ven2 dc = 1
alter @vtkp20[pwl] = [ 0 0 0.05n 0 0.15n 0.35 19.8475n 0.35 19.8725n 0.006 24n -0.03 ]
alter @vtkp3[pwl] = [ 0 0.35 19.8475n 0.35 19.8725n 0.006 24n -0.03 ]
alter @vtkb[pwl] = [ 0 0.35 19.8475n 0.35 19.8725n 0.006 24n -0.03 ]
* time step at most 5 ps: the read's crossings are within 0.02 mV of a 1 ps run (a stand-alone deck
* of these slicers at ss_hot); with 8 ps or more this deck lost its time step in the first 0.1 ns at tt
* (the HBTs' self-heating: "The temperature limiting function received NaN")
tran 5p 24n 0 5p
let twfails = 0
let thw = vector(5)
let c = 0
foreach x p3 n3 p20 n20 b
  let vm = v(xw{$x}.mp) - v(xw{$x}.mn)
  let t1 = 0
  let t2 = 0
  meas tran t1 when vm=0 rise=1 td=20.1n
  meas tran t2 when vm=0 fall=1 td=20.25n
  if t1 lt 20.1n
    let twfails = twfails + 1
  end
  if t2 lt 20.25n
    let twfails = twfails + 1
  end
  meas tran v1 find v(ntw{$x}) at=$&t1
  meas tran v2 find v(ntw{$x}) at=$&t2
  let thw[c] = (v1 + v2)/2*1e3
  let c = c + 1
* temperature rise (K) of the preamplifier pair, its tail, the master input pair and its tail
  let r1 = 0
  let r2 = 0
  let r3 = 0
  let r4 = 0
  let r5 = 0
  let r6 = 0
  meas tran r1 find v(xw{$x}.xqp_p.t) at=20.05n
  meas tran r2 find v(xw{$x}.xqp_n.t) at=20.05n
  meas tran r3 find v(xw{$x}.xqtp.t) at=20.05n
  meas tran r4 find v(xw{$x}.xqi_p.t) at=20.05n
  meas tran r5 find v(xw{$x}.xqi_n.t) at=20.05n
  meas tran r6 find v(xw{$x}.xqti.t) at=20.05n
  echo "thermal_rise_k $x qp_p $&r1 qp_n $&r2 qtp $&r3 qi_p $&r4 qi_n $&r5 qti $&r6"
  let dpre = r1 - r2
  let dmin = r4 - r5
  set s_dpre{$x} = "$&dpre"
  set s_dmin{$x} = "$&dmin"
end
let th_p3 = thw[0]
let th_n3 = thw[1]
let th_p20 = thw[2]
let th_n20 = thw[3]
let th_b = thw[4]
let shift3 = (thw[1] - thw[0])/2
let shift20 = (thw[3] - thw[2])/2
echo "thermal_th_ones_3ns_mv = $&th_p3"
echo "thermal_th_zeros_3ns_mv = $&th_n3"
echo "thermal_th_ones_20ns_mv = $&th_p20"
echo "thermal_th_zeros_20ns_mv = $&th_n20"
echo "thermal_th_ref_mv = $&th_b"
echo "thermal_shift_3ns_mv = $&shift3"
echo "thermal_shift_20ns_mv = $&shift20"
echo "thermal_dt_pre_3ns_k = $s_dprep3"
echo "thermal_dt_pre_20ns_k = $s_dprep20"
echo "thermal_dt_min_3ns_k = $s_dminp3"
echo "thermal_dt_min_20ns_k = $s_dminp20"
* clocked: the first decision k >= 100 (read 130 ps after the crossing t_k = 10 ps + k * 200 ps) that
* is a zero; the threshold is the mean of the inputs at its crossing and at the crossing before
let thk = vector(3)
let c = 0
foreach x p3 p20 b
  let dq = v(qk{$x}_p) - v(qk{$x}_n)
  let kf = 0
  let k = 100
  while k < 120
    let ts = 10p + k*200p + 130p
    meas tran yq find dq at=$&ts
    if kf eq 0
      if yq lt 0
        let kf = k
      end
    end
    let k = k + 1
  end
  if kf eq 0
    let twfails = twfails + 1
    let thk[c] = -99
  else
    let ta = 10p + kf*200p
    let tb = ta - 200p
    meas tran w1 find v(ntk{$x}) at=$&ta
    meas tran w2 find v(ntk{$x}) at=$&tb
    if kf eq 100
      let w2 = 0.006
    end
    let thk[c] = (w1 + w2)/2*1e3
  end
* the hold pair's temperature rise (K) at the last run decision's hold (19.9 ns)
  meas tran h1 find v(xk{$x}.xqh_p.t) at=19.9n
  meas tran h2 find v(xk{$x}.xqh_n.t) at=19.9n
  echo "thermal_clk_rise_k $x qh_p $&h1 qh_n $&h2 first_zero_k $&kf"
  let c = c + 1
end
let thk_p3 = thk[0]
let thk_p20 = thk[1]
let thk_b = thk[2]
let kshift3 = thk[2] - thk[0]
let kshift20 = thk[2] - thk[1]
echo "thermal_clk_th_ones_3ns_mv = $&thk_p3"
echo "thermal_clk_th_ones_20ns_mv = $&thk_p20"
echo "thermal_clk_th_ref_mv = $&thk_b"
echo "thermal_clk_shift_3ns_mv = $&kshift3"
echo "thermal_clk_shift_20ns_mv = $&kshift20"
echo "thermal_meas_fails = $&twfails"
.endc
.end
