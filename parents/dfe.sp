* dfe: the half-rate one-tap direct-feedback DFE (parent; leaf blocks only).
* Two summers (even, odd) share the buffer's output. Each summer's tap pair is
* driven straight from the OTHER path's slicer output: no retiming latch in the
* loop, so the loop delay is one slicer's clock-to-q plus one summer's settling,
* within 1 UI (100 ps). The even slicer samples on the rising edge of ck
* (ck_p above ck_n); the odd slicer gets ck_p and ck_n swapped and samples
* 100 ps later. The error slicer samples the even summer at the even instant;
* its threshold is moved by the level DAC and its own trim DAC, both at its trim
* nodes; it is the slicer block with its error instance parameters (a 1.6 mA
* preamplifier with 300 ohm a side of degeneration and 120 ohm loads, sized for the
* level DAC's 0.70 mA plus its own 7-bit trim DAC's 320 uA (trim_dac ifs=320u; the data
* slicers' trim DACs carry 180 uA, both at the 6-bit design's step): blocks/slicer.sp, blocks/trim_dac.sp). Because it loads the
* even summer beside the even slicer, the odd summer carries the same input stage as a
* dummy (epre_dummy, 1.6 mA), so the two summers see the same load.
* Both tap DACs take the one tap code (h1 is the same on both paths).
* Each slicer has its own trim DAC on its preamplifier's output nodes (it_p/it_n, ahead of
* the master: blocks/slicer.sp), not on the master's loads.
* Wire loads (estimates, no layout yet): 18 fF on each leg of de, do and dx, the slicer
* outputs that run to the other path's summer (the feedback nets de and do) and to the 1:2
* tree or the error latch; 15 fF on each leg of the summer outputs se and so, the nets from
* each summer to its slicer(s) (on top of the 12 fF inside dfe_sum, which is the summer's own
* output wiring).
.subckt dfe in_p in_n ck_p ck_n de_p de_n do_p do_n dx_p dx_n
+ tap0 tap1 tap2 tap3 tap4 tap5 trime0 trime1 trime2 trime3 trime4 trime5 trime6 trimo0 trimo1 trimo2 trimo3 trimo4 trimo5 trimo6
+ trimx0 trimx1 trimx2 trimx3 trimx4 trimx5 trimx6 lvl0 lvl1 lvl2 lvl3 lvl4 lvl5 vb vddl vcc vss
xsume in_p in_n do_p do_n se_p se_n itape vb vcc vss dfe_sum
xsumo in_p in_n de_p de_n so_p so_n itapo vb vcc vss dfe_sum
xtape tap0 tap1 tap2 tap3 tap4 tap5 itape vb vddl vcc vss tap_dac
xtapo tap0 tap1 tap2 tap3 tap4 tap5 itapo vb vddl vcc vss tap_dac
xsle se_p se_n ck_p ck_n de_p de_n ite_p ite_n vb vcc vss slicer
xslo so_p so_n ck_n ck_p do_p do_n ito_p ito_n vb vcc vss slicer
xslx se_p se_n ck_p ck_n dx_p dx_n itx_p itx_n vb vcc vss slicer rdg=300 rlp=120 rep=108 ntp=2 wlp=8
* the error slicer's input stage as a dummy load on the odd summer (the even summer carries the error slicer)
xdyo so_p so_n vb vcc vss epre_dummy
xtre trime0 trime1 trime2 trime3 trime4 trime5 trime6 ite_p ite_n vb vddl vcc vss trim_dac ifs=180u
xtro trimo0 trimo1 trimo2 trimo3 trimo4 trimo5 trimo6 ito_p ito_n vb vddl vcc vss trim_dac ifs=180u
xtrx trimx0 trimx1 trimx2 trimx3 trimx4 trimx5 trimx6 itx_p itx_n vb vddl vcc vss trim_dac ifs=320u
xlvl lvl0 lvl1 lvl2 lvl3 lvl4 lvl5 itx_p itx_n vb vddl vcc vss lvl_dac
* estimated wire loads between blocks
cw_de_p de_p vss 18f
cw_de_n de_n vss 18f
cw_do_p do_p vss 18f
cw_do_n do_n vss 18f
cw_dx_p dx_p vss 18f
cw_dx_n dx_n vss 18f
cw_se_p se_p vss 15f
cw_se_n se_n vss 15f
cw_so_p so_p vss 15f
cw_so_n so_n vss 15f
.ends dfe
