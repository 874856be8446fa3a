* dfe_sum bench: gain, bandwidth, tap step, feedback settling and device voltages (schematic)
* Sources: the input from a 150 ohm-per-leg source (the unity-gain buffer's output resistance);
* the feedback from a 333 ohm-per-leg CML source (the slicer's output resistance) with 20 ps
* edges, vcc to vcc - 0.3 V, plus 18 fF a leg (the feedback net's estimated wire, as in the dfe
* parent). The tap current from the real tap_dac at code 42 (about 0.18 mA), its code through
* 1 kohm from 0 / vddl. vb from the real bias block. Load: the slicer's input pair on the outputs and 15 fF a leg (the
* parent's estimated wire).
* Device check at the extremes (a second summer with its own tap_dac, DC): input -0.2 .. +0.2 V
* differential x tap code 0, 32, 63 x feedback +1 / -1; the internal junctions of every npn13G2 of
* the summer and of the tap_dac's cascode and its diode: ext_cC_fbF_vce_max_v / _vbc_max_v /
* _vce_min_v per state, ext_vce_max_v, ext_vce_min_v, ext_vbc_max_v the worst (with the device and
* state). Limits (docs/notes/bias.md): Vce at most 1.4 V; Vbc at most the corner's knee - 0.1 V
* (0.54 / 0.41 / 0.62 / 0.62 V at tt / ss_hot / ss_cold / ff_cold).
* Models and standard cells: signoff's header and netlist (they replace a deck's own .lib and .include
* lines); the corner's vdd, vddl and temperature come from that header (no .param here overrides them).
.include ../../blocks/dfe_sum.sp
.include ../../blocks/tap_dac.sp
.include ../../blocks/bias.sp
.param vcmin={vdd-0.25}
vcc vcc 0 {vdd}
vddl vddl 0 {vddl}
vmcc vcc vccs 0
iref vcc iref dc 100u
xbias iref vb vcm vcc vddl 0 bias
* input: differential source with AC 1, 150 ohm per leg
vip sip 0 dc {vcmin} ac 0.5
vin sin 0 dc {vcmin} ac -0.5
rip sip in_p 150
rin sin in_n 150
* feedback: slicer-like source, 333 ohm per leg, 20 ps edges, starts at fb = -1, +1 from 200 ps
vfp sfp 0 pulse({vdd-0.3} {vdd} 200p 20p 20p 400p 1n)
vfn sfn 0 pulse({vdd} {vdd-0.3} 200p 20p 20p 400p 1n)
rfp sfp fb_p 333
rfn sfn fb_n 333
cwfp fb_p 0 18f
cwfn fb_n 0 18f
* tap_dac at code 42 (101010)
vlo lo 0 0
vhi hi 0 {vddl}
rc0 lo c0 1k
rc1 hi c1 1k
rc2 lo c2 1k
rc3 hi c3 1k
rc4 lo c4 1k
rc5 hi c5 1k
xtap c0 c1 c2 c3 c4 c5 itap vb vddl vcc 0 tap_dac
xdut in_p in_n fb_p fb_n out_p out_n itap vb vccs 0 dfe_sum
* next stage: the slicer's input pair (degenerated npn13G2 pair on vb tails, as in the slicer; a
* whole slicer with its clock held is a latch whose operating point is hard to find) and the
* parent's wire estimate
cwop out_p 0 15f
cwon out_n 0 15f
xlp vcc out_p lp 0 npn13G2 Nx=1
xln vcc out_n ln 0 npn13G2 Nx=1
rl lp ln 584
xtp lp vb ltp 0 npn13G2 Nx=1
xtn ln vb ltn 0 npn13G2 Nx=1
xrtp ltp 0 0 rppd w=4u l=5.12u
xrtn ltn 0 0 rppd w=4u l=5.12u
* ---- the device check at the extremes (DC): a second summer with its own tap_dac and load, its
* input swept over +-0.2 V differential (vid, through 150 ohm a leg on the same common mode), its
* feedback held at +1 or -1 (through 333 ohm a leg), its tap_dac at code 0, 32 and 63 (the code
* bits held through 1 kohm); its own vcc source, so the figures above do not see it.
vccx vccx 0 {vdd}
vidx vidx 0 0
vcmx cmx 0 {vcmin}
eipx sipx cmx vidx 0 0.5
einx sinx cmx vidx 0 -0.5
ripx sipx xin_p 150
rinx sinx xin_n 150
vfpx sfpx 0 {vdd-0.3}
vfnx sfnx 0 {vdd}
rfpx sfpx xfb_p 333
rfnx sfnx xfb_n 333
vxb0 xb0 0 0
vxb1 xb1 0 0
vxb2 xb2 0 0
vxb3 xb3 0 0
vxb4 xb4 0 0
vxb5 xb5 0 0
rxb0 xb0 xc0 1k
rxb1 xb1 xc1 1k
rxb2 xb2 xc2 1k
rxb3 xb3 xc3 1k
rxb4 xb4 xc4 1k
rxb5 xb5 xc5 1k
xtapx xc0 xc1 xc2 xc3 xc4 xc5 xitap vb vddl vccx 0 tap_dac
xsx xin_p xin_n xfb_p xfb_n xout_p xout_n xitap vb vccx 0 dfe_sum
cwxp xout_p 0 15f
cwxn xout_n 0 15f
xlpx vccx xout_p xlp 0 npn13G2 Nx=1
xlnx vccx xout_n xln 0 npn13G2 Nx=1
rlx xlp xln 584
xtpx xlp vb xltp 0 npn13G2 Nx=1
xtnx xln vb xltn 0 npn13G2 Nx=1
xrtpx xltp 0 0 rppd w=4u l=5.12u
xrtnx xltn 0 0 rppd w=4u l=5.12u
* a simulator aid: 1 Gohm from every node to ground (the tap_dac's mirrors)
.options rshunt=1e9
.control
* the second summer's npn13G2 (every device of dfe_sum and the tap_dac's cascode and its diode):
* internal junctions saved for the device check
set xdevs = ( xsx.xqm1 xsx.xqm2 xsx.xqs1 xsx.xqs2 xsx.xqe_p xsx.xqe_n xsx.xqse_p xsx.xqse_n xsx.xqt1 xsx.xqt2 xtapx.xqc xtapx.xqr )
save all
foreach d $xdevs
  save @q.{$d}.qnpn13g2[vbe] @q.{$d}.qnpn13g2[vbc]
