lvl_dac bench: transfer over every code into a real error slicer, major-carry and full-scale steps, device voltages
* vb from the real bias block (100 uA reference from vcc by an ideal current source), shared by
*   the DAC's reference and the slicer's tails.
* Load: the real slicer with the error instance parameters of parents/dfe.sp (its next stage, the
*   error slicer) with its real 7-bit trim_dac (x2, ifs=320u as parents/dfe.sp gives the error
*   slicer) at its mid code 64 (0 and 127 in the first sweeps) on the same nodes (both DACs' currents
*   through the preamplifier's loads, as in dfe), clock held in tracking (ck_p = vcc - 0.3 V, ck_n = vcc
*   through 25 ohm: the master follows d, the hold pair's tail goes to its dump), data inputs
*   at vcc - 0.25 V (the summer's common mode, vin split evenly on the two legs by bench
*   sources) through 300 ohm per leg, 10 fF of wire on each
*   q. it_p / it_n reach the slicer through 0 V ammeters (vmp, vmn), so the figures in uA are
*   the DAC's currents and those in mV the slicer's master load nodes (its it_p / it_n pins).
* Codes: every bit a behavioural bench source of 0 or vddl with 30 ps linear edges, through
*   1 kohm with 5 fF of wire (cw_d*, estimate) into the block, as the lane drives codes.
*   bit_k = vddl * (bit_k(ca) * (1 - ph) + bit_k(cb) * ph): ph ramps 0 -> 1 or 1 -> 0 over
*   30 ps at each step, and ca (cb) changes only while its weight is zero, so every bit that
*   changes at a step moves on the same 30 ps edge.
* DC: ph = 0, ca swept 0..63: the transfer. lvl_code*_mv = -(v(it_p) - v(it_n)) / A, A = the
*   preamplifier's tracking gain d(v(it_p) - v(it_n))/d(vin) at code 32: a linear estimate.
*   First of all (servo on: at ss_hot an operating point was found only that way), thr_*: the
*   error slicer's threshold at every level code with its trim at codes 64, 0 and 127 (the same
*   servo; rows "thr trim T code K mV uA"; "op trim T dev N ..." rows of the error slicer's
*   preamplifier and master input devices and both DACs' cascodes over each sweep).
*   The level itself (lvl_v per code, level_*): a bench servo (bsrv, on only for that sweep)
*   moves the differential input until the master's nodes are equal (v(mp) = v(mn), the master
*   tracking) at each code, and the level is the slicer's d input v(s_dp) - v(s_dn) there: the
*   real threshold at the summer output, with the preamplifier's compression at large level
*   currents included. level_lsb_* are its steps (mean, largest, smallest); level_monotonic = 1
*   when every step is positive. The servo's gain (1000 V/V) leaves the figures 0.5 to 0.9 %
*   short of the true threshold.
*   Slicer headroom (the DAC's 0.70 mA lowers the preamplifier's loads): at every code's
*   threshold and at d = +-0.35 V at codes 0 and 63: pre_vbc_max (preamplifier pair, d - it),
*   pre_tail_vce_min, min_tail_vce_min (the master input tail qti), min_vbc_max (master input
*   pair, it - master node), it_min (the lowest it_p / it_n). qref_*: the DAC's reference.
* Transient: codes 31 32 31 15 16 15 7 8 7 3 4 3 1 2 1 0 63 0, a step every 4 ns from 4 ns:
*   every major carry both ways, the LSB step 1 -> 0 and the full-scale steps 0 -> 63 -> 0.
*   glitch = the excursion of v(it_p) - v(it_n) outside the band between its values before and
*   after the step (so a monotonic step gives 0), in LSB of the node's DC step; glitch_i the
*   same on the ammeters' current I(it_p) - I(it_n) (it includes the cascodes' Cbc currents);
*   settle = time from the step until the node stays within 0.5 LSB of its final value.
* Device voltages: every npn13G2 of the DAC (the two cascodes): Vce = it - emitter node,
*   Vbc = vcas - it; lv MOS: the largest Vds (switches: emitter node - x; sources: x), the
*   largest Vgs and the largest drain-to-gate / drain-to-bulk voltage (the emitter nodes
*   against an off switch's grounded gate), over the DC sweep and the transient, and the
*   emitter nodes' maximum in a power-up run (supplies stepped at t = 0, uic: the lv switches'
*   drains while the reference and the cascode base come up).
* Models and standard cells: signoff's header and netlist (they replace a deck's own .lib and .include
* lines); a stand-alone run includes the corner's .lib lines from $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models
* and $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice first.
.param vdd=2.5
.param vddl=1.2
.include ../../blocks/lvl_dac.sp
.include ../../blocks/trim_dac.sp
.include ../../blocks/slicer.sp
.include ../../blocks/bias.sp

