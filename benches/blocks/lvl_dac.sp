lvl_dac bench: every code, LSB, DNL, INL, mid code, currents, compliance, settling
* vb from the real bias block (100 uA reference from vcc by an ideal current source).
* Code: a swept source 'code' (0..63); each bit is a behavioural bench source of 0 or
* vddl, driving the block through 1 kohm with 10 fF, so bit edges are RC edges.
* Loads: each output through a 0 V ammeter into 300 ohm to vcc with 0.6 mA drawn by an
* ideal sink (the load block's own current) and 20 fF: the node sits at vcc - 0.18 to
* vcc - 0.27 V, the level-A range. LSB = differential step I(p) - I(n) per code.
* Copy x2 (all bits high) has its output(s) on swept sources for the compliance run.
* Models and standard cells: signoff's header and netlist (they replace a deck's own .lib and .include
* lines); a stand-alone run includes the corner's .lib lines from $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models
* and $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice first.
.param vdd=2.5
.param vddl=1.2
.include ../../blocks/lvl_dac.sp
.include ../../blocks/bias.sp

vcc vcc 0 {vdd}
vddl vddl 0 {vddl}
vmcc vcc vcc1 0
vmdl vddl vddl1 0
iref vcc iref dc 100u
xbias iref vb vcm vcc vddl 0 bias
vcode code 0 dc 0 pwl(0 31 20n 31 20.1n 32 220n 32 220.1n 63)
bd0 ds0 0 v = {vddl} * (floor((v(code)+0.5)/1) - 2*floor((v(code)+0.5)/2))
rd0 ds0 d0 1k
cd0 d0 0 10f
bd1 ds1 0 v = {vddl} * (floor((v(code)+0.5)/2) - 2*floor((v(code)+0.5)/4))
rd1 ds1 d1 1k
cd1 d1 0 10f
bd2 ds2 0 v = {vddl} * (floor((v(code)+0.5)/4) - 2*floor((v(code)+0.5)/8))
rd2 ds2 d2 1k
cd2 d2 0 10f
bd3 ds3 0 v = {vddl} * (floor((v(code)+0.5)/8) - 2*floor((v(code)+0.5)/16))
rd3 ds3 d3 1k
cd3 d3 0 10f
bd4 ds4 0 v = {vddl} * (floor((v(code)+0.5)/16) - 2*floor((v(code)+0.5)/32))
rd4 ds4 d4 1k
cd4 d4 0 10f
bd5 ds5 0 v = {vddl} * (floor((v(code)+0.5)/32) - 2*floor((v(code)+0.5)/64))
rd5 ds5 d5 1k
cd5 d5 0 10f
x1 d0 d1 d2 d3 d4 d5 o_p o_n vb vddl1 vcc1 0 lvl_dac
vmp lp o_p 0
rlp vcc lp 300
ilp lp 0 dc 0.6m
clp lp 0 20f
vmn ln o_n 0
rln vcc ln 300
iln ln 0 dc 0.6m
cln ln 0 20f
* compliance copy, all bits high (code 63)
vhi hi 0 {vddl}
x2 hi hi hi hi hi hi c_p c_n vb vddl vcc 0 lvl_dac
vcp c_p 0 dc {vdd-0.25} ac 1
vcn c_n 0 dc {vdd-0.25}
.control
dc vcode 0 63 1
let ip = i(vmp)*1e6
let in = i(vmn)*1e6
let idf = ip - in
let n = 64
let fs = idf[n-1] - idf[0]
let lsb = fs/(n-1)
let dnl = (idf[1,n-1] - idf[0,n-2])/lsb - 1
let k = vector(n)
let inl = (idf - idf[0] - k*lsb)/lsb
let dnlmax = vecmax(abs(dnl))
let inlmax = vecmax(abs(inl))
let ivcc = i(vmcc)*1e6
let ivddl = i(vmdl)*1e6
let ivccmax = vecmax(ivcc)
let ivccmin = vecmin(ivcc)
let ivddlmax = vecmax(abs(ivddl))
let iz = idf[0]
let ifs = idf[n-1]
let mid = idf[32]/lsb
let midabs = abs(mid)
let vce_cp = v(o_p) - v(x1.sp)
let vce_cn = v(o_n) - v(x1.sn)
let vcemax = vecmax(vce_cp)
let t = vecmax(vce_cn)
if t > vcemax
  let vcemax = t
