"""Writes benches/blocks/cml2cmos.sp, the bench of the CML-to-CMOS converter (blocks/cml2cmos.sp).

Two instances: a 1.25 GHz clock converter and a 1.25 Gb/s PRBS7 data converter, each loaded by
the cells it drives in the slice; delays, duty cycle, bit errors, supply currents, worst Vce.

usage: python3 scripts/gen_cml2cmos_bench.py [OUT]
    run from the project's root; OUT defaults to benches/blocks/cml2cmos.sp under the project's
    root, found from this script's own location.
The PRBS7 and PWL helpers are in scripts/benchgen.py. The deck it writes says on its second line
that it is generated here: edit this file, not the deck.
"""
import os
import sys
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from benchgen import add_generated_line, out_path, write
from benchgen import prbs7_feedback as prbs7, pwl_bits, pwl_text, wrap_values

UI = 800e-12
T0 = 3e-9
NB = 127
bits = prbs7(NB)
# CML source: open-circuit voltage 0 (high) or -0.3 V (low) below the source's own vcc, 20 ps edges
p_pts = pwl_bits(bits, T0, UI, 20e-12, -0.3, 0.0, pre=0)
n_pts = pwl_bits([1 - b for b in bits], T0, UI, 20e-12, -0.3, 0.0, pre=1)
tstop = T0 + NB * UI + 1.5e-9

deck = f"""cml2cmos bench: CML level A (375 ohm source, 20 ps edges) to 0..vddl CMOS, clock and PRBS7 data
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
* temperature as the real line does), through 1 kohm with 10 pF to vss.
* Figures: tpd_r_ps / tpd_f_ps (differential input zero crossing to out at vddl/2, clock
* instance, mean of 8 edges), duty_pct and dcd_pct (|t_high - t_low| / T, clock out), data
* instance delays, errors / bits (each data output bit at its centre against the PRBS7 sent),
* supply currents of each instance, worst npn13G2 Vce.
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerHBT.lib hbt_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerDIO.lib dio_tt
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.param vdd=2.5
.param vddl=1.2
.include ../../blocks/cml2cmos.sp

* supplies: one pair for each instance (currents measured apart), one for loads and sources
vcck vcc_ck 0 {{vdd}}
vddlck vddl_ck 0 {{vddl}}
vccd vcc_d 0 {{vdd}}
vddld vddl_d 0 {{vddl}}
vddll vddl_l 0 {{vddl}}
vccs vcc_s 0 {{vdd}}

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

* 1.25 Gb/s PRBS7 data, first bit boundary at {T0*1e9:g} ns
vdp sdp vcc_s pwl(
{pwl_text(p_pts)} )
vdn sdn vcc_s pwl(
{pwl_text(n_pts)} )
rdp sdp dp 375
rdn sdn dn 375
cw_dp dp 0 10f
cw_dn dn 0 10f
xd dp dn dout vb vcc_d vddl_d 0 cml2cmos
* data load: the demultiplexer's input flop (D pin), clock held low, plus estimated wire
xld lq dlck dout vddl_l vddl_l 0 sg13g2_dfrbpq_1
vdlck dlck 0 0
cw_dout dout 0 15f

.control
set noaskquit
tran 5p {tstop*1e9:.4g}n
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
{wrap_values(bits)}
let tsh = (tpd_d_r_ps + tpd_d_f_ps)/2*1e-12 + {UI/2:.4g}
let errors = 0
let k = 0
while k < {NB}
  let ts = {T0:.4g} + k*{UI:.4g} + tsh
  let vs = -10
  meas tran vs find v(dout) at=$&ts
  if vs < -5
    let nfail = nfail + 1
  end
  let got = vs gt lvl
  let errors = errors + abs(got - expb[k])
  let k = k + 1
end
let bits = {NB}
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

* npn13G2 Vce over the whole run, both instances (emitter followers and bias reference)
let v1 = v(vcc_ck) - v(xck.ep)
let v2 = v(vcc_ck) - v(xck.en)
let v3 = v(xck.nr) - v(xck.er)
let v4 = v(vcc_d) - v(xd.ep)
let v5 = v(vcc_d) - v(xd.en)
let v6 = v(xd.nr) - v(xd.er)
let vce_max_v = vecmax(v1)
let vce_min_v = vecmin(v1)
foreach vv v2 v3 v4 v5 v6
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
echo "lp_cm_v = $&lp_cm_v"
echo "meas_failures = $&nfail"
.endc
.end
"""
write(out_path(sys.argv, "benches/blocks/cml2cmos.sp"), add_generated_line(deck, __file__))
