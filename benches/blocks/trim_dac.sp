trim_dac bench: transfer over every code into a real slicer, major-carry and full-scale steps, device voltages (both instances)
* Two 7-bit DACs, each with its own load, on the same code sources: instance d (xd, the default ifs =
*   180 uA: the even and odd slicers' trim, parents/dfe.sp's xtre and xtro) into a data slicer, and
*   instance x (xx, ifs = 320 uA: the error slicer's trim, xtrx) into the error slicer (the slicer
*   block with the error instance parameters rdg=300 rlp=120 rep=108 ntp=2 wlp=8, as in
*   parents/dfe.sp) with the real lvl_dac on the same nodes at its mid code (its 0.70 mA of common
*   mode through the loads, as in the dfe; d5 high through 1 kohm from a static bench source). Every
*   figure is printed once for each instance, its name ending in _d or _x.
* vb from the real bias block (100 uA reference from vcc by an ideal current source), one for both
*   instances as one bias feeds the dfe (with a bias block each, the step transient's time step
*   collapsed at 53 ps in the second one's xq1 at tt); the DAC does not use vb, the slicers (and
*   lvl_dac) do.
* Load: the real slicer (its next stage), clock held in tracking (ck_p = vcc - 0.3 V, ck_n = vcc
*   through 25 ohm a slicer: the master follows d, the hold pair's tail goes to its dump), data inputs
*   at vcc - 0.25 V (the summer's common mode) through 300 ohm per leg, 10 fF of wire on each q.
*   it_p / it_n reach the slicer through 0 V ammeters (vmp*, vmn*), so the figures in uA are the DAC's
*   currents and those in mV the slicer's preamplifier output nodes (its it_p / it_n pins).
* Codes: every bit a behavioural bench source of 0 or vddl with 30 ps linear edges, through 1 kohm
*   with 5 fF of wire (cw_d*, estimate) into each block, as the lane drives codes.
*   bit_k = vddl * (bit_k(ca) * (1 - ph) + bit_k(cb) * ph): ph ramps 0 -> 1 or 1 -> 0 over
*   30 ps at each step, and ca (cb) changes only while its weight is zero, so every bit that
*   changes at a step moves on the same 30 ps edge.
* DC: ph = 0, ca swept 0..127: the transfer. trim_v = -(v(it_p) - v(it_n)) / A, A = the slicer's
*   tracking gain d(v(it_p) - v(it_n))/d(vin) between vin = -10 and +10 mV at the mid code 64 (two
*   sweeps from vin = 0): the threshold at the slicer's input that the code sets (positive it_p - it_n
*   raises the threshold). Each analysis starts from a fresh circuit (reset; the control section says why).
* Transient: codes 63 64 63 31 32 31 15 16 15 7 8 7 3 4 3 1 2 1 0 127 0, a step every 4 ns from
*   4 ns: every major carry both ways, the LSB step 1 -> 0 and the full-scale steps 0 -> 127 -> 0.
*   glitch = the excursion of v(it_p) - v(it_n) outside the band between its values before and
*   after the step (so a monotonic step gives 0), in LSB of the node's DC step; glitch_i the
*   same on the ammeters' current I(it_p) - I(it_n) (it includes the cascodes' Cbc currents);
*   settle = time from the step until the node stays within 0.5 LSB of its final value.
* Device voltages: every npn13G2 of the DAC (the two cascodes): Vce = it - emitter node,
*   Vbc = vcas - it; lv MOS: the largest Vds (switches: emitter node - x; sources: x), the
*   largest Vgs and the largest drain-to-gate / drain-to-bulk voltage (the emitter nodes
*   against an off switch's grounded gate), over the DC sweep and the transient, and the
*   emitter nodes' maximum in a power-up run (supplies stepped at t = 0, uic, code 63: the lv
*   switches' drains while the reference and the cascode base come up).
* Models and standard cells: signoff's header and netlist (they replace a deck's own .lib and .include
* lines); a stand-alone run includes the corner's .lib lines from $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models
* and $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice first.
.param vdd=2.5
.param vddl=1.2
.include ../../blocks/trim_dac.sp
.include ../../blocks/slicer.sp
.include ../../blocks/bias.sp
.include ../../blocks/lvl_dac.sp

