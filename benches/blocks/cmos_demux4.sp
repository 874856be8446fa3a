cmos_demux4 bench: 1:4 of a PRBS7 stream, clocks from cml2cmos and cmos_div4
* The real chain of the slice: a 1.25 GHz CML clock and a 1.25 Gb/s PRBS7 CML stream (375 ohm
* sources, 20 ps edges, as from a cml_latch) each go through a cml2cmos block; the clock drives
* cmos_div4 and the demultiplexer. The clock converter also carries the ck inputs of the eight
* other demultiplexers (one sg13g2_inv_1 each) and 40 fF of estimated wire; ck4 also carries the
* eight other demultiplexers' ck4 inputs (one sg13g2_buf_1 each), the logic's word-clock input
* (one sg13g2_inv_1) and 40 fF of estimated wire. Each q output drives 10 fF (logic inputs).
* rst_n comes from a 50 ohm PWL source (50 ps edge) through two sg13g2_inv_1 and goes to cmos_div4
* and to the demultiplexer's reset.
* CML data bit k spans T0 + k*UI + dph .. T0 + (k+1)*UI + dph; the CML clock rises at
* T0 + (k+0.5)*UI, so with dph = 0 the data changes at the clock's falling edge and the bit
* centre is at its rising edge, where the demultiplexer samples.
* Part 1 (dph = 0): every q bit of every word after reset against the PRBS7 sent (errors, bits),
*   output timing after ck4, ck4's lag behind ck, demultiplexer supply current.
* Part 2: the data phase is swept in 10 ps steps so that d edges pass through the falling ck edge;
*   for each d edge: delta = (d edge at the d pin) - (rising ck edge at the ck pin), both at vddl/2.
*   setup_ps: earliest edge (largest lead) at which s0 fails to take the new bit with a
*   clock-to-Q within 110 % of nominal; hold_ps: latest edge at which s0 does not keep the old
*   bit cleanly (on the old side by 110 % of the nominal clock-to-Q and within 20 % of the rail
*   until 0.45 ns after the edge). Negative hold_ps: d may change that long BEFORE the edge. d must be stable from
*   setup_ps before to hold_ps after the rising edge of ck (at the block's pins).
* Models and standard cells: signoff's header and netlist (they replace a deck's own .lib and .include
* lines); a stand-alone run includes the corner's .lib lines from $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models
* and $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice first.
.param vdd=2.5
.param vddl=1.2
.param dph=0
.include ../../blocks/cml2cmos.sp
.include ../../blocks/cmos_div4.sp
.include ../../blocks/cmos_demux4.sp

vccs vcc_s 0 {vdd}
vccc vcc_c 0 {vdd}
vddlc vddl_c 0 {vddl}
vddlv vddl_v 0 {vddl}
vddlx vddl_x 0 {vddl}
vddll vddl_l 0 {vddl}

* tail-bias emulation for the converters (bench only)
ibr vcc_s nbd 100u
xqbd nbd nbd 0 0 npn13G2 Nx=1
ebv nbv 0 nbd 0 1
vbofs nbv2 nbv 0.25
rbv nbv2 vb 1k
cbv vb 0 10p

* CML clock, rising at T0 + k*UI
vckp sckp vcc_s pulse(-0.3 0 4.39n 20p 20p 380p 800p)
vckn sckn vcc_s pulse(0 -0.3 4.39n 20p 20p 380p 800p)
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
* estimated wire of the clock net
cw_ck ck 0 40f