end
let vce_sp = v(x1.sp) - v(x1.ep0)
let vce_sn = v(x1.sn) - v(x1.en0)
let vcemin = vecmin(vce_sp)
let t = vecmin(vce_sn)
if t < vcemin
  let vcemin = t
end
let t = vecmin(vce_cp)
if t < vcemin
  let vcemin = t
end
let t = vecmin(vce_cn)
if t < vcemin
  let vcemin = t
end
let vout_min = vecmin(v(o_p))
let vout_max = vecmax(v(o_p))
let vsum = v(x1.sp)[0]
let vcas = v(x1.vcas)[0]
set vcasf = "$&vcas"
let vnom = v(vcc)[0] - 0.25
set vnoms = "$&vnom"
let vb_v = v(vb)[0]
let itot = ip + in
let itotmax = vecmax(itot)
set lsbs = "$&lsb"
echo "lsb_ua = $&lsb"
echo "full_scale_ua = $&fs"
echo "i_code0_ua = $&iz"
echo "i_codemax_ua = $&ifs"
echo "mid_diff_lsb = $&midabs"
echo "mid_diff_signed_lsb = $&mid"
echo "dnl_max_lsb = $&dnlmax"
echo "inl_max_lsb = $&inlmax"
echo "iout_total_max_ua = $&itotmax"
echo "ivcc_max_ua = $&ivccmax"
echo "ivcc_min_ua = $&ivccmin"
echo "ivddl_max_ua = $&ivddlmax"
echo "vout_min_v = $&vout_min"
echo "vout_max_v = $&vout_max"
echo "vce_min_v = $&vcemin"
echo "vce_max_v = $&vcemax"
echo "vb_v = $&vb_v"
echo "vcas_v = $&vcas"
echo "vsum_v = $&vsum"
* compliance: x2 at full code, its (p) output swept; nominal at the level-A node
dc vcp 0.2 2.7 0.01
let ic = i(vcp)*(-1e6)
meas dc inom find ic at=$vnoms
let ratio = ic/inom
meas dc vlo when ratio=0.99 rise=1
let vcas2 = v(x2.vcas)
let vsum2 = v(x2.sp)
meas dc vsn find vsum2 at=$vnoms
let vhi = vsn + 1.5
if vlo > 0
  echo "compliance_lo_v = $&vlo"
else
  echo "compliance_lo_v = failed"
end
echo "compliance_hi_v = $&vhi"
echo "i_fullside_ua = $&inom"
* output capacitance of x2's (p) output at full code, 5 GHz
ac lin 1 5e9 5e9
let cout = abs(imag(i(vcp)))/(2*3.14159265*5e9)*1e15
echo "cout_ff = $&cout"
* settling: code mid-1 -> mid at 20 ns (every bit toggles), then mid -> max at 220 ns
tran 0.1n 420n
let idt = (i(vmp) - i(vmn))*1e6
meas tran f1 find idt at=215n
meas tran f2 find idt at=415n
let e1 = abs(idt - f1)/$lsbs
let e2 = abs(idt - f2)/$lsbs
meas tran t1 when e1=0.5 fall=last from=20n to=215n
meas tran t2 when e2=0.5 fall=last from=220n to=415n
let ts1 = (t1 - 20.05n)*1e9
let ts2 = (t2 - 220.05n)*1e9
meas tran g1 max e1 from=20n to=215n
echo "settle_mid_ns = $&ts1"
echo "settle_full_ns = $&ts2"
echo "glitch_mid_lsb = $&g1"
* power-up: every node from 0 V (uic), the supplies and the reference as steps at t = 0;
* vcas_settle_ns: the last time vcas is 1 % away from its DC value
tran 0.02n 60n uic
let evc = abs(v(x1.vcas) - $vcasf)/$vcasf
let tvc = -1
meas tran tvc when evc=0.01 fall=last
let tvcn = tvc*1e9
if tvc > 0
  echo "vcas_settle_ns = $&tvcn"
else
  echo "vcas_settle_ns = failed"
end
.endc
.end
