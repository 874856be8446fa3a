cmos_div4 bench: 1.25 GHz clock from cml2cmos, divide by 2 and 4, reset assert and release
* ck comes from a cml2cmos block driven by a CML clock (375 ohm sources, 20 ps edges, as from a
* cml_latch); that converter also carries the ck inputs of nine cmos_demux4 (one sg13g2_inv_1
* each) and 40 fF of estimated wire. ck2 carries 20 fF of estimated wire (the demultiplexers'
* ck2 pins load nothing); ck4 carries nine cmos_demux4 ck4 inputs (one sg13g2_buf_1 each), the
* logic's word-clock input (one sg13g2_inv_1) and 40 fF of estimated wire.
* rst_n: a 50 ohm PWL source (50 ps edges) through two sg13g2_inv_1; low until 3.25n,
* low again from 23.25n to 27.25n; each change comes about 0.4 ns after a rising ck edge.
* Check (errors, bits): ck2 and ck4 at (mean ck-to-ck2 delay + 0.4 ns) after every rising ck edge
* against the expected count:
* 0 while rst_n is low at the edge; after release the n-th edge gives (n - 2) mod 4 for n >= 2
* (synchronous release through two flops), ck2 = bit 0, ck4 = bit 1.
* Models and standard cells: signoff's header and netlist (they replace a deck's own .lib and .include
* lines); a stand-alone run includes the corner's .lib lines from $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models
* and $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice first.
.param vdd=2.5
.param vddl=1.2
.include ../../blocks/cml2cmos.sp
.include ../../blocks/cmos_div4.sp

vccs vcc_s 0 {vdd}
vccc vcc_c 0 {vdd}
vddlc vddl_c 0 {vddl}
vddlv vddl_v 0 {vddl}
vddll vddl_l 0 {vddl}

* tail-bias emulation for the converter (bench only)
ibr vcc_s nbd 100u
xqbd nbd nbd 0 0 npn13G2 Nx=1
ebv nbv 0 nbd 0 1
vbofs nbv2 nbv 0.25
rbv nbv2 vb 1k
cbv vb 0 10p

vckp sckp vcc_s pulse(-0.3 0 0.99n 20p 20p 380p 800p)
vckn sckn vcc_s pulse(0 -0.3 0.99n 20p 20p 380p 800p)
rckp sckp ckp 375
rckn sckn ckn 375
cw_ckp ckp 0 10f
cw_ckn ckn 0 10f
xcc ckp ckn ck vb vcc_c vddl_c 0 cml2cmos
xl0 lk0 ck vddl_l 0 sg13g2_inv_1
xl1 lk1 ck vddl_l 0 sg13g2_inv_1
xl2 lk2 ck vddl_l 0 sg13g2_inv_1
xl3 lk3 ck vddl_l 0 sg13g2_inv_1
xl4 lk4 ck vddl_l 0 sg13g2_inv_1
xl5 lk5 ck vddl_l 0 sg13g2_inv_1
xl6 lk6 ck vddl_l 0 sg13g2_inv_1
xl7 lk7 ck vddl_l 0 sg13g2_inv_1
xl8 lk8 ck vddl_l 0 sg13g2_inv_1
* estimated wire of the clock net
cw_ck ck 0 40f

vrst srst 0 pwl(0 0 3.225n 0 3.275n {vddl} 23.225n {vddl} 23.275n 0 27.225n 0 27.275n {vddl})
rrst srst rst0 50
xr1 rst1 rst0 vddl_l 0 sg13g2_inv_1
xr2 rst_n rst1 vddl_l 0 sg13g2_inv_1

xdut ck rst_n ck2 ck4 vddl_v 0 cmos_div4
xm0 lm0 ck4 vddl_l 0 sg13g2_buf_1
xm1 lm1 ck4 vddl_l 0 sg13g2_buf_1
xm2 lm2 ck4 vddl_l 0 sg13g2_buf_1
xm3 lm3 ck4 vddl_l 0 sg13g2_buf_1
xm4 lm4 ck4 vddl_l 0 sg13g2_buf_1
xm5 lm5 ck4 vddl_l 0 sg13g2_buf_1
xm6 lm6 ck4 vddl_l 0 sg13g2_buf_1
xm7 lm7 ck4 vddl_l 0 sg13g2_buf_1
xm8 lm8 ck4 vddl_l 0 sg13g2_buf_1
xm9 lm9 ck4 vddl_l 0 sg13g2_inv_1
* estimated wire of the ck4 and ck2 nets
cw_ck4 ck4 0 40f
cw_ck2 ck2 0 20f