* CML PRBS7 data, shifted by dph
vdp sdp vcc_s pwl(
+ 0 -0.3 {3990p+dph} -0.3 {4010p+dph} 0 {6390p+dph} 0 {6410p+dph} -0.3
+ {8790p+dph} -0.3 {8810p+dph} 0 {9590p+dph} 0 {9610p+dph} -0.3 {11190p+dph} -0.3
+ {11210p+dph} 0 {11990p+dph} 0 {12010p+dph} -0.3 {13590p+dph} -0.3 {13610p+dph} 0
+ {15190p+dph} 0 {15210p+dph} -0.3 {15990p+dph} -0.3 {16010p+dph} 0 {17590p+dph} 0
+ {17610p+dph} -0.3 {18390p+dph} -0.3 {18410p+dph} 0 {19190p+dph} 0 {19210p+dph} -0.3
+ {19990p+dph} -0.3 {20010p+dph} 0 {21590p+dph} 0 {21610p+dph} -0.3 {22390p+dph} -0.3
+ {22410p+dph} 0 {25590p+dph} 0 {25610p+dph} -0.3 {26390p+dph} -0.3 {26410p+dph} 0
+ {27990p+dph} 0 {28010p+dph} -0.3 {30390p+dph} -0.3 {30410p+dph} 0 {31990p+dph} 0
+ {32010p+dph} -0.3 {32790p+dph} -0.3 {32810p+dph} 0 {33590p+dph} 0 {33610p+dph} -0.3
+ {35190p+dph} -0.3 {35210p+dph} 0 {35990p+dph} 0 {36010p+dph} -0.3 {36790p+dph} -0.3
+ {36810p+dph} 0 {39190p+dph} 0 {39210p+dph} -0.3 {39990p+dph} -0.3 {40010p+dph} 0
+ {42390p+dph} 0 {42410p+dph} -0.3 {43990p+dph} -0.3 {44010p+dph} 0 {45590p+dph} 0
+ {45610p+dph} -0.3 {47190p+dph} -0.3 {47210p+dph} 0 {47990p+dph} 0 {48010p+dph} -0.3
+ {48790p+dph} -0.3 {48810p+dph} 0 {49590p+dph} 0 {49610p+dph} -0.3 {50390p+dph} -0.3
+ {50410p+dph} 0 {51190p+dph} 0 {51210p+dph} -0.3 {51990p+dph} -0.3 {52010p+dph} 0
+ {57590p+dph} 0 {57610p+dph} -0.3 {62390p+dph} -0.3 {62410p+dph} 0 {63190p+dph} 0
+ {63210p+dph} -0.3 {67190p+dph} -0.3 {67210p+dph} 0 {68790p+dph} 0 {68810p+dph} -0.3
+ {71990p+dph} -0.3 {72010p+dph} 0 {72790p+dph} 0 {72810p+dph} -0.3 {73590p+dph} -0.3
+ {73610p+dph} 0 {74390p+dph} 0 {74410p+dph} -0.3 {76790p+dph} -0.3 {76810p+dph} 0
+ {79990p+dph} 0 {80010p+dph} -0.3 {81590p+dph} -0.3 {81610p+dph} 0 {82390p+dph} 0
+ {82410p+dph} -0.3 {84790p+dph} -0.3 {84810p+dph} 0 {85590p+dph} 0 {85610p+dph} -0.3
+ {86390p+dph} -0.3 {86410p+dph} 0 {87990p+dph} 0 {88010p+dph} -0.3 {89590p+dph} -0.3
+ {89610p+dph} 0 {91990p+dph} 0 {92010p+dph} -0.3 {92790p+dph} -0.3 {92810p+dph} 0
+ {93590p+dph} 0 {93610p+dph} -0.3 {94390p+dph} -0.3 {94410p+dph} 0 {95190p+dph} 0
+ {95210p+dph} -0.3 {96790p+dph} -0.3 {96810p+dph} 0 {1.0079e+05p+dph} 0 {1.0081e+05p+dph} -0.3
+ {1.0159e+05p+dph} -0.3 {1.0161e+05p+dph} 0 {1.0239e+05p+dph} 0 {1.0241e+05p+dph} -0.3 )
vdn sdn vcc_s pwl(
+ 0 0 {3990p+dph} 0 {4010p+dph} -0.3 {6390p+dph} -0.3 {6410p+dph} 0
+ {8790p+dph} 0 {8810p+dph} -0.3 {9590p+dph} -0.3 {9610p+dph} 0 {11190p+dph} 0
+ {11210p+dph} -0.3 {11990p+dph} -0.3 {12010p+dph} 0 {13590p+dph} 0 {13610p+dph} -0.3
+ {15190p+dph} -0.3 {15210p+dph} 0 {15990p+dph} 0 {16010p+dph} -0.3 {17590p+dph} -0.3
+ {17610p+dph} 0 {18390p+dph} 0 {18410p+dph} -0.3 {19190p+dph} -0.3 {19210p+dph} 0
+ {19990p+dph} 0 {20010p+dph} -0.3 {21590p+dph} -0.3 {21610p+dph} 0 {22390p+dph} 0
+ {22410p+dph} -0.3 {25590p+dph} -0.3 {25610p+dph} 0 {26390p+dph} 0 {26410p+dph} -0.3
+ {27990p+dph} -0.3 {28010p+dph} 0 {30390p+dph} 0 {30410p+dph} -0.3 {31990p+dph} -0.3
+ {32010p+dph} 0 {32790p+dph} 0 {32810p+dph} -0.3 {33590p+dph} -0.3 {33610p+dph} 0
+ {35190p+dph} 0 {35210p+dph} -0.3 {35990p+dph} -0.3 {36010p+dph} 0 {36790p+dph} 0
+ {36810p+dph} -0.3 {39190p+dph} -0.3 {39210p+dph} 0 {39990p+dph} 0 {40010p+dph} -0.3
+ {42390p+dph} -0.3 {42410p+dph} 0 {43990p+dph} 0 {44010p+dph} -0.3 {45590p+dph} -0.3
+ {45610p+dph} 0 {47190p+dph} 0 {47210p+dph} -0.3 {47990p+dph} -0.3 {48010p+dph} 0
+ {48790p+dph} 0 {48810p+dph} -0.3 {49590p+dph} -0.3 {49610p+dph} 0 {50390p+dph} 0
+ {50410p+dph} -0.3 {51190p+dph} -0.3 {51210p+dph} 0 {51990p+dph} 0 {52010p+dph} -0.3
+ {57590p+dph} -0.3 {57610p+dph} 0 {62390p+dph} 0 {62410p+dph} -0.3 {63190p+dph} -0.3
+ {63210p+dph} 0 {67190p+dph} 0 {67210p+dph} -0.3 {68790p+dph} -0.3 {68810p+dph} 0
+ {71990p+dph} 0 {72010p+dph} -0.3 {72790p+dph} -0.3 {72810p+dph} 0 {73590p+dph} 0
+ {73610p+dph} -0.3 {74390p+dph} -0.3 {74410p+dph} 0 {76790p+dph} 0 {76810p+dph} -0.3
+ {79990p+dph} -0.3 {80010p+dph} 0 {81590p+dph} 0 {81610p+dph} -0.3 {82390p+dph} -0.3
+ {82410p+dph} 0 {84790p+dph} 0 {84810p+dph} -0.3 {85590p+dph} -0.3 {85610p+dph} 0
+ {86390p+dph} 0 {86410p+dph} -0.3 {87990p+dph} -0.3 {88010p+dph} 0 {89590p+dph} 0
+ {89610p+dph} -0.3 {91990p+dph} -0.3 {92010p+dph} 0 {92790p+dph} 0 {92810p+dph} -0.3
+ {93590p+dph} -0.3 {93610p+dph} 0 {94390p+dph} 0 {94410p+dph} -0.3 {95190p+dph} -0.3
+ {95210p+dph} 0 {96790p+dph} 0 {96810p+dph} -0.3 {1.0079e+05p+dph} -0.3 {1.0081e+05p+dph} 0
+ {1.0159e+05p+dph} 0 {1.0161e+05p+dph} -0.3 {1.0239e+05p+dph} -0.3 {1.0241e+05p+dph} 0 )
rdp sdp dp 375
rdn sdn dn 375
cw_dp dp 0 10f
cw_dn dn 0 10f
xcd dp dn dx vb vcc_c vddl_c 0 cml2cmos
* estimated wire from the converter to the demultiplexer
cw_dx dx 0 15f

