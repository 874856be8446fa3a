* dfe_sum bench: gain, bandwidth, tap step and feedback settling (schematic)
* Sources: the input from a 150 ohm-per-leg source (the unity-gain buffer's
* output resistance), the feedback from a 375 ohm-per-leg CML source with 20 ps
* edges (a slicer output), the tap current from one npn13G2 sink set to 1.0 mA
* (a tap_dac stand-in of the same device kind). Load: the slicer's input pair
* (npn13G2 pair, degenerated, 1 mA tail) on each output.
* Models and standard cells: signoff's header and netlist (they replace a deck's own .lib and .include
* lines); a stand-alone run includes the corner's .lib lines from $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models
* and $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice first.
.param vdd=2.5
.param vddl=1.2
.include ../../blocks/dfe_sum.sp
.param vcmin={vdd-0.25}
vcc vcc 0 {vdd}
* tail bias as the bias block gives it, through its output resistance
vvb vbs 0 1.04
rvb vbs vb 1k
cvb vb 0 10p
* input: differential source with AC 1, 150 ohm per leg
vip sip 0 dc {vcmin} ac 0.5 pulse({vcmin} {vcmin} 0 1p 1p 1 2)
vin sin 0 dc {vcmin} ac -0.5
rip sip in_p 150
rin sin in_n 150
* feedback: slicer-like source, 375 ohm per leg, 20 ps edges, starts at fb = 0
vfp sfp 0 pulse({vdd-0.3} {vdd} 200p 20p 20p 400p 1n)
vfn sfn 0 pulse({vdd} {vdd-0.3} 200p 20p 20p 400p 1n)
rfp sfp fb_p 375
rfn sfn fb_n 375
* tap_dac stand-in: one npn13G2 sink at 1.0 mA
xqtap itap vb etap 0 npn13G2 Nx=1
xretap etap 0 0 rppd w=2u l=1.0u
xdut in_p in_n fb_p fb_n out_p out_n itap vb vcc 0 dfe_sum
* next stage: slicer input pair (degenerated npn13G2 pair)
xl1 vcc out_p le1 0 npn13G2 Nx=1
xl2 vcc out_n le2 0 npn13G2 Nx=1
rldeg le1 le2 300
xls1 le1 vb ls1 0 npn13G2 Nx=1
xls2 le2 vb ls2 0 npn13G2 Nx=1
rls1 ls1 0 320
rls2 ls2 0 320
.control
op
let ivcc = -i(vcc)
let vce_m1 = v(out_n) - v(xdut.em1)
let vce_m2 = v(out_p) - v(xdut.em2)
let vce_s1 = v(xdut.em1) - v(xdut.es1)
let vce_t1 = v(out_p) - v(itap)
let vce_t2 = v(out_n) - v(itap)
let vcemax = vecmax(vce_m1)
let vcemin = vecmin(vce_s1)
echo "cm_out_v = $&v(out_p)"
echo "vce_main_v = $&vce_m1"
echo "vce_tail_v = $&vce_s1"
echo "vce_tap_v = $&vce_t2"
let itail = i(vcc)
ac dec 20 1e6 50e9
let g = vdb(out_p,out_n)
meas ac gdc find g at=1e7
let g3 = gdc - 3
meas ac f3db when g=g3 fall=1
echo "gain_db = $&gdc"
let bwg = f3db/1e9
echo "bw_ghz = $&bwg"
tran 0.5p 800p
let vod = v(out_p) - v(out_n)
meas tran v0 avg vod from=100p to=190p
meas tran v1 avg vod from=400p to=590p
let step = v1 - v0
let tapmv = abs(step)*1000/2
echo "tap_h1_mv = $&tapmv"
let v90 = v0 + 0.9*step
meas tran t90 when vod=v90 cross=1
let tset = (t90 - 210p)*1e12
echo "fb_settle_90_ps = $&tset"
.endc
.end
