os_dac bench: transfer over every code into the real unity-gain buffer, major-carry and full-scale steps, device voltages
* vb from the real bias block (100 uA reference from vcc by an ideal current source); the DAC
*   does not use vb, the buffer does.
* Load: the real ugbuf (its next stage): its inputs at vcc - 0.25 V (ctle2's output common mode)
*   through 125 ohm per leg (ctle2's output resistance), 40 fF on each output for the two
*   dfe_sum main-pair inputs and their wire (estimate, cw_out*). iout_p / iout_n reach ugbuf's
*   outputs through 0 V ammeters (vmp, vmn), so the figures in uA are the DAC's currents and
*   those in mV the buffer's output nodes.
* Codes: every bit a behavioural bench source of 0 or vddl with 30 ps linear edges, through
*   1 kohm with 5 fF of wire (cw_d*, estimate) into the block, as the lane drives codes.
*   bit_k = vddl * (bit_k(ca) * (1 - ph) + bit_k(cb) * ph): ph ramps 0 -> 1 or 1 -> 0 over
*   30 ps at each step, and ca (cb) changes only while its weight is zero, so every bit that
*   changes at a step moves on the same 30 ps edge.
* DC: ph = 0, ca swept 0..127: the transfer. os_v = v(out_p) - v(out_n), the offset the code
*   sets at the buffer's output (the summers' input).
* Transient: codes 63 64 63 31 32 31 15 16 15 7 8 7 3 4 3 1 2 1 0 127 0, a step every 4 ns
*   from 4 ns: every major carry both ways, the LSB step 1 -> 0 and the full-scale steps
*   0 -> 127 -> 0. glitch = the excursion of v(out_p) - v(out_n) outside the band between its
*   values before and after the step (so a monotonic step gives 0), in LSB of the node's DC
*   step; glitch_i the same on the ammeters' current I(iout_p) - I(iout_n) (it includes the
*   cascodes' Cbc currents); settle = time from the step until the node stays within 0.5 LSB
*   of its final value.
* Device voltages: every npn13G2 of the DAC (the two cascodes): Vce = iout - emitter node,
*   Vbc = vcas - iout; lv MOS: the largest Vds (switches: emitter node - x; sources: x), the
*   largest Vgs and the largest drain-to-gate / drain-to-bulk voltage (the emitter nodes
*   against the lowest gate), over the DC sweep and the transient, and the emitter nodes'
*   maximum in a power-up run (supplies stepped at t = 0, uic: the lv switches' drains while
*   the reference and the cascode base come up).
* Models and standard cells: signoff's header and netlist (they replace a deck's own .lib and .include
* lines); a stand-alone run includes the corner's .lib lines from $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models
* and $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice first.
.param vdd=2.5
.param vddl=1.2
.include ../../blocks/os_dac.sp
.include ../../blocks/ugbuf.sp
.include ../../blocks/bias.sp

vcc vcc 0 {vdd}
vddl vddl 0 {vddl}
vmcc vcc vcc1 0
vmdl vddl vddl1 0
iref vcc iref dc 100u
xbias iref vb vcm vcc vddl 0 bias

