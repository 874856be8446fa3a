tap_dac bench: every code, LSB, DNL, INL, h1 per code at the summer, code-step glitches, device voltages
* Two tap_dac copies sink the tails of two real dfe_sum summers, as in the DFE parent (one tap
* bus drives both DACs); each summer is loaded by its slicer's input pair (see the next-stage lines).
* Summer 1 has its feedback at +1 (fb_p high), summer 2 at -1, both from slicer-like levels
* (vcc and vcc - 0.3 V) through the slicer's 333 ohm output resistance; the inputs sit at
* vcc - 0.25 V through 150 ohm (the buffer's output resistance). h1 = (vod2 - vod1) / 2.
* vb from the real bias block (100 uA reference from vcc by an ideal current source).
* Code: each bit is a bench source of 0 or vddl through 1 kohm. For the DC sweep a swept
* source 'code' sets them; for the transient each bit is a straight-line 30 ps edge between
* its old and new value: bit = b(A) * (1 - W) + b(B) * W, where W ramps 0 <-> 1 in 30 ps at
* each step and the code sources A and B change only while their weight is zero.
* Steps (10 ns each): 31 32 31 15 16 15 7 8 7 3 4 3 1 2 1 0 63 0: every major carry up and
* down, and both full-scale steps.
* Glitch: the largest excursion of I(itap) outside [I before, I after] within the step's 10 ns,
* in LSB (I before/after: averages over the last 0.5 ns of the segments).
* Models and standard cells: signoff's header and netlist (they replace a deck's own .lib and .include
* lines); the corner's vdd, vddl and temperature come from that header (no .param here overrides them).
.include ../../blocks/tap_dac.sp
.include ../../blocks/dfe_sum.sp
.include ../../blocks/bias.sp

