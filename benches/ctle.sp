ctle bench: both CTLE stages loaded by the buffer, boost over the codes (schematic)
* Chain: rx_term (pads, ESD, 2 x 50 ohm to vcm) -> ctle1 -> ctle2 -> ugbuf -> load.
* Source: 100 ohm differential (50 ohm each leg), its common mode follows vcm (no DC
*   current into the termination), AC 1 V differential EMF.
* Bias: the bias block from a 100 uA reference (vb and vcm).
* Load of ugbuf: the os_dac at mid code as 150 uA sinks with 10 fF per output (stand-in),
*   and two dfe_sum main pairs (npn13G2 bases, split tails at 1 mA per side, 200 ohm
*   degeneration, 200 ohm collector loads) with 10 fF of wire each per input.
* boost = |H(5 GHz)| / |H(1 MHz)|, H = v(ctle2 out, differential) / v(pads, differential):
*   both CTLE stages, measured at ctle2's output with the buffer and its load connected.
* Stage code c = rs + 8*cs (rs = c mod 8 on rs0..rs2, cs = c div 8 on cs0..cs2); a higher
*   rs or cs gives more boost. "code a b" prints ctle1's code then ctle2's.
* Models and standard cells: signoff's header and netlist (they replace a deck's own .lib and .include
* lines); a stand-alone run includes the corner's .lib lines from $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models
* and $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice first.
.param vdd=2.5
.param vddl=1.2
.include ../blocks/ctle1.sp
.include ../blocks/ctle2.sp
.include ../blocks/ugbuf.sp
.include ../blocks/bias.sp
.include ../blocks/rx_term.sp
* supplies: one vcc source per block to read its current
vcc vcc 0 {vdd}
vcc1 vcc1 0 {vdd}
vcc2 vcc2 0 {vdd}
vcc3 vcc3 0 {vdd}
vddl vddl 0 {vddl}
* bias block from its 100 uA reference
iref vcc iref 100u
xbias iref vb vcm vcc vddl 0 bias
* pads and termination
xterm in_p in_n vcm vcc 0 rx_term
* source: 100 ohm differential, common mode at vcm
ecmi cmi 0 vcm 0 1
vdp sip cmi dc 0 ac 0.5
edn sin cmi sip cmi -1
rip sip in_p 50
rin sin in_n 50
* codes (set by the control section), each through 1 kohm to its gate
vc1r0 c1r0s 0 0
vc1r1 c1r1s 0 0
vc1r2 c1r2s 0 0
vc1c0 c1c0s 0 0
vc1c1 c1c1s 0 0
vc1c2 c1c2s 0 0
vc2r0 c2r0s 0 0
vc2r1 c2r1s 0 0
vc2r2 c2r2s 0 0
vc2c0 c2c0s 0 0
vc2c1 c2c1s 0 0
vc2c2 c2c2s 0 0
rc1r0 c1r0s c1r0 1k
rc1r1 c1r1s c1r1 1k
rc1r2 c1r2s c1r2 1k
rc1c0 c1c0s c1c0 1k
rc1c1 c1c1s c1c1 1k
rc1c2 c1c2s c1c2 1k
rc2r0 c2r0s c2r0 1k
rc2r1 c2r1s c2r1 1k
rc2r2 c2r2s c2r2 1k
rc2c0 c2c0s c2c0 1k
rc2c1 c2c1s c2c1 1k
rc2c2 c2c2s c2c2 1k
xc1 in_p in_n m_p m_n c1r0 c1r1 c1r2 c1c0 c1c1 c1c2 vb vcc1 vddl 0 ctle1
xc2 m_p m_n n_p n_n c2r0 c2r1 c2r2 c2c0 c2c1 c2c2 vb vcc2 vddl 0 ctle2
xbuf n_p n_n o_p o_n vb vcc3 0 ugbuf
* os_dac stand-in at mid code
ios_p o_p 0 150u
ios_n o_n 0 150u
cos_p o_p 0 10f
cos_n o_n 0 10f
* two dfe_sum main-pair inputs (npn13G2 bases) with 10 fF of wire each
xla1 dca1 o_p lea1 0 npn13G2 Nx=1
xla2 dca2 o_n lea2 0 npn13G2 Nx=1
rlaa vcc dca1 200
rlab vcc dca2 200
rdega lea1 lea2 200
xlsa1 lea1 vb lsa1 0 npn13G2 Nx=1
xlsa2 lea2 vb lsa2 0 npn13G2 Nx=1
rsa1 lsa1 0 160
rsa2 lsa2 0 160
cwa_p o_p 0 10f
cwa_n o_n 0 10f
xlb1 dcb1 o_p leb1 0 npn13G2 Nx=1
xlb2 dcb2 o_n leb2 0 npn13G2 Nx=1
rlba vcc dcb1 200
rlbb vcc dcb2 200
rdegb leb1 leb2 200
xlsb1 leb1 vb lsb1 0 npn13G2 Nx=1
xlsb2 leb2 vb lsb2 0 npn13G2 Nx=1
rsb1 lsb1 0 160
rsb2 lsb2 0 160
cwb_p o_p 0 10f
cwb_n o_n 0 10f
.control
op
let vcx = v(vcc)
let vlx = v(vddl)
set vccv = $&vcx
set vlv = $&vlx
let i1 = -i(vcc1)*1000
let i2 = -i(vcc2)*1000
let i3 = (-i(vcc3)-300e-6)*1000
let cm1 = (v(vcc) - (v(m_p)+v(m_n))/2)*1000
let cm2 = (v(vcc) - (v(n_p)+v(n_n))/2)*1000
let cm3 = (v(vcc) - (v(o_p)+v(o_n))/2)*1000
echo "ctle1_ivcc_ma = $&i1"
echo "ctle2_ivcc_ma = $&i2"
echo "ugbuf_ivcc_ma = $&i3"
echo "ctle1_out_cm_below_vcc_mv = $&cm1"
echo "ctle2_out_cm_below_vcc_mv = $&cm2"
echo "ugbuf_out_cm_below_vcc_mv = $&cm3"
destroy all
setplot const
let vl = $vlv
* ---- boost over every code pair: stage codes c1 (ctle1) and c2 (ctle2), 0..63 ----
let bmin = 1000
let bmax = -1000
let c1min = -1
let c2min = -1
let c1max = -1
let c2max = -1
let nrun = 0
* the set swept: each stage's 64 codes with the other stage at code 0 and at code 63, and the
* 64 codes with both stages equal (320 runs; the boost rises with each stage's rs and cs)
let ia = 0
while ia < 320
  if ia < 64
    let c1 = ia
    let c2 = 0
  end
  if ia >= 64 and ia < 128
    let c1 = ia - 64
    let c2 = 63
  end
  if ia >= 128 and ia < 192
    let c1 = 0
    let c2 = ia - 128
  end
  if ia >= 192 and ia < 256
    let c1 = 63
    let c2 = ia - 192
  end
  if ia >= 256
    let c1 = ia - 256
    let c2 = ia - 256
  end
  let k = 0
  foreach nm r0 r1 r2 c0 c1 c2
    let b1 = floor(c1/2^k) - 2*floor(c1/2^(k+1))
    let b2 = floor(c2/2^k) - 2*floor(c2/2^(k+1))
    let v1 = b1*vl
    let v2 = b2*vl
    alter vc1$nm = $&v1
    alter vc2$nm = $&v2
    let k = k + 1
  end
  ac lin 3 1e6 5e9
  let hh = db((v(n_p)-v(n_n))/(v(in_p)-v(in_n)))
  let bbx = hh[2]-hh[0]
  set bbv = $&bbx
  destroy all
  setplot const
  let bb = $bbv
  if bb < bmin
    let bmin = bb
    let c1min = c1
    let c2min = c2
  end
  if bb > bmax
    let bmax = bb
    let c1max = c1
    let c2max = c2
  end
  let nrun = nrun + 1
  let ia = ia + 1
end
echo "codes_swept = $&nrun"
echo "boost_min_db = $&bmin"
echo "boost_min_code_ctle1 = $&c1min"
echo "boost_min_code_ctle2 = $&c2min"
echo "boost_max_db = $&bmax"
echo "boost_max_code_ctle1 = $&c1max"
echo "boost_max_code_ctle2 = $&c2max"
* ---- min, mid (37, 37) and max codes: gains, bandwidth, linear range, Vce ----
let vcemin = 10
let vcemax = -10
let ic = 0
while ic < 3
  if ic = 0
    let ca = c1min
    let cb = c2min
    set tag = min
  end
  if ic = 1
    let ca = 37
    let cb = 37
    set tag = mid
  end
  if ic = 2
    let ca = c1max
    let cb = c2max
    set tag = max
  end
  let k = 0
  foreach nm r0 r1 r2 c0 c1 c2
    let b1 = floor(ca/2^k) - 2*floor(ca/2^(k+1))
    let b2 = floor(cb/2^k) - 2*floor(cb/2^(k+1))
    let v1 = b1*vl
    let v2 = b2*vl
    alter vc1$nm = $&v1
    alter vc2$nm = $&v2
    let k = k + 1
  end
  echo "codes of $tag: ctle1 $&ca, ctle2 $&cb"
  ac dec 40 1e6 50e9
  let hc = db((v(n_p)-v(n_n))/(v(in_p)-v(in_n)))
  let h1 = db((v(m_p)-v(m_n))/(v(in_p)-v(in_n)))
  let hb = db((v(o_p)-v(o_n))/(v(n_p)-v(n_n)))
  let ht = db((v(o_p)-v(o_n))/(v(in_p)-v(in_n)))
  let hbdc = hb[0]
  let hbm3 = hbdc - 3
  let gdc_$tag = -999
  let g5_$tag = -999
  let s1dc_$tag = -999
  let s15_$tag = -999
  let bdc_$tag = -999
  let b5_$tag = -999
  let t5_$tag = -999
  let bbw_$tag = -1
  meas ac gdc_$tag find hc at=1e6
  meas ac g5_$tag find hc at=5e9
  meas ac s1dc_$tag find h1 at=1e6
  meas ac s15_$tag find h1 at=5e9
  meas ac bdc_$tag find hb at=1e6
  meas ac b5_$tag find hb at=5e9
  meas ac t5_$tag find ht at=5e9
  meas ac bbw_$tag when hb=hbm3 fall=1
  if gdc_$tag = -999 or g5_$tag = -999 or s1dc_$tag = -999 or s15_$tag = -999
    echo "ERROR: a gain measurement failed at code $tag"
    quit 1
  end
  if bdc_$tag = -999 or b5_$tag = -999 or t5_$tag = -999 or bbw_$tag = -1
    echo "ERROR: a buffer measurement failed at code $tag"
    quit 1
  end
  let bst1 = s15_$tag - s1dc_$tag
  let bsta = g5_$tag - gdc_$tag
  let xa = gdc_$tag
  let xb = g5_$tag
  let xc = bdc_$tag
  let xd = b5_$tag
  let xe = t5_$tag
  let xf = bbw_$tag/1e9
  echo "ctle_dc_gain_db_$tag = $&xa"
  echo "ctle_gain_5g_db_$tag = $&xb"
  echo "ugbuf_gain_1m_db_$tag = $&xc"
  echo "ugbuf_gain_5g_db_$tag = $&xd"
  echo "ugbuf_bw_ghz_$tag = $&xf"
  echo "chain_gain_5g_db_$tag = $&xe"
  echo "ctle_boost_db_$tag = $&bsta"
  echo "ctle1_boost_db_$tag = $&bst1"
  destroy all
  setplot const
  * low-frequency transfer: differential sweep at the pads up to 1.6 Vppd
  dc vdp 0.0025 0.8 0.0025
  let vid = v(in_p)-v(in_n)
  let vod = v(o_p)-v(o_n)
  let g0 = vod[0]/vid[0]
  let rr = vod/(vid*g0)
  let inlin = rr gt 0.891
  let lin = 2000*vecmax(vid*inlin)
  let vtop = 2000*vecmax(vid)
  if lin >= vtop
    echo "note: no 1 dB compression up to $&vtop mVppd at code $tag"
  end
  let r800_$tag = -1
  meas dc r800_$tag find rr when vid=0.4
  if r800_$tag = -1
    echo "ERROR: compression at 800 mVppd not measured at code $tag"
    quit 1
  end
  let r800 = r800_$tag
  let c800 = db(r800)
  echo "linear_1db_vppd_mv_$tag = $&lin"
  echo "compression_800mvppd_db_$tag = $&c800"
  destroy all
  setplot const
  * Vce of every npn13G2 of ctle1, ctle2 and ugbuf over +-0.4 V differential at the pads
  dc vdp -0.4 0.4 0.01
  let vd = v(in_p)-v(in_n)
  let vce1 = v(m_n)-v(xc1.ep)
  let vce2 = v(m_p)-v(xc1.en)
  let vce3 = v(xc1.ep)-v(xc1.et1)
  let vce4 = v(xc1.en)-v(xc1.et2)
  let vce5 = v(n_n)-v(xc2.ep)
  let vce6 = v(n_p)-v(xc2.en)
  let vce7 = v(xc2.tp)-v(xc2.et1)
  let vce8 = v(xc2.tn)-v(xc2.et2)
  let vce9 = v(o_n)-v(xbuf.e1)
  let vce10 = v(o_p)-v(xbuf.e2)
  let vce11 = v(o_n)-v(xbuf.e3)
  let vce12 = v(o_p)-v(xbuf.e4)
  let vce13 = v(xbuf.ta)-v(xbuf.eta)
  let vce14 = v(xbuf.tb)-v(xbuf.etb)
  let lo = 10
  let hi = -10
  let j = 1
  while j < 15
    let x = vecmin(vce{$&j})
    let y = vecmax(vce{$&j})
    if x < lo
      let lo = x
    end
    if y > hi
      let hi = y
    end
    let j = j + 1
  end
  let vdm = vecmax(vd)*2000
  echo "vce_min_v_$tag = $&lo over $&vdm mVppd"
  echo "vce_max_v_$tag = $&hi"
  let const.vcemin = vcemin
  if lo < vcemin
    let const.vcemin = lo
  end
  if hi > vcemax
    let const.vcemax = hi
  end
  destroy all
  setplot const
  let ic = ic + 1
end
echo "vce_min_v = $&vcemin"
echo "vce_max_v = $&vcemax"
.endc
.end
