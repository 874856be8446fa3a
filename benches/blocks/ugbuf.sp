ugbuf bench: unity-gain fT-doubler buffer, gain, flatness, bandwidth, os_dac range (schematic)
* Source: ctle2's output as a 125 ohm-per-leg source (its load resistor) with 10 fF of wire per
*   leg, common mode vcc - 0.25 V (ctle2's output level), AC 1 V differential.
* Load: the os_dac as two current sinks (10 fF each) at blocks/os_dac.sp's design currents:
*   364 uA each at mid code (704 uA steered, 352 uA a side, plus about 12 uA of bleed a side,
*   its header); for its range the bench moves them by dios = -352 uA (code 0: I(iout_p) -
*   I(iout_n) = -704 uA) and +346.5 uA (code 127: +693 uA) about mid code. The sinks hold those
*   design values at every corner (the real DAC's current follows its rppd reference: its own
*   bench has it). Two dfe_sum main-pair inputs (npn13G2 bases, split tails at 1 mA per side,
*   200 ohm degeneration, 200 ohm collector loads) with 10 fF of wire each per input.
* ugbuf_ivcc_ma is the buffer's own current from vcc: the sinks' 2 x 364 uA taken out.
* ugbuf_os_code0_mv / ugbuf_os_code127_mv: v(o_p) - v(o_n) at the two end codes' currents;
*   ugbuf_os_range_mv is half their difference.
* Bias: the bias block from a 100 uA reference.
* Device check: vce_max_v, vce_min_v, vbc_max_v are the worst of the buffer's six npn13G2 over a
*   +-0.4 V differential DC sweep at the input (limits: Vce at most 1.4 V at ff_cold; Vbc at
*   least 0.1 V under the saturation knee that the bias bench prints for the same corner);
*   vce_tail_* the two tails alone. ugbuf_re_over_rd is re'/Rd of one input device at 1 MHz
*   (Rd = 86.8 ohm at tt), the term of the header's gain formula.
* Models and standard cells: signoff's header and netlist (they replace a deck's own .lib and .include
* lines); a stand-alone run includes the corner's .lib lines from $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models
* and $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice first.
.param vdd=2.5
.param vddl=1.2
.param ios=364u
.param dios=0
.include ../../blocks/ugbuf.sp
.include ../../blocks/bias.sp
vcc vcc 0 {vdd}
vcc3 vcc3 0 {vdd}
vddl vddl 0 {vddl}
iref vcc iref 100u
xbias iref vb vcm vcc vddl 0 bias
* source
vcmi cmi 0 {vdd-0.25}
vdp sip cmi dc 0 ac 0.5
edn sin cmi sip cmi -1
rip sip in_p 125
rin sin in_n 125
cwi_p in_p 0 10f
cwi_n in_n 0 10f
xbuf in_p in_n o_p o_n vb vcc3 0 ugbuf
* os_dac stand-in: 364 uA a side at mid code, moved by dios
ios_p o_p 0 {ios+dios}
ios_n o_n 0 {ios-dios}
cos_p o_p 0 10f
cos_n o_n 0 10f
* two dfe_sum main-pair inputs with 10 fF of wire each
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
let i3 = (-i(vcc3)-728e-6)*1000
let cm3 = (v(vcc) - (v(o_p)+v(o_n))/2)*1000
let vos0 = v(o_p)-v(o_n)
set vos0v = $&vos0
echo "ugbuf_ivcc_ma = $&i3"
echo "ugbuf_out_cm_below_vcc_mv = $&cm3"
ac dec 40 1e6 50e9
let hb = db((v(o_p)-v(o_n))/(v(in_p)-v(in_n)))
* re' / Rd of xq1 at 1 MHz: its base-emitter signal over the signal across its Rd
let rer = real((v(in_p)-v(xbuf.e1))/(v(xbuf.e1)-v(xbuf.sa)))
let rer0 = rer[0]
let g1 = -999
let g5 = -999
let bw = -1
meas ac g1 find hb at=1e6
meas ac g5 find hb at=5e9
let hbm3 = g1 - 3
meas ac bw when hb=hbm3 fall=1
if g1 = -999 or g5 = -999 or bw = -1
  echo "ERROR: a gain or bandwidth measurement failed"
  quit 1
