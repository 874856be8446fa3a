cml2cmos bench: CML level A (375 ohm source, 20 ps edges) to 0..vddl CMOS, clock and PRBS7 data
* Two instances of the block, as used in the slice:
*   xck: the 1.25 GHz clock converter, loaded by what it drives: cmos_div4's ck input and nine
*        cmos_demux4 ck inputs (each of them one sg13g2_inv_1, the real input cell), plus 40 fF of
*        estimated wire for the clock net across the nine demultiplexers.
*   xd : a 1.25 Gb/s data converter (PRBS7, 127 bits), loaded by a cmos_demux4 d input (the D pin of
*        an sg13g2_dfrbpq_1, the real input flop) plus 15 fF of estimated wire.
* Sources: each CML side is the Thevenin equivalent of a cml_latch output: 375 ohm (its load
* resistor) from an open-circuit voltage of vcc (high) or vcc - 0.3 V (low), 20 ps linear edges,
* 10 fF of estimated wire at each input pin.
* vb: emulates the bias block (vb = Vbe of an npn13G2 at 100 uA + 0.25 V, so it follows
* temperature as the real line does), through 1 kohm with 10 pF to vss; the block itself leaves
* vb unconnected (its bias comes from vddl), so this only loads nothing.
*   xpu: a third instance whose vddl (vddl_pu) is held at 0 until 5 ns and ramps up by 6 ns, vcc
*        (its own vcc_pu) on from the start: its sinks are off until then, which is the state at power-up when
*        vcc leads vddl. Its level-shifted nodes must stay under vddl meanwhile.
* Figures: tpd_r_ps / tpd_f_ps (differential input zero crossing to out at vddl/2, clock
* instance, mean of 8 edges), duty_pct and dcd_pct (|t_high - t_low| / T, clock out), data
* instance delays, errors / bits (each data output bit at its centre against the PRBS7 sent),
* supply currents of each instance, worst npn13G2 Vce (the four emitter followers), lp_cm_v
* (level-shifted common mode), lp_max_v (highest lv PMOS gate, both instances, whole run),
* tail_vsd_min_v (the input pair's tail PMOS, clock instance, from 20 ns), lp_off_max_v (xpu's
* lp/ln while its vddl is 0, 0..5 ns) and lp_pu_max_v (xpu's lp/ln from 5 ns on).
* Models and standard cells: signoff's header and netlist (they replace a deck's own .lib and .include
* lines); a stand-alone run includes the corner's .lib lines from $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models
* and $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice first.
.param vdd=2.5
.param vddl=1.2
.include ../../blocks/cml2cmos.sp

* supplies: one pair for each instance (currents measured apart), one for loads and sources
vcck vcc_ck 0 {vdd}
vddlck vddl_ck 0 {vddl}
vccd vcc_d 0 {vdd}
vddld vddl_d 0 {vddl}
vddll vddl_l 0 {vddl}
vccs vcc_s 0 {vdd}
vccpu vcc_pu 0 {vdd}
vddlpu vddl_pu 0 pwl(0 0 5n 0 6n {vddl})

* tail-bias emulation (bench only)
ibr vcc_s nbd 100u
xqbd nbd nbd 0 0 npn13G2 Nx=1
ebv nbv 0 nbd 0 1
vbofs nbv2 nbv 0.25
rbv nbv2 vb 1k
cbv vb 0 10p

* 1.25 GHz CML clock: in_p high for the first half period after each rising edge
vckp sckp vcc_s pulse(-0.3 0 0.99n 20p 20p 380p 800p)
vckn sckn vcc_s pulse(0 -0.3 0.99n 20p 20p 380p 800p)
rckp sckp ckp 375
rckn sckn ckn 375
cw_ckp ckp 0 10f
cw_ckn ckn 0 10f
xck ckp ckn ck vb vcc_ck vddl_ck 0 cml2cmos
* clock load: cmos_div4 ck input and nine cmos_demux4 ck inputs (one sg13g2_inv_1 each)
xlck0 lck0 ck vddl_l 0 sg13g2_inv_1
xlck1 lck1 ck vddl_l 0 sg13g2_inv_1
xlck2 lck2 ck vddl_l 0 sg13g2_inv_1
xlck3 lck3 ck vddl_l 0 sg13g2_inv_1
xlck4 lck4 ck vddl_l 0 sg13g2_inv_1
xlck5 lck5 ck vddl_l 0 sg13g2_inv_1
xlck6 lck6 ck vddl_l 0 sg13g2_inv_1
xlck7 lck7 ck vddl_l 0 sg13g2_inv_1
xlck8 lck8 ck vddl_l 0 sg13g2_inv_1
xlck9 lck9 ck vddl_l 0 sg13g2_inv_1
* estimated wire of the clock net
cw_ck ck 0 40f