* reset: low until 2 ns
vrst srst 0 pwl(0 0 2n 0 2.05n {vddl})
rrst srst rst0 50
xr1 rst1 rst0 vddl_l 0 sg13g2_inv_1
xr2 rst_n rst1 vddl_l 0 sg13g2_inv_1

xdiv ck rst_n ck2 ck4 vddl_v 0 cmos_div4
* ck4 loads: eight other demultiplexers' ck4 inputs, the logic's input, wire
xm0 lm0 ck4 vddl_l 0 sg13g2_buf_1
xm1 lm1 ck4 vddl_l 0 sg13g2_buf_1
xm2 lm2 ck4 vddl_l 0 sg13g2_buf_1
xm3 lm3 ck4 vddl_l 0 sg13g2_buf_1
xm4 lm4 ck4 vddl_l 0 sg13g2_buf_1
xm5 lm5 ck4 vddl_l 0 sg13g2_buf_1
xm6 lm6 ck4 vddl_l 0 sg13g2_buf_1
xm7 lm7 ck4 vddl_l 0 sg13g2_buf_1
xm8 lm8 ck4 vddl_l 0 sg13g2_inv_1
* estimated wire of the ck4 net and of the ck2 net
cw_ck4 ck4 0 40f
cw_ck2 ck2 0 20f