.control
set noaskquit
tran 10p 36n
let lvl = mean(v(vddl_v))/2
let nfail = 0
* delays from a rising ck edge (vddl/2) to ck2 / ck4 edges, and duty, 8..24 ns
let s2r = 0
let s2f = 0
let s4r = 0
let s4f = 0
let n2 = 0
let n4 = 0
let k = 0
while k < 4
  let tdk = 8n + k*3.2n
  let a = -1
  let b = -1
  let c = -1
  let d = -1
  let e = -1
  meas tran a when v(ck4)=$&lvl rise=1 td=$&tdk
  let tdk = a - 0.79n
  meas tran b when v(ck)=$&lvl rise=1 td=$&tdk
  meas tran c when v(ck4)=$&lvl fall=1 td=$&a
  let tdk = c - 0.79n
  meas tran d when v(ck)=$&lvl rise=1 td=$&tdk
  meas tran e when v(ck4)=$&lvl rise=1 td=$&c
  if a < 0 | b < 0 | c < 0 | d < 0 | e < 0
    let nfail = nfail + 1
  end
  let s4r = s4r + (a - b)
  let s4f = s4f + (c - d)
  let n4 = n4 + (c - a)/(e - a)
  let k = k + 1
end
let k = 0
while k < 4
  let tdk = 8n + k*3.2n
  let a = -1
  let b = -1
  let c = -1
  let d = -1
  let e = -1
  meas tran a when v(ck2)=$&lvl rise=1 td=$&tdk
  let tdk = a - 0.79n
  meas tran b when v(ck)=$&lvl rise=1 td=$&tdk
  meas tran c when v(ck2)=$&lvl fall=1 td=$&a
  let tdk = c - 0.79n
  meas tran d when v(ck)=$&lvl rise=1 td=$&tdk
  meas tran e when v(ck2)=$&lvl rise=1 td=$&c
  if a < 0 | b < 0 | c < 0 | d < 0 | e < 0
    let nfail = nfail + 1
  end
  let s2r = s2r + (a - b)
  let s2f = s2f + (c - d)
  let n2 = n2 + (c - a)/(e - a)
  let k = k + 1
end
let tsamp = (s2r + s2f)/8 + 0.4n
let errors = 0
let nb = 0
let rel = 0
let tr_ = 1.1n
let go = 1
while go > 0
  let tdk = tr_ + 0.2n
  if tdk > 3.5e-08
    let go = 0
  else
    let tn = -1
    meas tran tn when v(ck)=$&lvl rise=1 td=$&tdk
    if tn < 0
      let nfail = nfail + 1
      let go = 0
    else
      let tr_ = tn
      let t1 = tr_ - 0.1n
      let t2 = tr_ + tsamp
      let vr = -10
      let v2 = -10
      let v4 = -10
      meas tran vr find v(rst_n) at=$&t1
      meas tran v2 find v(ck2) at=$&t2
      meas tran v4 find v(ck4) at=$&t2
      if vr < -5 | v2 < -5 | v4 < -5
        let nfail = nfail + 1
      end
      if vr gt lvl
        let rel = rel + 1
      else
        let rel = 0
      end
      let st = 0
      if rel > 2
        let st = rel - 2 - 4*floor((rel - 2)/4)
      end
      let e2 = floor(st - 2*floor(st/2) + 0.5)
      let e4 = floor(st/2)
      let g2 = v2 gt lvl
      let g4 = v4 gt lvl
      let errors = errors + abs(g2 - e2) + abs(g4 - e4)
      let nb = nb + 2
    end
  end
end
let bits = nb
echo "errors = $&errors"
echo "bits = $&bits"

let tck2_r_ps = s2r/4*1e12
let tck2_f_ps = s2f/4*1e12
let tck4_r_ps = s4r/4*1e12
let tck4_f_ps = s4f/4*1e12
let duty2_pct = n2/4*100
let duty4_pct = n4/4*100
echo "tck2_r_ps = $&tck2_r_ps"
echo "tck2_f_ps = $&tck2_f_ps"
echo "tck4_r_ps = $&tck4_r_ps"
echo "tck4_f_ps = $&tck4_f_ps"
echo "duty2_pct = $&duty2_pct"
echo "duty4_pct = $&duty4_pct"
* asynchronous assertion: rst_n falling (vddl/2) to both outputs below vddl/2
let ta = -1
let tz = -1
meas tran ta when v(rst_n)=$&lvl fall=1 td=5n
let tz2 = ta
let tz4 = ta
let h2 = -10
let h4 = -10
meas tran h2 find v(ck2) at=$&ta
meas tran h4 find v(ck4) at=$&ta
if h2 gt lvl
  meas tran tz2 when v(ck2)=$&lvl fall=1 td=$&ta
end
if h4 gt lvl
  meas tran tz4 when v(ck4)=$&lvl fall=1 td=$&ta
end
let tz = tz2
if tz4 > tz2
  let tz = tz4
end
let t_rst_ps = (tz - ta)*1e12
echo "t_rst_ps = $&t_rst_ps"
let ii = -1
meas tran ii avg i(vddlv) from=8n to=24n
let ivddl_ma = -ii*1e3
let ivcc_ma = 0
echo "ivddl_ma = $&ivddl_ma"
echo "ivcc_ma = $&ivcc_ma"
echo "meas_failures = $&nfail"
.endc
.end