* ---- codes ----
vca ca 0 dc 0 pwl(0 63 14n 63 14.001n 32 22n 32 22.001n 15 38n 15 38.001n 8 46n 8 46.001n 3
+ 62n 3 62.001n 2 70n 2 70.001n 0)
vcb cb 0 dc 0 pwl(0 64 10n 64 10.001n 31 26n 31 26.001n 16 34n 16 34.001n 7 50n 7 50.001n 4
+ 58n 4 58.001n 1 74n 1 74.001n 127)
vph ph 0 dc 0 pwl(0 0 4n 0 4.03n 1 8n 1 8.03n 0 12n 0 12.03n 1 16n 1 16.03n 0 20n 0 20.03n 1 24n 1
+ 24.03n 0 28n 0 28.03n 1 32n 1 32.03n 0 36n 0 36.03n 1 40n 1 40.03n 0 44n 0 44.03n 1 48n 1 48.03n 0
+ 52n 0 52.03n 1 56n 1 56.03n 0 60n 0 60.03n 1 64n 1 64.03n 0 68n 0 68.03n 1 72n 1 72.03n 0 76n 0
+ 76.03n 1 80n 1 80.03n 0)
bd0 ds0 0 v = {vddl} * ((floor((v(ca)+0.5)/1) - 2*floor((v(ca)+0.5)/2))*(1-v(ph)) + (floor((v(cb)+0.5)/1) - 2*floor((v(cb)+0.5)/2))*v(ph))
bd1 ds1 0 v = {vddl} * ((floor((v(ca)+0.5)/2) - 2*floor((v(ca)+0.5)/4))*(1-v(ph)) + (floor((v(cb)+0.5)/2) - 2*floor((v(cb)+0.5)/4))*v(ph))
bd2 ds2 0 v = {vddl} * ((floor((v(ca)+0.5)/4) - 2*floor((v(ca)+0.5)/8))*(1-v(ph)) + (floor((v(cb)+0.5)/4) - 2*floor((v(cb)+0.5)/8))*v(ph))
bd3 ds3 0 v = {vddl} * ((floor((v(ca)+0.5)/8) - 2*floor((v(ca)+0.5)/16))*(1-v(ph)) + (floor((v(cb)+0.5)/8) - 2*floor((v(cb)+0.5)/16))*v(ph))
bd4 ds4 0 v = {vddl} * ((floor((v(ca)+0.5)/16) - 2*floor((v(ca)+0.5)/32))*(1-v(ph)) + (floor((v(cb)+0.5)/16) - 2*floor((v(cb)+0.5)/32))*v(ph))
bd5 ds5 0 v = {vddl} * ((floor((v(ca)+0.5)/32) - 2*floor((v(ca)+0.5)/64))*(1-v(ph)) + (floor((v(cb)+0.5)/32) - 2*floor((v(cb)+0.5)/64))*v(ph))
bd6 ds6 0 v = {vddl} * ((floor((v(ca)+0.5)/64) - 2*floor((v(ca)+0.5)/128))*(1-v(ph)) + (floor((v(cb)+0.5)/64) - 2*floor((v(cb)+0.5)/128))*v(ph))
rd0 ds0 d0 1k
rd1 ds1 d1 1k
rd2 ds2 d2 1k
rd3 ds3 d3 1k
rd4 ds4 d4 1k
rd5 ds5 d5 1k
rd6 ds6 d6 1k
cw_d0 d0 0 5f
cw_d1 d1 0 5f
cw_d2 d2 0 5f
cw_d3 d3 0 5f
cw_d4 d4 0 5f
cw_d5 d5 0 5f
cw_d6 d6 0 5f

* ---- the DAC ----
x1 d0 d1 d2 d3 d4 d5 d6 it_p it_n vb vddl1 vcc1 0 os_dac
vmp sout_p it_p 0
vmn sout_n it_n 0
cw_it_p it_p 0 10f
cw_it_n it_n 0 10f

* ---- the load: the unity-gain buffer ----
vip sip0 0 {vdd-0.25}
vin sip sip0 0
vinn sin 0 {vdd-0.25}
rip sip s_ip 125
rin sin s_in 125
xub s_ip s_in sout_p sout_n vb vcc 0 ugbuf
cw_out_p sout_p 0 40f
cw_out_n sout_n 0 40f

.control
set nc = 64
set nm = 32
* ---- the buffer's gain at the mid code ----
alter vca dc = 64
dc vin -0.01 0.01 0.01
let vdg = v(sout_p) - v(sout_n)
let again = (vdg[2] - vdg[0])/0.02
echo "buffer_gain = $&again"
* ---- transfer over every code ----
dc vca 0 127 1
let n = 128
let ip = i(vmp)*1e6
let in = i(vmn)*1e6
let idf = ip - in
let vdf = (v(sout_p) - v(sout_n))*1e3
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
let mid = idf[64]/lsb
let midabs = abs(mid)
let iz = idf[0]
let ifs = idf[n-1]
let os0 = vdf[0]
let osmax = vdf[n-1]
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
echo "os_code0_mv = $&os0"
echo "os_codemax_mv = $&osmax"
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
foreach kk 0 1 2 3 4 5 6 7 8 9 10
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
let vcasv = v(x1.vcas)[64]
let vsum = v(x1.sp)[64]
let vbnv = v(x1.vbn)[64]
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
* the transfer, one row per code (the model's os_v per code)
echo "transfer: code, I(iout_p)-I(iout_n) uA, os_v = v(out_p)-v(out_n) mV at the buffer output"
let kk = 0
while kk < n
  let a1 = idf[kk]
  let a2 = vdf[kk]
  echo "xfer $&kk $&a1 $&a2"
  let kk = kk + 1
end
* ---- steps ----
tran 5p 84n 0 10p
let vd = (v(sout_p) - v(sout_n))*1e3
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
foreach kk 0 1 2 3 4 5 6 7 8 9 10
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
compose cfrom values 63 64 63 31 32 31 15 16 15 7 8 7 3 4 3 1 2 1 0 127
compose cto values 64 63 31 32 31 15 16 15 7 8 7 3 4 3 1 2 1 0 127 0
let gmax = 0
let gimax = 0
let gcarry = 0
let smax = 0
let j = 0
while j < 20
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
* ---- power-up: supplies and reference stepped at t = 0 from 0 V (uic), code 63 ----
tran 5p 15n 0 20p uic
let pvd = vecmax(v(x1.sp))
let t = vecmax(v(x1.sn))
if t > pvd
  let pvd = t
end
echo "powerup_mos_vdg_max_v = $&pvd"
.endc
.end