xdut dx ck ck2 ck4 rst_n q0 q1 q2 q3 vddl_x 0 cmos_demux4
* the logic's inputs
cq0 q0 0 10f
cq1 q1 0 10f
cq2 q2 0 10f
cq3 q3 0 10f

.control
set noaskquit
* results kept across runs (const plot)
let nfail = 0
let errors = 0
let nbits = 0
let tq_min = 1
let tq_max = 0
let sck4 = 0
let nck4 = 0
let tcq_nom = 0
let setup_lo = 1
let hold_hi = -1
let dmin = 1
let dmax = -1
let nedge = 0
let lvl = 0.6
compose padb values
+ 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0
+ 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0
+ 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1
+ 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0
+ 0 0 0 0 0 0 0 0 0 0 0
compose trk values 3 6 7 9
compose trv values 0 1 0 1

* ---------------- part 1: PRBS7, dph = 0 ----------------
tran 20p 109.1n
let lvl = mean(v(vddl_x))/2
let tc = 10n
let go = 1
while go > 0
  let tcn = -1
  let tdk = tc + 0.2n
  if tdk > 1.067e-07
    let go = 0
  else
    meas tran tcn when v(ck4)=$&lvl rise=1 td=$&tdk
    if tcn < 0
      let nfail = nfail + 1
      let go = 0
    end
  end
  if go > 0
    let tc = tcn
    let tr_ = -1
    let tf_ = -1
    let tdk = tc - 0.79n
    meas tran tr_ when v(ck)=$&lvl rise=1 td=$&tdk
    let tf_ = tr_
    if tr_ < 0 | tr_ > tc
      let nfail = nfail + 1
    end
    let sck4 = sck4 + (tc - tr_)
    let nck4 = nck4 + 1
    * bit sampled at tf_ (rising ck): its CML centre is tf_ less the converter delay (about 0.27 ns)
    let kb = floor((tf_ - 0.27n - 4e-09)/8e-10 - 0.5 + 0.5)
    let ts = tc + 1.6n
    let i = 0
    foreach qq q0 q1 q2 q3
      let vs = -10
      meas tran vs find v($qq) at=$&ts
      if vs < -5
        let nfail = nfail + 1
      end
      let got = vs gt lvl
      let idx = kb - 3 + i + 4
      let errors = errors + abs(got - padb[idx])
      let nbits = nbits + 1
      let tb4 = tc - 0.1n
      let vb4 = -10
      meas tran vb4 find v($qq) at=$&tb4
      let was = vb4 gt lvl
      if abs(was - got) > 0.5
        let tq = -1
        meas tran tq when v($qq)=$&lvl cross=1 td=$&tb4
        let dq = tq - tc
        if dq < tq_min
          let tq_min = dq
        end
        if dq > tq_max
          let tq_max = dq
        end
      end
      let i = i + 1
    end
  end
end
let tck4_ps = sck4/nck4*1e12
let tq_min_ps = tq_min*1e12
let tq_max_ps = tq_max*1e12
let bits = nbits
let words = nck4
echo "errors = $&errors"
echo "bits = $&bits"
echo "words = $&words"
echo "tck4_ps = $&tck4_ps"
echo "tq_min_ps = $&tq_min_ps"
echo "tq_max_ps = $&tq_max_ps"
* nominal clock-to-Q of s0 (rising ck at the pin to s0 at vddl/2), mean of 8 ck periods with a d change
let scq = 0
let ncq = 0
let k = 0
while k < 8
  let tdk = 30n + k*2.4n
  let te = -1
  let tf_ = -1
  let tq = -1
  meas tran te when v(dx)=$&lvl cross=1 td=$&tdk
  meas tran tf_ when v(ck)=$&lvl rise=1 td=$&te
  meas tran tq when v(xdut.s0)=$&lvl cross=1 td=$&tf_
  if te < 0 | tf_ < 0 | tq < 0
    let nfail = nfail + 1
  else
    let scq = scq + (tq - tf_)
    let ncq = ncq + 1
  end
  let k = k + 1