* 1.25 Gb/s PRBS7 data, first bit boundary at 3 ns
vdp sdp vcc_s pwl(
+ 0p -0.3 7790p -0.3 7810p 0 8590p 0 8610p -0.3 12590p -0.3
+ 12610p 0 14190p 0 14210p -0.3 17390p -0.3 17410p 0 18190p 0
+ 18210p -0.3 18990p -0.3 19010p 0 19790p 0 19810p -0.3 22190p -0.3
+ 22210p 0 25390p 0 25410p -0.3 26990p -0.3 27010p 0 27790p 0
+ 27810p -0.3 30190p -0.3 30210p 0 30990p 0 31010p -0.3 31790p -0.3
+ 31810p 0 33390p 0 33410p -0.3 34990p -0.3 35010p 0 37390p 0
+ 37410p -0.3 38190p -0.3 38210p 0 38990p 0 39010p -0.3 39790p -0.3
+ 39810p 0 40590p 0 40610p -0.3 42190p -0.3 42210p 0 46190p 0
+ 46210p -0.3 46990p -0.3 47010p 0 47790p 0 47810p -0.3 50990p -0.3
+ 51010p 0 53390p 0 53410p -0.3 55790p -0.3 55810p 0 56590p 0
+ 56610p -0.3 58190p -0.3 58210p 0 58990p 0 59010p -0.3 60590p -0.3
+ 60610p 0 62190p 0 62210p -0.3 62990p -0.3 63010p 0 64590p 0
+ 64610p -0.3 65390p -0.3 65410p 0 66190p 0 66210p -0.3 66990p -0.3
+ 67010p 0 68590p 0 68610p -0.3 69390p -0.3 69410p 0 72590p 0
+ 72610p -0.3 73390p -0.3 73410p 0 74990p 0 75010p -0.3 77390p -0.3
+ 77410p 0 78990p 0 79010p -0.3 79790p -0.3 79810p 0 80590p 0
+ 80610p -0.3 82190p -0.3 82210p 0 82990p 0 83010p -0.3 83790p -0.3
+ 83810p 0 86190p 0 86210p -0.3 86990p -0.3 87010p 0 89390p 0
+ 89410p -0.3 90990p -0.3 91010p 0 92590p 0 92610p -0.3 94190p -0.3
+ 94210p 0 94990p 0 95010p -0.3 95790p -0.3 95810p 0 96590p 0
+ 96610p -0.3 97390p -0.3 97410p 0 98190p 0 98210p -0.3 98990p -0.3
+ 99010p 0 )
vdn sdn vcc_s pwl(
+ 0p 0 7790p 0 7810p -0.3 8590p -0.3 8610p 0 12590p 0
+ 12610p -0.3 14190p -0.3 14210p 0 17390p 0 17410p -0.3 18190p -0.3
+ 18210p 0 18990p 0 19010p -0.3 19790p -0.3 19810p 0 22190p 0
+ 22210p -0.3 25390p -0.3 25410p 0 26990p 0 27010p -0.3 27790p -0.3
+ 27810p 0 30190p 0 30210p -0.3 30990p -0.3 31010p 0 31790p 0
+ 31810p -0.3 33390p -0.3 33410p 0 34990p 0 35010p -0.3 37390p -0.3
+ 37410p 0 38190p 0 38210p -0.3 38990p -0.3 39010p 0 39790p 0
+ 39810p -0.3 40590p -0.3 40610p 0 42190p 0 42210p -0.3 46190p -0.3
+ 46210p 0 46990p 0 47010p -0.3 47790p -0.3 47810p 0 50990p 0
+ 51010p -0.3 53390p -0.3 53410p 0 55790p 0 55810p -0.3 56590p -0.3
+ 56610p 0 58190p 0 58210p -0.3 58990p -0.3 59010p 0 60590p 0
+ 60610p -0.3 62190p -0.3 62210p 0 62990p 0 63010p -0.3 64590p -0.3
+ 64610p 0 65390p 0 65410p -0.3 66190p -0.3 66210p 0 66990p 0
+ 67010p -0.3 68590p -0.3 68610p 0 69390p 0 69410p -0.3 72590p -0.3
+ 72610p 0 73390p 0 73410p -0.3 74990p -0.3 75010p 0 77390p 0
+ 77410p -0.3 78990p -0.3 79010p 0 79790p 0 79810p -0.3 80590p -0.3
+ 80610p 0 82190p 0 82210p -0.3 82990p -0.3 83010p 0 83790p 0
+ 83810p -0.3 86190p -0.3 86210p 0 86990p 0 87010p -0.3 89390p -0.3
+ 89410p 0 90990p 0 91010p -0.3 92590p -0.3 92610p 0 94190p 0
+ 94210p -0.3 94990p -0.3 95010p 0 95790p 0 95810p -0.3 96590p -0.3
+ 96610p 0 97390p 0 97410p -0.3 98190p -0.3 98210p 0 98990p 0
+ 99010p -0.3 )
rdp sdp dp 375
rdn sdn dn 375
cw_dp dp 0 10f
cw_dn dn 0 10f
xd dp dn dout vb vcc_d vddl_d 0 cml2cmos
* data load: the demultiplexer's input flop (D pin), clock held low, plus estimated wire
xld lq dlck dout vddl_l vddl_l 0 sg13g2_dfrbpq_1
vdlck dlck 0 0
cw_dout dout 0 15f