vcc vcc 0 {vdd}
vddl vddl 0 {vddl}
vmcc vcc vcc1 0
vmdl vddl vddl1 0
iref vcc iref dc 100u
xbias iref vb vcm vcc vddl 0 bias

* ---- codes ----
vca ca 0 dc 0 pwl(0 31 14n 31 14.001n 16 22n 16 22.001n 7 38n 7 38.001n 4
+ 46n 4 46.001n 1 62n 1 62.001n 63)
vcb cb 0 dc 0 pwl(0 32 10n 32 10.001n 15 26n 15 26.001n 8 34n 8 34.001n 3
+ 50n 3 50.001n 2 58n 2 58.001n 0)
vph ph 0 dc 0 pwl(0 0 4n 0 4.03n 1 8n 1 8.03n 0 12n 0 12.03n 1 16n 1 16.03n 0 20n 0 20.03n 1 24n 1
+ 24.03n 0 28n 0 28.03n 1 32n 1 32.03n 0 36n 0 36.03n 1 40n 1 40.03n 0 44n 0 44.03n 1 48n 1 48.03n 0
+ 52n 0 52.03n 1 56n 1 56.03n 0 60n 0 60.03n 1 64n 1 64.03n 0 68n 0 68.03n 1)
bd0 ds0 0 v = {vddl} * ((floor((v(ca)+0.5)/1) - 2*floor((v(ca)+0.5)/2))*(1-v(ph)) + (floor((v(cb)+0.5)/1) - 2*floor((v(cb)+0.5)/2))*v(ph))
bd1 ds1 0 v = {vddl} * ((floor((v(ca)+0.5)/2) - 2*floor((v(ca)+0.5)/4))*(1-v(ph)) + (floor((v(cb)+0.5)/2) - 2*floor((v(cb)+0.5)/4))*v(ph))
bd2 ds2 0 v = {vddl} * ((floor((v(ca)+0.5)/4) - 2*floor((v(ca)+0.5)/8))*(1-v(ph)) + (floor((v(cb)+0.5)/4) - 2*floor((v(cb)+0.5)/8))*v(ph))
bd3 ds3 0 v = {vddl} * ((floor((v(ca)+0.5)/8) - 2*floor((v(ca)+0.5)/16))*(1-v(ph)) + (floor((v(cb)+0.5)/8) - 2*floor((v(cb)+0.5)/16))*v(ph))
bd4 ds4 0 v = {vddl} * ((floor((v(ca)+0.5)/16) - 2*floor((v(ca)+0.5)/32))*(1-v(ph)) + (floor((v(cb)+0.5)/16) - 2*floor((v(cb)+0.5)/32))*v(ph))
bd5 ds5 0 v = {vddl} * ((floor((v(ca)+0.5)/32) - 2*floor((v(ca)+0.5)/64))*(1-v(ph)) + (floor((v(cb)+0.5)/32) - 2*floor((v(cb)+0.5)/64))*v(ph))
rd0 ds0 d0 1k
rd1 ds1 d1 1k
rd2 ds2 d2 1k
rd3 ds3 d3 1k
rd4 ds4 d4 1k
rd5 ds5 d5 1k
cw_d0 d0 0 5f
cw_d1 d1 0 5f
cw_d2 d2 0 5f
cw_d3 d3 0 5f
cw_d4 d4 0 5f
cw_d5 d5 0 5f