end
let tcq_nom = scq/ncq
let tcq_s0_ps = tcq_nom*1e12
echo "tcq_s0_ps = $&tcq_s0_ps"
let dmx = -1
meas tran dmx avg i(vddlx) from=20n to=45.6n
let ivddl_ma = -dmx*1e3
let ivcc_ma = 0
echo "ivddl_ma = $&ivddl_ma"
echo "ivcc_ma = $&ivcc_ma"
destroy all

* ---------------- part 2: sampling window ----------------
* bisection: 5 runs for the setup side, then 5 for the hold side; every d edge of every run
* updates setup_lo / hold_hi, so the figures are measured deltas, not the search's steps
let s_lo = -600p
let s_hi = -330p
let h_lo = -480p
let h_hi = -250p
let j = 0
while j < 10
  if j < 5
    let ph = (s_lo + s_hi)/2
  else
    let ph = (h_lo + h_hi)/2
  end
  alterparam dph = $&ph
  reset
  tran 20p 12.8n
  let lvl = mean(v(vddl_x))/2
  let runa = 1
  let runb = 1
  let m = 0
  while m < length(trk)
    let kk = trk[m]
    let nv = trv[m]
    let tdk = 4e-09 + kk*8e-10 + ph - 0.1n
    let te = -1
    let tf_ = -1
    let vs = -10
    meas tran te when v(dx)=$&lvl cross=1 td=$&tdk
    let tdk = te - 0.4n
    meas tran tf_ when v(ck)=$&lvl rise=1 td=$&tdk
    let tsm = tf_ + 0.45n
    meas tran vs find v(xdut.s0) at=$&tsm
    if te < 0 | tf_ < 0 | vs < -5
      let nfail = nfail + 1
    else
      let dl = te - tf_
      let got = vs gt lvl
      let isa = 0
      let isb = 0
      if got = nv
        let tdk = tf_ - 0.05n
        let vb0 = -10
        meas tran vb0 find v(xdut.s0) at=$&tdk
        let wb0 = vb0 gt lvl
        if abs(wb0 - nv) > 0.5
          let tq = -1
          meas tran tq when v(xdut.s0)=$&lvl cross=1 td=$&tdk
          if tq > 0 & (tq - tf_) < 1.1*tcq_nom
            let isa = 1
          end
        end
      else
        let tg1 = tf_ + 1.1*tcq_nom
        let tg2 = tf_ + 0.45n
        let gmx = -1
        let gmn = -1
        meas tran gmx max v(xdut.s0) from=$&tg1 to=$&tg2
        meas tran gmn min v(xdut.s0) from=$&tg1 to=$&tg2
        if nv > 0.5 & gmx < 0.4*lvl & gmx > -1
          let isb = 1
        end
        if nv < 0.5 & gmn > 1.6*lvl
          let isb = 1
        end
      end
      if isa = 0
        let runa = 0
        if dl < setup_lo
          let setup_lo = dl
        end
      end
      if isb = 0
        let runb = 0
        if dl > hold_hi
          let hold_hi = dl
        end
      end
      if dl < dmin
        let dmin = dl
      end
      if dl > dmax
        let dmax = dl
      end
      let nedge = nedge + 1
    end
    let m = m + 1
  end
  if j < 5
    if runa > 0
      let s_lo = ph
    else
      let s_hi = ph
    end
  else
    if runb > 0
      let h_hi = ph
    else
      let h_lo = ph
    end
  end
  destroy all
  let j = j + 1
end
let setup_ps = -setup_lo*1e12
let hold_ps = hold_hi*1e12
let window_ps = setup_ps + hold_ps
let sweep_from_ps = dmin*1e12
let sweep_to_ps = dmax*1e12
* the window is valid only if the sweep reaches beyond it on both sides
let window_valid = (setup_lo - dmin gt 15p) * (dmax - hold_hi gt 15p)
echo "setup_ps = $&setup_ps"
echo "hold_ps = $&hold_ps"
echo "window_ps = $&window_ps"
echo "sweep_from_ps = $&sweep_from_ps"
echo "sweep_to_ps = $&sweep_to_ps"
echo "window_valid = $&window_valid"
echo "sweep_edges = $&nedge"
echo "meas_failures = $&nfail"
.endc
.end