* power-up instance: the clock input, vddl late; one sg13g2_inv_1 as its load
xpu ckp ckn pout vb vcc_pu vddl_pu 0 cml2cmos
xlpu lpu pout vddl_l 0 sg13g2_inv_1

.control
set noaskquit
tran 5p 106.1n
let lvl = mean(v(vddl_ck))/2
let vdck = v(ckp) - v(ckn)
let vdd_ = v(dp) - v(dn)
let nfail = 0

* clock instance: delays and duty over 8 periods from 20 ns
let sr = 0
let sf = 0
let sh = 0
let sp = 0
let k = 0
while k < 8
  let tdk = 20n + k*800p
  let ta = -1
  let tb = -1
  let tc = -1
  let td = -1
  let te = -1
  meas tran ta when vdck=0 rise=1 td=$&tdk
  meas tran tb when v(ck)=$&lvl rise=1 td=$&ta
  meas tran tc when vdck=0 fall=1 td=$&ta
  meas tran td when v(ck)=$&lvl fall=1 td=$&tc
  meas tran te when v(ck)=$&lvl rise=1 td=$&td
  if ta < 0 | tb < 0 | tc < 0 | td < 0 | te < 0
    let nfail = nfail + 1
  end
  let sr = sr + (tb - ta)
  let sf = sf + (td - tc)
  let sh = sh + (td - tb)
  let sp = sp + (te - tb)
  let k = k + 1
end
let tpd_r_ps = sr/8*1e12
let tpd_f_ps = sf/8*1e12
let duty_pct = sh/sp*100
let dcd_pct = abs(2*sh - sp)/sp*100
echo "tpd_r_ps = $&tpd_r_ps"
echo "tpd_f_ps = $&tpd_f_ps"
echo "duty_pct = $&duty_pct"
echo "dcd_pct = $&dcd_pct"

* data instance: delay of 8 rising and 8 falling edges from 20 ns
let sr = 0
let sf = 0
let k = 0
while k < 8
  let tdk = 20n + k*4n
  let ta = -1
  let tb = -1
  let tc = -1
  let td = -1
  meas tran ta when vdd_=0 rise=1 td=$&tdk
  meas tran tb when v(dout)=$&lvl rise=1 td=$&ta
  meas tran tc when vdd_=0 fall=1 td=$&tdk
  meas tran td when v(dout)=$&lvl fall=1 td=$&tc
  if ta < 0 | tb < 0 | tc < 0 | td < 0
    let nfail = nfail + 1
  end
  let sr = sr + (tb - ta)
  let sf = sf + (td - tc)
  let k = k + 1