* ---- the DAC ----
x1 d0 d1 d2 d3 d4 d5 it_p it_n vb vddl1 vcc1 0 lvl_dac
* the error slicer's trim_dac (7 bits), its codes through 1 kohm from static bench sources: code 64
* (d6 high) except in the first sweeps (codes 0 and 127)
vst0 st0 0 0
vst1 st1 0 0
vst2 st2 0 0
vst3 st3 0 0
vst4 st4 0 0
vst5 st5 0 0
vst6 st6 0 {vddl}
rt0 st0 td0 1k
rt1 st1 td1 1k
rt2 st2 td2 1k
rt3 st3 td3 1k
rt4 st4 td4 1k
rt5 st5 td5 1k
rt6 st6 td6 1k
x2 td0 td1 td2 td3 td4 td5 td6 it2_p it2_n vb vddl vcc 0 trim_dac ifs=320u
vtp sit_p it2_p 0
vtn sit_n it2_n 0
vmp sit_p it_p 0
vmn sit_n it_n 0
cw_it_p it_p 0 10f
cw_it_n it_n 0 10f

* ---- the load: a slicer in tracking ----
vckp sckp 0 {vdd-0.3}
vckn sckn 0 {vdd}
rckp sckp ck_p 25
rckn sckn ck_n 25
* the summer's output: common mode vdd - 0.25 V, differential vin split evenly on the legs
vin vinx 0 0
bdp sdp 0 v = {vdd-0.25} + (v(vinx) + v(srv))/2
bdn sdn 0 v = {vdd-0.25} - (v(vinx) + v(srv))/2
* threshold servo (bench only, off unless ven = 1): moves d until the master's nodes are equal
* (v(mp) = v(mn), the master tracking: the slicer's own threshold), limited to +-0.6 V
ven en 0 0
bsrv srv 0 v = v(en) * 0.6 * tanh(-1e3 * (v(xsl.mp) - v(xsl.mn)) / 0.6)
rdp sdp s_dp 300
rdn sdn s_dn 300
* the error slicer: the slicer block with its error instance parameters (as in parents/dfe.sp)
xsl s_dp s_dn ck_p ck_n q_p q_n sit_p sit_n vb vcc 0 slicer rdg=300 rlp=120 rep=108 ntp=2 wlp=8
cw_q_p q_p 0 10f
cw_q_n q_n 0 10f

.control
set num_threads=1
set nc = 64
set nm = 32
* ==== first (servo on: at ss_hot only these operating points were found): the error slicer's
* threshold at every level code, at trim codes 64, 0 and 127 ====
alter ven dc = 1
alter vin dc = 0
set s_lmin = 9999
set s_lmax = -9999
set s_lmono = 1
foreach tcode 64 0 127
  if $tcode eq 0
    alter vst6 dc = 0
  end
  if $tcode eq 127
    alter vst0 dc = $s_vddl
    alter vst1 dc = $s_vddl
    alter vst2 dc = $s_vddl
    alter vst3 dc = $s_vddl
    alter vst4 dc = $s_vddl
    alter vst5 dc = $s_vddl
    alter vst6 dc = $s_vddl
  end
  dc vca 0 63 1
  let vl = v(vddl)[0]
  set s_vddl = "$&vl"
  let th = (v(s_dp) - v(s_dn))*1e3
  let nth = length(th)
  let st = th[1,63] - th[0,62]
  let smin = vecmin(st)
  let smax = vecmax(st)
  let smean = (th[63] - th[0])/63
  let a0 = th[0]
  let a32 = th[32]
  let a63 = th[63]
  let res = vecmax(abs(v(xsl.mp) - v(xsl.mn)))*1e3
  echo "thr_trim{$tcode}_code0_mv = $&a0"
  echo "thr_trim{$tcode}_code32_mv = $&a32"
  echo "thr_trim{$tcode}_code63_mv = $&a63"
  echo "thr_trim{$tcode}_lsb_min_mv = $&smin"
  echo "thr_trim{$tcode}_lsb_max_mv = $&smax"
  echo "thr_trim{$tcode}_lsb_mean_mv = $&smean"
  echo "thr_trim{$tcode}_points = $&nth"
  echo "thr_trim{$tcode}_servo_residual_mv = $&res"
  if smin le 0
    set s_lmono = 0
  end
  if nth ne 64
    set s_lmono = 0
  end
  let a = vecmin(th)
  if a lt $s_lmin
    set s_lmin = "$&a"
  end
  let a = vecmax(th)
  if a gt $s_lmax
    set s_lmax = "$&a"
  end
  let kk = 0
  while kk < 64
    let x = th[kk]
    let ii = (i(vmp)[kk] + i(vtp)[kk] - i(vmn)[kk] - i(vtn)[kk])*1e6
    echo "thr trim $tcode code $&kk $&x mV $&ii uA"
    let kk = kk + 1
  end
* op rows: every npn13G2 of the error slicer that the level moves (its preamplifier and master input
* stage; the clocked stacks see only the master's nodes) and the two DACs' cascodes, over the sweep
  let vce3 = v(sit_n) - v(xsl.ep_p)
  let vbc3 = v(s_dp) - v(sit_n)
  let vce4 = v(sit_p) - v(xsl.ep_n)
  let vbc4 = v(s_dn) - v(sit_p)
  let vce5 = v(xsl.mn) - v(xsl.ei)
  let vbc5 = v(sit_p) - v(xsl.mn)
  let vce6 = v(xsl.mp) - v(xsl.ei)
  let vbc6 = v(sit_n) - v(xsl.mp)
  let vce18 = v(xsl.ep) - v(xsl.erp)
  let vbc18 = v(vb) - v(xsl.ep)
  let vce19 = v(xsl.eci) - v(xsl.eri)
  let vbc19 = v(vb) - v(xsl.eci)
  let vce22 = v(it_p) - v(x1.sp)
  let vbc22 = v(x1.vcas) - v(it_p)
  let vce23 = v(it_n) - v(x1.sn)
  let vbc23 = v(x1.vcas) - v(it_n)
  let vce24 = v(it2_p) - v(x2.sp)
  let vbc24 = v(x2.vcas) - v(it2_p)
  let vce25 = v(it2_n) - v(x2.sn)
  let vbc25 = v(x2.vcas) - v(it2_n)
  foreach n 3 4 5 6 18 19 22 23 24 25
    let a1 = vecmin(vce{$n})
    let a2 = vecmax(vce{$n})
    let a3 = vecmax(vbc{$n})
    echo "op trim $tcode dev $n vce_min $&a1 vce_max $&a2 vbc_max $&a3"
  end
end
echo "thr_min_mv = $s_lmin"
echo "thr_max_mv = $s_lmax"
echo "thr_monotonic = $s_lmono"
echo "op devices: 3 qp_p, 4 qp_n, 5 qi_p, 6 qi_n, 18 qtp, 19 qti, 22/23 lvl_dac qcp/qcn, 24/25 trim_dac qcp/qcn"
alter ven dc = 0
alter vst0 dc = 0
alter vst1 dc = 0
alter vst2 dc = 0
alter vst3 dc = 0
alter vst4 dc = 0
alter vst5 dc = 0
alter vst6 dc = $s_vddl
* ---- tracking gain at the mid code ----
alter vca dc = 32
dc vin -0.01 0.01 0.01
let vdg = v(sit_p) - v(sit_n)
let again = (vdg[2] - vdg[0])/0.02
set agains = "$&again"
echo "track_gain = $&again"
* ---- transfer over every code ----
dc vca 0 63 1
let n = 64
let ip = i(vmp)*1e6
let in = i(vmn)*1e6
let idf = ip - in
let vdf = (v(sit_p) - v(sit_n))*1e3

let thr = -vdf/$agains
let fs = idf[n-1] - idf[0]
let lsb = fs/(n-1)
let lsbv = (vdf[n-1] - vdf[0])/(n-1)
let dnl = (idf[1,n-1] - idf[0,n-2])/lsb - 1
let k = vector(n)
let inl = (idf - idf[0] - k*lsb)/lsb
let dnlmax = vecmax(abs(dnl))
let inlmax = vecmax(abs(inl))
let stepmin = vecmin(idf[1,n-1] - idf[0,n-2])
* monotonic = 1 only when every step is positive (a missing sweep leaves 0)
let mono = 0
if stepmin gt 0
  let mono = 1
end
let stepminl = stepmin/lsb
let mid = idf[32]/lsb
let midabs = abs(mid)
let iz = idf[0]
let ifs = idf[n-1]
let thr0 = thr[0]
let thrmax = thr[n-1]
let itot = ip + in
let itotmax = vecmax(itot)
let itotmin = vecmin(itot)
let ivcc = i(vmcc)*1e6
let ivccmax = vecmax(ivcc)
let ivddl = abs(i(vmdl))*1e6
let ivddlmax = vecmax(ivddl)
set lsbvs = "$&lsbv"
set lsbs = "$&lsb"
echo "lsb_ua = $&lsb"
echo "lsb_load_mv = $&lsbv"
echo "full_scale_ua = $&fs"
echo "i_code0_ua = $&iz"
echo "i_codemax_ua = $&ifs"
echo "lvl_code0_mv = $&thr0"
echo "lvl_codemax_mv = $&thrmax"
echo "mid_diff_lsb = $&midabs"
echo "mid_diff_signed_lsb = $&mid"
echo "dnl_max_lsb = $&dnlmax"
echo "inl_max_lsb = $&inlmax"
echo "step_min_lsb = $&stepminl"
echo "monotonic = $&mono"
echo "iout_total_max_ua = $&itotmax"
echo "iout_total_min_ua = $&itotmin"
echo "ivcc_max_ua = $&ivccmax"
echo "ivddl_max_ua = $&ivddlmax"
* device voltages over the sweep
let vcep = v(it_p) - v(x1.sp)
let vcen = v(it_n) - v(x1.sn)
let dcvcemax = vecmax(vcep)
let t = vecmax(vcen)
if t > dcvcemax
  let dcvcemax = t
end
let dcvcemin = vecmin(vcep)
let t = vecmin(vcen)
if t < dcvcemin
  let dcvcemin = t
end
let dcvbcmax = vecmax(v(x1.vcas) - v(it_p))
let t = vecmax(v(x1.vcas) - v(it_n))
if t > dcvbcmax
  let dcvbcmax = t
end
let dcvd = vecmax(v(x1.sp))
let t = vecmax(v(x1.sn))
if t > dcvd
  let dcvd = t
end
let dcvds = vecmax(v(x1.sp) - v(x1.xh))
let t = vecmax(v(x1.sn) - v(x1.xh))
if t > dcvds
  let dcvds = t
end
let dcvgs = vecmax(v(vddl))
foreach kk 0 1 2 3 4 5 6 7 8 9
  let t = vecmax(v(x1.sp) - v(x1.x$kk))
  if t > dcvds
    let dcvds = t
  end
  let t = vecmax(v(x1.sn) - v(x1.x$kk))
  if t > dcvds
    let dcvds = t
  end
  let t = vecmax(v(x1.x$kk))
  if t > dcvds
    let dcvds = t
  end
  let t = vecmax(v(x1.dp$kk) - v(x1.x$kk))
  if t > dcvgs
    let dcvgs = t
  end
end
let vcasv = v(x1.vcas)[32]
let vsum = v(x1.sp)[32]
let vbnv = v(x1.vbn)[32]
set s_vcemax = "$&dcvcemax"
set s_vcemin = "$&dcvcemin"
set s_vbcmax = "$&dcvbcmax"
set s_vds = "$&dcvds"
set s_vgs = "$&dcvgs"
set s_vd = "$&dcvd"
let voutmin = vecmin(v(it_p))
let voutmax = vecmax(v(it_p))
echo "vcas_v = $&vcasv"
echo "vsum_mid_v = $&vsum"
echo "vbn_v = $&vbnv"
echo "vout_min_v = $&voutmin"
echo "vout_max_v = $&voutmax"
* reference and slicer headroom at the codes' extremes (vin = 0)
let qrvce = vecmin(v(x1.nrc) - v(x1.eref))
let qrvbc = vecmax(v(vb) - v(x1.nrc))
let qrvcex = vecmax(v(x1.nrc) - v(x1.eref))
echo "qref_vce_min_v = $&qrvce"
echo "qref_vce_max_v = $&qrvcex"
echo "qref_vbc_max_v = $&qrvbc"
* ---- the real threshold at every code: the servo holds the master's nodes equal (v(mp) = v(mn)) ----
* swept up and down: a swept point can settle with one code bit at the wrong level (seen once,
* code 2 at ff_cold with d1 low), so each code takes the sweep whose DAC current matches the
* transfer's (dc5, the fifth DC analysis) at that code; level_bad_codes counts codes where neither is within 0.5 LSB
alter ven dc = 1
dc vca 0 63 1
let lup = (v(s_dp) - v(s_dn))*1e3
let iup = (i(vmp) - i(vmn))*1e6
dc vca 63 0 -1
let ldn = (v(s_dp) - v(s_dn))*1e3
let idn = (i(vmp) - i(vmn))*1e6
let lvl = vector(64)
let bad = 0
let kk = 0
while kk < 64
  let eu = abs(dc6.iup[kk] - dc5.idf[kk])
  let ed = abs(idn[63-kk] - dc5.idf[kk])
  if eu <= ed
    let lvl[kk] = dc6.lup[kk]
    let em = eu
  else
    let lvl[kk] = ldn[63-kk]
    let em = ed
  end
  if em > 0.5*$lsbs
    let bad = bad + 1
  end
  let kk = kk + 1
end
let vres = vecmax(abs(v(sit_p) - v(sit_n)))*1e3
echo "level_bad_codes = $&bad"
let lstep = lvl[1,63] - lvl[0,62]
let lsbmax = vecmax(lstep)
let lsbmin = vecmin(lstep)
let lsbmean = (lvl[63] - lvl[0])/63
let lmono = 0
if lsbmin gt 0
  let lmono = 1
end
let l0 = lvl[0]
let l63 = lvl[63]
let lmid = lvl[32]
echo "level_code0_mv = $&l0"
echo "level_code32_mv = $&lmid"
echo "level_codemax_mv = $&l63"
echo "level_lsb_mean_mv = $&lsbmean"
echo "level_lsb_max_mv = $&lsbmax"
echo "level_lsb_min_mv = $&lsbmin"
echo "level_monotonic = $&lmono"
echo "servo_residual_mv = $&vres"
* slicer headroom at the threshold of every code (the master's input common mode is lowest there)
let pvbc = vecmax(v(s_dp) - v(sit_n))
let t = vecmax(v(s_dn) - v(sit_p))
if t > pvbc
  let pvbc = t
end
let tvce = vecmin(v(xsl.ep) - v(xsl.erp))
let ivce = vecmin(v(xsl.eci) - v(xsl.eri))
let mvbc = vecmax(v(sit_p) - v(xsl.mn))
let t = vecmax(v(sit_n) - v(xsl.mp))
if t > mvbc
  let mvbc = t
end
let itmin = vecmin(v(sit_p))
let t = vecmin(v(sit_n))
if t < itmin
  let itmin = t
end
alter ven dc = 0
* the same at the data's extremes: d = +-0.35 V at codes 0 and 63
set h1 = "$&pvbc"
set h2 = "$&tvce"
set h3 = "$&ivce"
set h4 = "$&mvbc"
set h5 = "$&itmin"
foreach vv 0.35 -0.35
  alter vin dc = $vv
  dc vca 0 63 63
  let pvbc = $h1
  let tvce = $h2
  let ivce = $h3
  let mvbc = $h4
  let itmin = $h5
  let t = vecmax(v(s_dp) - v(sit_n))
  if t > pvbc
    let pvbc = t
  end
  let t = vecmax(v(s_dn) - v(sit_p))
  if t > pvbc
    let pvbc = t
  end
  let t = vecmin(v(xsl.ep) - v(xsl.erp))
  if t < tvce
    let tvce = t
  end
  let t = vecmin(v(xsl.eci) - v(xsl.eri))
  if t < ivce
    let ivce = t
  end
  let t = vecmax(v(sit_p) - v(xsl.mn))
  if t > mvbc
    let mvbc = t
  end
  let t = vecmax(v(sit_n) - v(xsl.mp))
  if t > mvbc
    let mvbc = t
  end
  let t = vecmin(v(sit_p))
  if t < itmin
    let itmin = t
  end
  let t = vecmin(v(sit_n))
  if t < itmin
    let itmin = t
  end
  set h1 = "$&pvbc"
  set h2 = "$&tvce"
  set h3 = "$&ivce"
  set h4 = "$&mvbc"
  set h5 = "$&itmin"
end
alter vin dc = 0
echo "pre_vbc_max_v = $&pvbc"
echo "pre_tail_vce_min_v = $&tvce"
echo "min_tail_vce_min_v = $&ivce"
echo "min_vbc_max_v = $&mvbc"
echo "it_min_v = $&itmin"
* the transfer, one row per code (the model's lvl_v per code: the real threshold above)
echo "transfer: code, I(it_p)-I(it_n) uA, v(it_p)-v(it_n) mV at d = 0, lvl_v mV (level at the summer output)"
let kk = 0
while kk < 64
  let a1 = dc5.idf[kk]
  let a2 = dc5.vdf[kk]
  let a3 = dc7.lvl[kk]
  echo "xfer $&kk $&a1 $&a2 $&a3"
  let kk = kk + 1
end
* a transient straight after the servo sweeps found no start (timestep too small at 63 ps): reset
reset
alter ven dc = 0
alter vin dc = 0
* ---- steps ----
tran 5p 72n 0 10p
let vd = (v(sit_p) - v(sit_n))*1e3
let id = (i(vmp) - i(vmn))*1e6
let trvcemax = vecmax(v(it_p) - v(x1.sp))
let t = vecmax(v(it_n) - v(x1.sn))
if t > trvcemax
  let trvcemax = t
end
let trvcemin = vecmin(v(it_p) - v(x1.sp))
let t = vecmin(v(it_n) - v(x1.sn))
if t < trvcemin
  let trvcemin = t
end
let trvbcmax = vecmax(v(x1.vcas) - v(it_p))
let t = vecmax(v(x1.vcas) - v(it_n))
if t > trvbcmax
  let trvbcmax = t
end
let trvd = vecmax(v(x1.sp))
let t = vecmax(v(x1.sn))
if t > trvd
  let trvd = t
end
let trvds = 0
let trvgs = vecmax(v(vddl))
foreach kk 0 1 2 3 4 5 6 7 8 9
  let t = vecmax(v(x1.sp) - v(x1.x$kk))
  if t > trvds
    let trvds = t
  end
  let t = vecmax(v(x1.sn) - v(x1.x$kk))
  if t > trvds
    let trvds = t
  end
  let t = vecmax(v(x1.dp$kk) - v(x1.x$kk))
  if t > trvgs
    let trvgs = t
  end
  let t = vecmax(v(x1.dn$kk) - v(x1.x$kk))
  if t > trvgs
    let trvgs = t
  end
end
let dcvcemax = $s_vcemax
let dcvcemin = $s_vcemin
let dcvbcmax = $s_vbcmax
let dcvds = $s_vds
let dcvgs = $s_vgs
let dcvd = $s_vd
let vcemax = dcvcemax
if trvcemax > vcemax
  let vcemax = trvcemax
end
let vcemin = dcvcemin
if trvcemin < vcemin
  let vcemin = trvcemin
end
let vbcmax = dcvbcmax
if trvbcmax > vbcmax
  let vbcmax = trvbcmax
end
let mosvds = dcvds
if trvds > mosvds
  let mosvds = trvds
end
let mosvgs = dcvgs
if trvgs > mosvgs
  let mosvgs = trvgs
end
let mosvdg = dcvd
if trvd > mosvdg
  let mosvdg = trvd
end
echo "vce_max_v = $&vcemax"
echo "vce_min_v = $&vcemin"
echo "vbc_max_v = $&vbcmax"
echo "mos_vds_max_v = $&mosvds"
echo "mos_vgs_max_v = $&mosvgs"
echo "mos_vdg_max_v = $&mosvdg"
linearize vd id
let cfrom = vector(17)
let cto = vector(17)
compose cfrom values 31 32 31 15 16 15 7 8 7 3 4 3 1 2 1 0 63
compose cto values 32 31 15 16 15 7 8 7 3 4 3 1 2 1 0 63 0
let gmax = 0
let gimax = 0
let gcarry = 0
let smax = 0
let j = 0
while j < 17
  let t0 = 4n + j*4n
  let i0 = floor(t0/5p + 0.5)
  let ib = i0 - 4
  let ie = i0 + 780
  let vs = vd[ib]
  let vf = vd[ie]
  let hi = vs
  let lo = vf
  if vf > vs
    let hi = vf
    let lo = vs
  end
  let wmax = vecmax(vd[i0,ie])
  let wmin = vecmin(vd[i0,ie])
  let g = wmax - hi
  if lo - wmin > g
    let g = lo - wmin
  end
  let g = g/abs($lsbvs)
  let cs = id[ib]
  let cf = id[ie]
  let hi = cs
  let lo = cf
  if cf > cs
    let hi = cf
    let lo = cs
  end
  let wmax = vecmax(id[i0,ie])
  let wmin = vecmin(id[i0,ie])
  let gi = wmax - hi
  if lo - wmin > gi
    let gi = lo - wmin
  end
  let gi = gi/abs($lsbs)
* settling: the last sample more than 0.5 LSB from the final value
  let e = abs(vd[i0,ie] - vf)/abs($lsbvs)
  let ts = 0
  let m = length(e) - 1
  while m > 0
    if e[m] > 0.5
      let ts = m*5p*1e9
      let m = 0
    end
    let m = m - 1
  end
  let c1 = cfrom[j]
  let c2 = cto[j]
  echo "step $&c1 -> $&c2: glitch $&g LSB (current $&gi LSB), settle $&ts ns"
  if g > gmax
    let gmax = g
  end
  if gi > gimax
    let gimax = gi
  end
  if ts > smax
    let smax = ts
  end
  let j = j + 1
end
echo "glitch_max_lsb = $&gmax"
echo "glitch_i_max_lsb = $&gimax"
echo "settle_max_ns = $&smax"
* ---- power-up: supplies and reference stepped at t = 0 from 0 V (uic), code 31 ----
tran 5p 15n 0 20p uic
let pvd = vecmax(v(x1.sp))
let t = vecmax(v(x1.sn))
if t > pvd
  let pvd = t
end
echo "powerup_mos_vdg_max_v = $&pvd"
.endc
.end