vcc vcc 0 {vdd}
vddl vddl 0 {vddl}

* ---- codes (shared by both instances) ----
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

* ---- one bias block for both instances' slicers (and lvl_dac), as one bias feeds the dfe ----
iref vcc iref dc 100u
xbias iref vb vcm vcc vddl 0 bias

* ---- the slicers' clock and inputs (shared sources; each slicer has its own 25 / 300 ohm) ----
vckp sckp 0 {vdd-0.3}
vckn sckn 0 {vdd}
vdp sdp0 0 {vdd-0.25}
vin sdp sdp0 0
vdn sdn 0 {vdd-0.25}

* ==== instance d: the default (ifs = 180 uA), into a data slicer ====
vmccd vcc vcc1d 0
vmdld vddl vddl1d 0
rd0d ds0 d0d 1k
rd1d ds1 d1d 1k
rd2d ds2 d2d 1k
rd3d ds3 d3d 1k
rd4d ds4 d4d 1k
rd5d ds5 d5d 1k
rd6d ds6 d6d 1k
cw_d0d d0d 0 5f
cw_d1d d1d 0 5f
cw_d2d d2d 0 5f
cw_d3d d3d 0 5f
cw_d4d d4d 0 5f
cw_d5d d5d 0 5f
cw_d6d d6d 0 5f
xd d0d d1d d2d d3d d4d d5d d6d it_pd it_nd vb vddl1d vcc1d 0 trim_dac
vmpd sit_pd it_pd 0
vmnd sit_nd it_nd 0
cw_it_pd it_pd 0 10f
cw_it_nd it_nd 0 10f
rckpd sckp ck_pd 25
rcknd sckn ck_nd 25
rdpd sdp s_dpd 300
rdnd sdn s_dnd 300
xsld s_dpd s_dnd ck_pd ck_nd q_pd q_nd sit_pd sit_nd vb vcc 0 slicer
cw_q_pd q_pd 0 10f
cw_q_nd q_nd 0 10f

* ==== instance x: the error slicer's (ifs = 320 uA, as xtrx in parents/dfe.sp), into the error
* slicer with lvl_dac at its mid code on the same nodes ====
vmccx vcc vcc1x 0
vmdlx vddl vddl1x 0
rd0x ds0 d0x 1k
rd1x ds1 d1x 1k
rd2x ds2 d2x 1k
rd3x ds3 d3x 1k
rd4x ds4 d4x 1k
rd5x ds5 d5x 1k
rd6x ds6 d6x 1k
cw_d0x d0x 0 5f
cw_d1x d1x 0 5f
cw_d2x d2x 0 5f
cw_d3x d3x 0 5f
cw_d4x d4x 0 5f
cw_d5x d5x 0 5f
cw_d6x d6x 0 5f
xx d0x d1x d2x d3x d4x d5x d6x it_px it_nx vb vddl1x vcc1x 0 trim_dac ifs=320u
vmpx sit_px it_px 0
vmnx sit_nx it_nx 0
cw_it_px it_px 0 10f
cw_it_nx it_nx 0 10f
rckpx sckp ck_px 25
rcknx sckn ck_nx 25
rdpx sdp s_dpx 300
rdnx sdn s_dnx 300
xslx s_dpx s_dnx ck_px ck_nx q_px q_nx sit_px sit_nx vb vcc 0 slicer rdg=300 rlp=120 rep=108 ntp=2 wlp=8
cw_q_px q_px 0 10f
cw_q_nx q_nx 0 10f
* the level DAC (6 bits) at its mid code (32: d5 high), its pins through 1 kohm from static bench sources
vsl0 sl0 0 0
vsl5 sl5 0 {vddl}
rl0 sl0 l0 1k
rl1 sl0 l1 1k
rl2 sl0 l2 1k
rl3 sl0 l3 1k
rl4 sl0 l4 1k
rl5 sl5 l5 1k
xlvl l0 l1 l2 l3 l4 l5 sit_px sit_nx vb vddl vcc 0 lvl_dac