end
* flatness: the largest deviation from 0 dB up to 5 GHz
let nf = length(frequency)
let dev = 0
let j = 0
while j < nf
  if real(frequency[j]) <= 5e9
    let dj = abs(hb[j])
    if dj > dev
      let dev = dj
    end
  end
  let j = j + 1
end
let bwg = bw/1e9
echo "ugbuf_gain_1m_db = $&g1"
echo "ugbuf_re_over_rd = $&rer0"
echo "ugbuf_gain_5g_db = $&g5"
echo "ugbuf_flat_dev_to_5g_db = $&dev"
echo "ugbuf_bw_ghz = $&bwg"
destroy all
* os_dac range: code 127 (+693 uA differential, +346.5 uA a side) and code 0 (-704 uA, -352 uA a side)
alterparam dios=346.5u
reset
op
let vos1 = v(o_p)-v(o_n)
set vos1v = $&vos1
alterparam dios=-352u
reset
op
let vos2 = v(o_p)-v(o_n)
let osr = (vos2 - $vos1v)/2*1000
let osr = abs(osr)
let os0 = vos2*1000
let os127 = $vos1v*1000
echo "ugbuf_os_code0_mv = $&os0"
echo "ugbuf_os_code127_mv = $&os127"
echo "ugbuf_os_range_mv = $&osr"
alterparam dios=0
reset
* linear range: differential sweep at the input from 0 to 1.2 V (each leg's EMF moved by vdp, to 0.6 V)
dc vdp 0.0025 0.6 0.0025
let vid = v(in_p)-v(in_n)
let vod = v(o_p)-v(o_n)
let g0 = vod[0]/vid[0]
let rr = vod/(vid*g0)
let inlin = rr gt 0.891
let lin = 2000*vecmax(vid*inlin)
echo "ugbuf_linear_1db_vppd_mv = $&lin"
* Vce and Vbc of the buffer's six npn13G2 over +-0.4 V differential at the input (vdp +-0.2 V
* on each leg's EMF): the buffer's own 1 dB linear range, more than ctle2 delivers with 0.8 Vppd
* at the pads (0.52 Vppd at tt, 0.6 Vppd at ff_cold at the codes of least boost)
dc vdp -0.2 0.2 0.005
let vce1 = v(o_n)-v(xbuf.e1)
let vce2 = v(o_p)-v(xbuf.e2)
let vce3 = v(o_n)-v(xbuf.e3)
let vce4 = v(o_p)-v(xbuf.e4)
let vce5 = v(xbuf.ta)-v(xbuf.eta)
let vce6 = v(xbuf.tb)-v(xbuf.etb)
let vbc1 = v(in_p)-v(o_n)
let vbc2 = v(xbuf.vmid)-v(o_p)
let vbc3 = v(xbuf.vmid)-v(o_n)
let vbc4 = v(in_n)-v(o_p)
let vbc5 = v(vb)-v(xbuf.ta)
let vbc6 = v(vb)-v(xbuf.tb)
let lo = 10
let hi = -10
let bc = -10
let tlo = 10
let thi = -10
let j = 1
while j < 7
  let x = vecmin(vce{$&j})
  let y = vecmax(vce{$&j})
  let z = vecmax(vbc{$&j})
  if x < lo
    let lo = x
  end
  if y > hi
    let hi = y
  end
  if z > bc
    let bc = z
  end
  if j > 4
    if x < tlo
      let tlo = x
    end
    if y > thi
      let thi = y
    end
  end
  let j = j + 1
end
let vdm = 2000*vecmax(v(in_p)-v(in_n))
echo "vce_sweep_vppd_mv = $&vdm"
echo "vce_min_v = $&lo"
echo "vce_max_v = $&hi"
echo "vbc_max_v = $&bc"
echo "vce_tail_min_v = $&tlo"
echo "vce_tail_max_v = $&thi"
.endc
.end