end
let tpd_d_r_ps = sr/8*1e12
let tpd_d_f_ps = sf/8*1e12
echo "tpd_d_r_ps = $&tpd_d_r_ps"
echo "tpd_d_f_ps = $&tpd_d_f_ps"

* data check: each output bit at its centre (bit start + mean delay + UI/2)
compose expb values
+ 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0
+ 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0
+ 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0
+ 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0 1 1 1 1 1 1 1
let tsh = (tpd_d_r_ps + tpd_d_f_ps)/2*1e-12 + 4e-10
let errors = 0
let k = 0
while k < 127
  let ts = 3e-09 + k*8e-10 + tsh
  let vs = -10
  meas tran vs find v(dout) at=$&ts
  if vs < -5
    let nfail = nfail + 1
  end
  let got = vs gt lvl
  let errors = errors + abs(got - expb[k])
  let k = k + 1
end
let bits = 127
echo "errors = $&errors"
echo "bits = $&bits"

* supply currents, mean over 40 clock periods (32 ns of data)
let ivcc_ma = -1
meas tran ivcc avg i(vcck) from=20n to=52n
meas tran ivddl avg i(vddlck) from=20n to=52n
meas tran ivccd avg i(vccd) from=20n to=52n
meas tran ivddld avg i(vddld) from=20n to=52n
let ivcc_ma = -ivcc*1e3
let ivddl_ma = -ivddl*1e3
let ivcc_d_ma = -ivccd*1e3
let ivddl_d_ma = -ivddld*1e3
echo "ivcc_ma = $&ivcc_ma"
echo "ivddl_ma = $&ivddl_ma"
echo "ivcc_d_ma = $&ivcc_d_ma"
echo "ivddl_d_ma = $&ivddl_d_ma"

* npn13G2 Vce over the whole run, both instances (the emitter followers: the block's only npn13G2)
let v1 = v(vcc_ck) - v(xck.ep)
let v2 = v(vcc_ck) - v(xck.en)
let v3 = v(vcc_d) - v(xd.ep)
let v4 = v(vcc_d) - v(xd.en)
let vce_max_v = vecmax(v1)
let vce_min_v = vecmin(v1)
foreach vv v2 v3 v4
  let vmx = vecmax($vv)
  let vmn = vecmin($vv)
  if vmx > vce_max_v
    let vce_max_v = vmx
  end
  if vmn < vce_min_v
    let vce_min_v = vmn
  end
end
echo "vce_max_v = $&vce_max_v"
echo "vce_min_v = $&vce_min_v"
let lp_cm_v = mean(v(xck.lp))
* the lv PMOS gates (lp/ln) of both instances over the whole run
let lp_max_v = vecmax(v(xck.lp))
foreach vv v(xck.ln) v(xd.lp) v(xd.ln)
  let vmx = vecmax($vv)
  if vmx > lp_max_v
    let lp_max_v = vmx
  end
end
* the tail PMOS's source-drain voltage from 20 ns (clock instance)
let tvsd = v(vddl_ck) - v(xck.pt)
let tail_vsd_min_v = -1
meas tran tail_vsd_min_v min tvsd from=20n to=52n
* power-up instance: lp/ln while its vddl is 0, and after it is up
let lpa = -1
let lna = -1
let lpb = -1
let lnb = -1
meas tran lpa max v(xpu.lp) from=0 to=5n
meas tran lna max v(xpu.ln) from=0 to=5n
meas tran lpb max v(xpu.lp) from=5n to=52n
meas tran lnb max v(xpu.ln) from=5n to=52n
if lpa < 0 | lna < 0 | lpb < 0 | lnb < 0 | tail_vsd_min_v < 0
  let nfail = nfail + 1
end
let lp_off_max_v = lpa
if lna > lpa
  let lp_off_max_v = lna
end
let lp_pu_max_v = lpb
if lnb > lpb
  let lp_pu_max_v = lnb
end
echo "lp_cm_v = $&lp_cm_v"
echo "lp_max_v = $&lp_max_v"
echo "tail_vsd_min_v = $&tail_vsd_min_v"
echo "lp_off_max_v = $&lp_off_max_v"
echo "lp_pu_max_v = $&lp_pu_max_v"
echo "meas_failures = $&nfail"
.endc
.end