.control
set nc = 128
set nm = 64
* Every analysis starts from a fresh circuit (reset): at ss_hot and ff_cold a DC analysis that had failed
* (the time step collapsed in the bias block's xq1) left every later one without an operating point,
* while the same analyses from a fresh circuit converged.
* ---- tracking gain at the mid code (both slicers share vin): from vin = 0 up to +10 mV and down to
* -10 mV in 2.5 mV steps (from scratch at -10 mV ss_hot found no operating point, and ff_cold none on a
* 10 mV step from 0) ----
alter vca dc = 64
dc vin 0 0.01 0.0025
let t = v(sit_pd)[4] - v(sit_nd)[4]
set vup_d = "$&t"
let t = v(sit_px)[4] - v(sit_nx)[4]
set vup_x = "$&t"
reset
alter vca dc = 64
dc vin 0 -0.01 -0.0025
let t = v(sit_pd)[4] - v(sit_nd)[4]
set vdn_d = "$&t"
let t = v(sit_px)[4] - v(sit_nx)[4]
set vdn_x = "$&t"
reset
foreach k 1 2
  set u = d
  set vu = $vup_d
  set vn = $vdn_d
  if $k = 2
    set u = x
    set vu = $vup_x
    set vn = $vdn_x
  end
  let again = (($vu) - ($vn))/0.02
  if $k = 1
    set again_d = "$&again"
  else
    set again_x = "$&again"
  end
  echo "track_gain_{$u} = $&again"
end
* ---- transfer over every code ----
dc vca 0 127 1
let n = 128
foreach k 1 2
  set u = d
  set ag = $again_d
  if $k = 2
    set u = x
    set ag = $again_x
  end
  let ip = i(vmp{$u})*1e6
  let in = i(vmn{$u})*1e6
  let idf = ip - in
  let vdf = (v(sit_p{$u}) - v(sit_n{$u}))*1e3
  let thr = -vdf/$ag
  let fs = idf[n-1] - idf[0]
  let lsb = fs/(n-1)
  let lsbv = (vdf[n-1] - vdf[0])/(n-1)
  let dnl = (idf[1,n-1] - idf[0,n-2])/lsb - 1
  let kv = vector(n)
  let inl = (idf - idf[0] - kv*lsb)/lsb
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
  let thr0 = thr[0]
  let thrmax = thr[n-1]
  let itot = ip + in
  let itotmax = vecmax(itot)
  let itotmin = vecmin(itot)
  let ivcc = i(vmcc{$u})*1e6
  let ivccmax = vecmax(ivcc)
  let ivddl = abs(i(vmdl{$u}))*1e6
  let ivddlmax = vecmax(ivddl)
  if $k = 1
    set lsbv_d = "$&lsbv"
    set lsb_d = "$&lsb"
  else
    set lsbv_x = "$&lsbv"
    set lsb_x = "$&lsb"
  end
  echo "lsb_ua_{$u} = $&lsb"
  echo "lsb_load_mv_{$u} = $&lsbv"
  echo "full_scale_ua_{$u} = $&fs"
  echo "i_code0_ua_{$u} = $&iz"
  echo "i_codemax_ua_{$u} = $&ifs"
  echo "trim_code0_mv_{$u} = $&thr0"
  echo "trim_codemax_mv_{$u} = $&thrmax"
  echo "mid_diff_lsb_{$u} = $&midabs"
  echo "mid_diff_signed_lsb_{$u} = $&mid"
  echo "dnl_max_lsb_{$u} = $&dnlmax"
  echo "inl_max_lsb_{$u} = $&inlmax"
  echo "step_min_lsb_{$u} = $&stepminl"
  echo "monotonic_{$u} = $&mono"
  echo "iout_total_max_ua_{$u} = $&itotmax"
  echo "iout_total_min_ua_{$u} = $&itotmin"
  echo "ivcc_max_ua_{$u} = $&ivccmax"
  echo "ivddl_max_ua_{$u} = $&ivddlmax"
  * device voltages over the sweep
  let vcep = v(it_p{$u}) - v(x{$u}.sp)
  let vcen = v(it_n{$u}) - v(x{$u}.sn)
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
  let dcvbcmax = vecmax(v(x{$u}.vcas) - v(it_p{$u}))
  let t = vecmax(v(x{$u}.vcas) - v(it_n{$u}))
  if t > dcvbcmax
    let dcvbcmax = t
  end
  let dcvd = vecmax(v(x{$u}.sp))
  let t = vecmax(v(x{$u}.sn))
  if t > dcvd
    let dcvd = t
  end
  let dcvds = vecmax(v(x{$u}.sp) - v(x{$u}.xh))
  let t = vecmax(v(x{$u}.sn) - v(x{$u}.xh))
  if t > dcvds
    let dcvds = t
  end
  let dcvgs = vecmax(v(vddl))
  foreach kk 0 1 2 3 4 5 6 7 8 9 10
    let t = vecmax(v(x{$u}.sp) - v(x{$u}.x$kk))
    if t > dcvds
      let dcvds = t
    end
    let t = vecmax(v(x{$u}.sn) - v(x{$u}.x$kk))
    if t > dcvds
      let dcvds = t
    end
    let t = vecmax(v(x{$u}.x$kk))
    if t > dcvds
      let dcvds = t
    end
    let t = vecmax(v(x{$u}.dp$kk) - v(x{$u}.x$kk))
    if t > dcvgs
      let dcvgs = t
    end
  end
  let vcasv = v(x{$u}.vcas)[64]
  let vsum = v(x{$u}.sp)[64]
  let vbnv = v(x{$u}.vbn)[64]
  if $k = 1
    set s_vcemax_d = "$&dcvcemax"
    set s_vcemin_d = "$&dcvcemin"
    set s_vbcmax_d = "$&dcvbcmax"
    set s_vds_d = "$&dcvds"
    set s_vgs_d = "$&dcvgs"
    set s_vd_d = "$&dcvd"
  else
    set s_vcemax_x = "$&dcvcemax"
    set s_vcemin_x = "$&dcvcemin"
    set s_vbcmax_x = "$&dcvbcmax"
    set s_vds_x = "$&dcvds"
    set s_vgs_x = "$&dcvgs"
    set s_vd_x = "$&dcvd"
  end
  let voutmin = vecmin(v(it_p{$u}))
  let voutmax = vecmax(v(it_p{$u}))
  echo "vcas_v_{$u} = $&vcasv"
  echo "vsum_mid_v_{$u} = $&vsum"
  echo "vbn_v_{$u} = $&vbnv"
  echo "vout_min_v_{$u} = $&voutmin"
  echo "vout_max_v_{$u} = $&voutmax"
  * the transfer, one row per code (the model's trim_v per code)
  echo "transfer {$u}: code, I(it_p)-I(it_n) uA, v(it_p)-v(it_n) mV, trim_v mV (threshold at the slicer input)"
  let kk = 0
  while kk < n
    let a1 = idf[kk]
    let a2 = vdf[kk]
    let a3 = thr[kk]
    echo "xfer_{$u} $&kk $&a1 $&a2 $&a3"
    let kk = kk + 1
  end
end
* ---- steps ----
* 5 ps step limit: with 10 ps the time step collapsed at 63 ps in the bias block's xq1 at tt (no code had
* changed yet); with 5 ps the same transient runs through
reset
tran 5p 84n 0 5p
* linearize (below) makes a new plot current: each instance starts again from the transient's plot
set tplot = $curplot
foreach k 1 2
  setplot $tplot
  if $k = 1
    set u = d
    set lsbvs = $lsbv_d
    set lsbs = $lsb_d
    let dcvcemax = $s_vcemax_d
    let dcvcemin = $s_vcemin_d
    let dcvbcmax = $s_vbcmax_d
    let dcvds = $s_vds_d
    let dcvgs = $s_vgs_d
    let dcvd = $s_vd_d
  else
    set u = x
    set lsbvs = $lsbv_x
    set lsbs = $lsb_x
    let dcvcemax = $s_vcemax_x
    let dcvcemin = $s_vcemin_x
    let dcvbcmax = $s_vbcmax_x
    let dcvds = $s_vds_x
    let dcvgs = $s_vgs_x
    let dcvd = $s_vd_x
  end
  let vd = (v(sit_p{$u}) - v(sit_n{$u}))*1e3
  let id = (i(vmp{$u}) - i(vmn{$u}))*1e6
  let trvcemax = vecmax(v(it_p{$u}) - v(x{$u}.sp))
  let t = vecmax(v(it_n{$u}) - v(x{$u}.sn))
  if t > trvcemax
    let trvcemax = t
  end
  let trvcemin = vecmin(v(it_p{$u}) - v(x{$u}.sp))
  let t = vecmin(v(it_n{$u}) - v(x{$u}.sn))
  if t < trvcemin
    let trvcemin = t
  end
  let trvbcmax = vecmax(v(x{$u}.vcas) - v(it_p{$u}))
  let t = vecmax(v(x{$u}.vcas) - v(it_n{$u}))
  if t > trvbcmax
    let trvbcmax = t
  end
  let trvd = vecmax(v(x{$u}.sp))
  let t = vecmax(v(x{$u}.sn))
  if t > trvd
    let trvd = t
  end
  let trvds = 0
  let trvgs = vecmax(v(vddl))
  foreach kk 0 1 2 3 4 5 6 7 8 9 10
    let t = vecmax(v(x{$u}.sp) - v(x{$u}.x$kk))
    if t > trvds
      let trvds = t
    end
    let t = vecmax(v(x{$u}.sn) - v(x{$u}.x$kk))
    if t > trvds
      let trvds = t
    end
    let t = vecmax(v(x{$u}.dp$kk) - v(x{$u}.x$kk))
    if t > trvgs
      let trvgs = t
    end
    let t = vecmax(v(x{$u}.dn$kk) - v(x{$u}.x$kk))
    if t > trvgs
      let trvgs = t
    end
  end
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
  echo "vce_max_v_{$u} = $&vcemax"
  echo "vce_min_v_{$u} = $&vcemin"
  echo "vbc_max_v_{$u} = $&vbcmax"
  echo "mos_vds_max_v_{$u} = $&mosvds"
  echo "mos_vgs_max_v_{$u} = $&mosvgs"
  echo "mos_vdg_max_v_{$u} = $&mosvdg"
  linearize vd id
  let cfrom = vector(20)
  let cto = vector(20)
  compose cfrom values 63 64 63 31 32 31 15 16 15 7 8 7 3 4 3 1 2 1 0 127
  compose cto values 64 63 31 32 31 15 16 15 7 8 7 3 4 3 1 2 1 0 127 0
  let gmax = 0
  let gimax = 0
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
    echo "step {$u} $&c1 -> $&c2: glitch $&g LSB (current $&gi LSB), settle $&ts ns"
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
  echo "glitch_max_lsb_{$u} = $&gmax"
  echo "glitch_i_max_lsb_{$u} = $&gimax"
  echo "settle_max_ns_{$u} = $&smax"
end
* ---- power-up: supplies and reference stepped at t = 0 from 0 V (uic), code 63 ----
tran 5p 15n 0 20p uic
foreach k 1 2
  set u = d
  if $k = 2
    set u = x
  end
  let pvd = vecmax(v(x{$u}.sp))
  let t = vecmax(v(x{$u}.sn))
  if t > pvd
    let pvd = t
  end
  echo "powerup_mos_vdg_max_v_{$u} = $&pvd"
end
.endc
.end