end
op
let isum = i(vmcc)*1000
echo "i_vcc_sum_ma = $&isum"
echo "cm_out_v = $&v(out_p)"
* ---- device check at the extremes: input -0.2 .. +0.2 V differential x tap code 0, 32, 63 x
* feedback +1 / -1 (DC sweeps of the second summer, right after the first operating point:
* run after the transient, the sweeps started from its end state and found a false solution); internal junctions (Vce = vbe - vbc), Vbc
* positive = forward. Printed per state and as the worst: ext_vce_max_v, ext_vbc_max_v and
* ext_vce_min_v, with the device and the state.
* (each dc sweep makes a new plot, so the levels and the running worst are kept as variables)
let vhi = v(vddl)
let vdd_ = v(vccx)
let vlo_ = vdd_ - 0.3
set vhis = "$&vhi"
set vdds = "$&vdd_"
set vlos = "$&vlo_"
set wvce = -10
set wvcemin = 10
set wvbc = -10
set ext_vce_dev = none
set ext_vbc_dev = none
set ext_vce_state = none
set ext_vbc_state = none
foreach code 0 32 63
  * the code's bits, LSB first
  let cc = $code
  foreach bit 0 1 2 3 4 5
    let bv = cc - 2*floor(cc/2)
    let cc = floor(cc/2)
    let lv = bv*$vhis
    alter @vxb{$bit}[dc] = $&lv
  end
  foreach fbs 1 -1
    if $fbs > 0
      alter @vfpx[dc] = $vdds
      alter @vfnx[dc] = $vlos
    else
      alter @vfpx[dc] = $vlos
      alter @vfnx[dc] = $vdds
    end
    dc vidx -0.2 0.2 0.02
    let smax = -10
    let smin = 10
    let bmax = -10
    set sdev = none
    set bdev = none
    foreach d $xdevs
      let vbcj = @q.{$d}.qnpn13g2[vbc]
      let vcej = @q.{$d}.qnpn13g2[vbe] - vbcj
      let m1 = vecmax(vcej)
      let m2 = vecmin(vcej)
      let m3 = vecmax(vbcj)
      if m1 > smax
        let smax = m1
        set sdev = $d
      end
      if m2 < smin
        let smin = m2
      end
      if m3 > bmax
        let bmax = m3
        set bdev = $d
      end
    end
    echo "ext_c{$code}_fb{$fbs}_vce_max_v = $&smax"
    echo "ext_c{$code}_fb{$fbs}_vbc_max_v = $&bmax"
    echo "ext_c{$code}_fb{$fbs}_vce_min_v = $&smin"
    echo "ext_c{$code}_fb{$fbs}: vce_max at $sdev, vbc_max at $bdev"
    let wv = $wvce
    if smax > wv
      set wvce = "$&smax"
      set ext_vce_dev = $sdev
      set ext_vce_state = c{$code}_fb{$fbs}
    end
    let wv = $wvcemin
    if smin < wv
      set wvcemin = "$&smin"
    end
    let wv = $wvbc
    if bmax > wv
      set wvbc = "$&bmax"
      set ext_vbc_dev = $bdev
      set ext_vbc_state = c{$code}_fb{$fbs}
    end
  end