vcc vcc 0 {vdd}
vddl vddl 0 {vddl}
vmcc vcc vcc1 0
vmdl vddl vddl1 0
iref vcc iref dc 100u
xbias iref vb vcm vcc vddl 0 bias
* ---- codes ----
vcode code 0 dc 0
va ca 0 pwl(0 31 5n 31 5.001n 31 15n 31 15.001n 31 35n 31 35.001n 16 55n 16 55.001n 7 75n 7 75.001n 7
+ 95n 7 95.001n 4 115n 4 115.001n 1 135n 1 135.001n 1 155n 1 155.001n 63 175n 63 175.001n 63)
vbb cb 0 pwl(0 32 5n 32 5.001n 32 25n 32 25.001n 15 45n 15 45.001n 15 65n 15 65.001n 8 85n 8 85.001n 3
+ 105n 3 105.001n 3 125n 3 125.001n 2 145n 2 145.001n 0 165n 0 165.001n 0)
vw w 0 pwl(0 0 10n 0 10.03n 1 20n 1 20.03n 0 30n 0 30.03n 1 40n 1 40.03n 0 50n 0 50.03n 1 60n 1 60.03n 0
+ 70n 0 70.03n 1 80n 1 80.03n 0 90n 0 90.03n 1 100n 1 100.03n 0 110n 0 110.03n 1 120n 1 120.03n 0
+ 130n 0 130.03n 1 140n 1 140.03n 0 150n 0 150.03n 1 160n 1 160.03n 0 170n 0 170.03n 1)
.param tr = 0
* tr = 0: DC sweep of 'code'; tr = 1: the transient's A/B/W schedule
bd0 ds0 0 v = {vddl} * ((1-tr)*(floor((v(code)+0.5)/1) - 2*floor((v(code)+0.5)/2)) + tr*((1-v(w))*(floor((v(ca)+0.5)/1) - 2*floor((v(ca)+0.5)/2)) + v(w)*(floor((v(cb)+0.5)/1) - 2*floor((v(cb)+0.5)/2))))
bd1 ds1 0 v = {vddl} * ((1-tr)*(floor((v(code)+0.5)/2) - 2*floor((v(code)+0.5)/4)) + tr*((1-v(w))*(floor((v(ca)+0.5)/2) - 2*floor((v(ca)+0.5)/4)) + v(w)*(floor((v(cb)+0.5)/2) - 2*floor((v(cb)+0.5)/4))))
bd2 ds2 0 v = {vddl} * ((1-tr)*(floor((v(code)+0.5)/4) - 2*floor((v(code)+0.5)/8)) + tr*((1-v(w))*(floor((v(ca)+0.5)/4) - 2*floor((v(ca)+0.5)/8)) + v(w)*(floor((v(cb)+0.5)/4) - 2*floor((v(cb)+0.5)/8))))
bd3 ds3 0 v = {vddl} * ((1-tr)*(floor((v(code)+0.5)/8) - 2*floor((v(code)+0.5)/16)) + tr*((1-v(w))*(floor((v(ca)+0.5)/8) - 2*floor((v(ca)+0.5)/16)) + v(w)*(floor((v(cb)+0.5)/8) - 2*floor((v(cb)+0.5)/16))))
bd4 ds4 0 v = {vddl} * ((1-tr)*(floor((v(code)+0.5)/16) - 2*floor((v(code)+0.5)/32)) + tr*((1-v(w))*(floor((v(ca)+0.5)/16) - 2*floor((v(ca)+0.5)/32)) + v(w)*(floor((v(cb)+0.5)/16) - 2*floor((v(cb)+0.5)/32))))
bd5 ds5 0 v = {vddl} * ((1-tr)*(floor((v(code)+0.5)/32) - 2*floor((v(code)+0.5)/64)) + tr*((1-v(w))*(floor((v(ca)+0.5)/32) - 2*floor((v(ca)+0.5)/64)) + v(w)*(floor((v(cb)+0.5)/32) - 2*floor((v(cb)+0.5)/64))))
rd0 ds0 d0 1k
rd1 ds1 d1 1k
rd2 ds2 d2 1k
rd3 ds3 d3 1k
rd4 ds4 d4 1k
rd5 ds5 d5 1k
* ---- two DACs, two summers ----
x1 d0 d1 d2 d3 d4 d5 t1 vb vddl1 vcc1 0 tap_dac
x2 d0 d1 d2 d3 d4 d5 t2 vb vddl vcc 0 tap_dac
vm1 s1 t1 0
vm2 s2 t2 0
.param vcmin = {vdd-0.25}
vip sip 0 {vcmin}
vin sin 0 {vcmin}
rip1 sip i1p 150
rin1 sin i1n 150
rip2 sip i2p 150
rin2 sin i2n 150
vfh fh 0 {vdd}
vfl fl 0 {vdd-0.3}
rf1p fh f1p 333
rf1n fl f1n 333
rf2p fl f2p 333
rf2n fh f2n 333
xs1 i1p i1n f1p f1n o1p o1n s1 vb vcc 0 dfe_sum
xs2 i2p i2n f2p f2n o2p o2n s2 vb vcc 0 dfe_sum
* next stage: the slicer's input pair (degenerated npn13G2 pair on vb tails, as in the slicer) and
* 15 fF of wire a leg; a whole slicer with its clock held is a latch whose operating point ngspice
* did not find at ss_hot, and its clock followers collapsed the time step at tt
xl1p vcc o1p l1p 0 npn13G2 Nx=1
xl1n vcc o1n l1n 0 npn13G2 Nx=1
xl2p vcc o2p l2p 0 npn13G2 Nx=1
xl2n vcc o2n l2n 0 npn13G2 Nx=1
rl1 l1p l1n 584
rl2 l2p l2n 584
xt1p l1p vb lt1p 0 npn13G2 Nx=1
xt1n l1n vb lt1n 0 npn13G2 Nx=1
xt2p l2p vb lt2p 0 npn13G2 Nx=1
xt2n l2n vb lt2n 0 npn13G2 Nx=1
xrt1p lt1p 0 0 rppd w=4u l=5.12u
xrt1n lt1n 0 0 rppd w=4u l=5.12u
xrt2p lt2p 0 0 rppd w=4u l=5.12u
xrt2n lt2n 0 0 rppd w=4u l=5.12u
cw1p o1p 0 15f
cw1n o1n 0 15f
cw2p o2p 0 15f
cw2n o2n 0 15f
* a simulator aid: 1 Gohm from every node to ground (1 nA at 1 V), without which the operating
* point at code 1 (the DAC's mirrors in weak inversion) is not found
.options rshunt=1e9
.control
* ---------- DC: every code ----------
dc vcode 0 63 1
let n = 64
let idf = i(vm1)*1e6
let fs = idf[n-1] - idf[0]
let lsb = fs/(n-1)
let steps = idf[1,n-1] - idf[0,n-2]
let dnl = steps/lsb - 1
let k = vector(n)
let inl = (idf - idf[0] - k*lsb)/lsb
let dnlmax = vecmax(abs(dnl))
let inlmax = vecmax(abs(inl))
let minstep = vecmin(steps)
let mono = 0
if minstep > 0
  let mono = 1
end
let iz = idf[0]
let ifs = idf[n-1]
let vod1 = v(o1p) - v(o1n)
let vod2 = v(o2p) - v(o2n)
let h1 = (vod2 - vod1)/2
let h1mv = h1*1000
let h1fs = h1mv[n-1]
let h1lsb = (h1mv[n-1] - h1mv[0])/(n-1)
let h1min = vecmin(h1mv[1,n-1] - h1mv[0,n-2])
let ratio = h1[n-1]/(ifs*1e-6*200)
let ivcc = i(vmcc)*1e3
let ivddl = i(vmdl)*1e3
let ivccmax = vecmax(ivcc)
let ivddlmax = vecmax(ivddl)
let ivddlmin = vecmin(ivddl)
set lsbs = "$&lsb"
echo "lsb_ua = $&lsb"
echo "full_scale_ua = $&fs"
echo "i_code0_ua = $&iz"
echo "i_codemax_ua = $&ifs"
echo "min_step_ua = $&minstep"
echo "monotonic = $&mono"
echo "dnl_max_lsb = $&dnlmax"
echo "inl_max_lsb = $&inlmax"
echo "h1_fs_mv = $&h1fs"
echo "h1_lsb_mv = $&h1lsb"
echo "h1_min_step_mv = $&h1min"
echo "h1_over_itap_rl = $&ratio"
echo "ivcc_dac_max_ma = $&ivccmax"
echo "ivddl_dac_max_ma = $&ivddlmax"
echo "ivddl_dac_min_ma = $&ivddlmin"
* h1 per code (the model's tap_v table: differential volts at the summer output, per side of the decision)
let c = 0
while c < n
  let hv = h1[c]
  echo "tap_v_c$&c = $&hv"
  let c = c + 1
end
* ---------- device voltages over all codes (both copies alike; copy 1, summer 1, fb = +1) ----------
* summer: main pair, its tails, followers and their tails, tap pair
let vce_qm1 = v(o1n) - v(xs1.em1)
let vce_qm2 = v(o1p) - v(xs1.em2)
let vce_qs1 = v(xs1.em1) - v(xs1.es1)
let vce_qs2 = v(xs1.em2) - v(xs1.es2)
let vce_qep = v(vcc) - v(xs1.fe_p)
let vce_qen = v(vcc) - v(xs1.fe_n)
let vce_qsp = v(xs1.cse_p) - v(xs1.ese_p)
let vce_qsn = v(xs1.cse_n) - v(xs1.ese_n)
let vce_qt1 = v(o1p) - v(s1)
let vce_qt2 = v(o1n) - v(s1)
let vce_qc = v(s1) - v(x1.ce)
let vce_qr = v(x1.vcas) - v(x1.er)
let vbc_qm1 = v(i1p) - v(o1n)
let vbc_qm2 = v(i1n) - v(o1p)
let vbc_qs1 = v(vb) - v(xs1.em1)
let vbc_qep = v(f1p) - v(vcc)
let vbc_qsp = v(vb) - v(xs1.cse_p)
let vbc_qsn = v(vb) - v(xs1.cse_n)
let vbc_qt1 = v(xs1.t_p) - v(o1p)
let vbc_qt2 = v(xs1.t_n) - v(o1n)
let vbc_qc = v(x1.vcas) - v(s1)
let vcemax = vecmax(vce_qm1)
set vcename = vce_qm1
let vcemin = vecmin(vce_qm1)
foreach dv vce_qm2 vce_qs1 vce_qs2 vce_qep vce_qen vce_qsp vce_qsn vce_qt1 vce_qt2 vce_qc vce_qr
  let a = vecmax($dv)
  let b = vecmin($dv)
  if a > vcemax
    let vcemax = a
    set vcename = $dv
  end
  if b < vcemin
    let vcemin = b
  end
end
let vbcmax = vecmax(vbc_qm1)
set vbcname = vbc_qm1
foreach dv vbc_qm2 vbc_qs1 vbc_qep vbc_qsp vbc_qsn vbc_qt1 vbc_qt2 vbc_qc
  let a = vecmax($dv)
  if a > vbcmax
    let vbcmax = a
    set vbcname = $dv
  end
end
let vce_dac_max = vecmax(vce_qc)
let vce_dac_min = vecmin(vce_qc)
let vbc_dac_max = vecmax(vbc_qc)
let vce_tap_max = vecmax(vce_qt2)
let vbc_tap_max = vecmax(vbc_qt1)
let itap_vmin = vecmin(v(s1))
let itap_vmax = vecmax(v(s1))
let ce_min = vecmin(v(x1.ce))
let ce_max = vecmax(v(x1.ce))
let lvmax = vecmax(v(vddl))
foreach nd x1.ce x1.pf x1.gno x1.vbn x1.sc5 x1.sc0
  let a = vecmax(v($nd))
  if a > lvmax
    let lvmax = a
  end
end
echo "vce_max_v = $&vcemax"
echo "vce_max_device: $vcename"
echo "vce_min_v = $&vcemin"
echo "vbc_max_v = $&vbcmax"
echo "vbc_max_device: $vbcname"
echo "vce_cascode_max_v = $&vce_dac_max"
echo "vce_cascode_min_v = $&vce_dac_min"
echo "vbc_cascode_max_v = $&vbc_dac_max"
echo "vce_tap_off_max_v = $&vce_tap_max"
echo "vbc_tap_on_max_v = $&vbc_tap_max"
echo "itap_node_min_v = $&itap_vmin"
echo "itap_node_max_v = $&itap_vmax"
echo "ce_min_v = $&ce_min"
echo "ce_max_v = $&ce_max"
echo "lvmos_node_max_v = $&lvmax"
* ---------- transient: major carries and full scale ----------
alterparam tr = 1
reset
tran 20p 180n
let it = i(vm1)*1e6
let vodt = (v(o1p) - v(o1n))*1000
let gmax = 0
let gfs = 0
let j = 1
while j < 18
  let t0 = j*10n
  let ta1 = t0 - 0.5n
  let tb1 = t0 + 9.5n
  let tb2 = t0 + 10n
  meas tran ib avg it from=$&ta1 to=$&t0
  meas tran ia avg it from=$&tb1 to=$&tb2
  meas tran imx max it from=$&t0 to=$&tb2
  meas tran imn min it from=$&t0 to=$&tb2
  let hi = ia
  let lo = ib
  if ib > ia
    let hi = ib
    let lo = ia
  end
  let up = (imx - hi)/$lsbs
  let dn = (lo - imn)/$lsbs
  let g = up
  if dn > up
    let g = dn
  end
  let cbef = (ib/$lsbs)
  let caft = (ia/$lsbs)
  echo "glitch_step$&j = $&g  (from $&cbef to $&caft LSB)"
  if j = 16
    let gfs = g
  else
    if j = 17
      if g > gfs
        let gfs = g
      end
    else
      if g > gmax
        let gmax = g
      end
    end
  end
  let j = j + 1
end
echo "glitch_carry_max_lsb = $&gmax"
echo "glitch_fullscale_max_lsb = $&gfs"
* settling of the 31 -> 32 step and of 0 -> 63 to 0.5 LSB
meas tran f1 avg it from=19.5n to=20n
let e1 = abs(it - f1)/$lsbs
meas tran ts1 when e1=0.5 fall=last from=10n to=19.5n
let ts1n = (ts1 - 10n)*1e9
echo "settle_31_32_ns = $&ts1n"
meas tran f2 avg it from=169.5n to=170n
let e2 = abs(it - f2)/$lsbs
meas tran ts2 when e2=0.5 fall=last from=160n to=169.5n
let ts2n = (ts2 - 160n)*1e9
echo "settle_0_63_ns = $&ts2n"
* the same 31 -> 32 step seen at summer 1's output
meas tran vb1 avg vodt from=9.5n to=10n
meas tran va1 avg vodt from=19.5n to=20n
meas tran vmx1 max vodt from=10n to=20n
meas tran vmn1 min vodt from=10n to=20n
let vhi = vb1
let vlo = va1
if va1 > vb1
  let vhi = va1
  let vlo = vb1
end
let vg = vmx1 - vhi
if (vlo - vmn1) > vg
  let vg = vlo - vmn1
end
echo "sum_glitch_31_32_mv = $&vg"
.endc
.end