end
echo "ext_vce_max_v = $wvce"
echo "ext_vce_min_v = $wvcemin"
echo "ext_vbc_max_v = $wvbc"
echo "ext_vce_max_at: $ext_vce_dev $ext_vce_state"
echo "ext_vbc_max_at: $ext_vbc_dev $ext_vbc_state"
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
meas tran v1 avg vod from=500p to=590p
let step = v1 - v0
let tapmv = abs(step)*1000/2
echo "tap_h1_mv = $&tapmv"
let v90 = v0 + 0.9*step
meas tran t90 when vod=v90 cross=last from=200p to=590p
let tset = (t90 - 210p)*1e12
echo "fb_settle_90_ps = $&tset"
* device voltages over the transient (both feedback states)
let vce_qm1 = v(out_n) - v(xdut.em1)
let vce_qm2 = v(out_p) - v(xdut.em2)
let vce_qs1 = v(xdut.em1) - v(xdut.es1)
let vce_qs2 = v(xdut.em2) - v(xdut.es2)
let vce_qep = v(vccs) - v(xdut.fe_p)
let vce_qen = v(vccs) - v(xdut.fe_n)
let vce_qsp = v(xdut.cse_p) - v(xdut.ese_p)
let vce_qsn = v(xdut.cse_n) - v(xdut.ese_n)
let vce_qt1 = v(out_p) - v(itap)
let vce_qt2 = v(out_n) - v(itap)
let vbc_qm1 = v(in_p) - v(out_n)
let vbc_qm2 = v(in_n) - v(out_p)
let vbc_qs1 = v(vb) - v(xdut.em1)
let vbc_qs2 = v(vb) - v(xdut.em2)
let vbc_qep = v(fb_p) - v(vccs)
let vbc_qen = v(fb_n) - v(vccs)
let vbc_qsp = v(vb) - v(xdut.cse_p)
let vbc_qsn = v(vb) - v(xdut.cse_n)
let vbc_qt1 = v(xdut.t_p) - v(out_p)
let vbc_qt2 = v(xdut.t_n) - v(out_n)
let vcemax = vecmax(vce_qm1)
let vcemin = vecmin(vce_qm1)
set vcename = vce_qm1
foreach dv vce_qm2 vce_qs1 vce_qs2 vce_qep vce_qen vce_qsp vce_qsn vce_qt1 vce_qt2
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
foreach dv vbc_qm2 vbc_qs1 vbc_qs2 vbc_qep vbc_qen vbc_qsp vbc_qsn vbc_qt1 vbc_qt2
  let a = vecmax($dv)
  if a > vbcmax
    let vbcmax = a
    set vbcname = $dv
  end
end
echo "vce_max_v = $&vcemax"
echo "vce_max_device: $vcename"
echo "vce_min_v = $&vcemin"
echo "vbc_max_v = $&vbcmax"
echo "vbc_max_device: $vbcname"
.endc
.end
