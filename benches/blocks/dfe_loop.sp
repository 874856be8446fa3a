dfe_loop bench: the direct-feedback loop, clock edge to the other summer settled, with 10 mV decisions
* DUT: the loop of the dfe parent (below). vb from the real bias block.
* Loads: a real cml_latch (clock held, transparent) on each of de, do and dx, the input of the
* 1:2 tree and of the error latch.
* Clock: 5 GHz from 25 ohm a leg, 20 ps edges, each leg vcc - 0.3 V to vcc (as in the lane); the even
*   slicer samples at the rising crossings of ck_p - ck_n, the odd slicer at the falling ones.
* Input: the buffer's output stand-in, 150 ohm a leg around vcc - 0.25 V, held for 200 ps windows
*   with 20 ps edges, so that the sampling slicer decides on +-10 mV at its summer's output and
*   toggles every edge while the other slicer stays at +1 (its summer sees h1 +- 10 mV - h1 * d, so
*   it too decides on about +10 mV, 100 ps after each toggle).
*   Two transients from power-up, one a direction:
*   run 1 (e2o): the even slicer toggles, the loop is even slicer -> odd summer;
*   run 2 (o2e): the clock's legs are swapped (vinv = 1), so the odd slicer samples at the same
*   instants and toggles, and the loop is odd slicer -> even summer (the heavier summer: it also
*   drives the error slicer).
*   Why two runs and not one after the other in one: each slicer that toggles is first made to
*   toggle on +-50 mV from 1 ns on. In one run the second phase's slicer had held +1 for 16 ns
*   before its first 10 mV toggle and resolved -11 mV (settled, at its input) as +1: the npn13G2's
*   self-heating (Nx=1: rth 11.3 kK/W, cth 0.43 pF, about 5 ns) leaves a slicer that held one bit
*   for many time constants with an offset toward that bit (the slicer's; Design failures, "DFE loop,
*   odd slicer -> even summer at ss_hot"). A run of 16 ns (160 bits) is no part of the data; the loop's timing is.
* Loop: from the clock's crossing to the time after which the other summer's output stays within
*   10 % of its step (final value: the average from 125 to 145 ps after the edge, while the input is
*   still held). margin = 100 ps - loop; eight toggling edges a direction, the worst is printed;
*   margin_ps is the worse direction. other_min_mv: the other summer's output 100 ps after each edge
*   (the other slicer's input at its own sampling instant, where it must still decide +1; about
*   +10 mV when settled). toggles_ok = 0 when a feedback step is missing (the pattern broke).
* Codes: tap 8, 32 and 63 (the transients above run at each: six runs). Figures per code and
*   direction end in _cN_e2o / _cN_o2e (h1_mv_cN from the calibration copies); margin_ps,
*   loop_toggles_ok and other_min_mv are the worst over every code and direction. other_min_mv is the
*   residual that judges the loop: the other summer's output at the other slicer's sampling instant,
*   which must keep the sign of the bit it holds (+1): a value at or under 0 is a wrong decision;
*   other_resid_mv: the largest difference there from its settled value (125 to 145 ps after the
*   edge). loop_ps (10 % of the step) is relative to the step 2 h1: at a small h1 (code 8, a step
*   of about 15 mV) its band is 1.5 mV, at a large one (h1 0.25 V) 50 mV, five times the 10 mV
*   decision, so it says little about the decision either way. loop_a_ps / margin_a_ps: the time
*   after which the other summer's output stays within a/4 of its settled value (a the decision
*   amplitude below), and 100 ps less that; margin_a_ps is the worst over codes and directions.
* Amplitude: the sampling summer's target is +-a with a = min(10 mV, 0.8 h1) (h1 live from the
*   calibration copy A): the other summer then sees +a or 2 h1 - a, both positive, so at a small
*   h1 (code 8 is about 7 mV with the tap_dac's 4.2 uA LSB) the other slicer is not driven across
*   zero by the stimulus itself.
* Time step limit 4 ps (the clock and data edges are 20 ps); a transient whose time step collapses
*   is rerun once at 2.5 ps with gmin 1e-10 (retry_cN_dir = 1).
* Device voltages: worst Vce and Vbc of the summers' and tap DACs' npn13G2 over both runs from 14 ns
*   (the full-tap case is the tap_dac bench's, over every code at DC).
* Models and standard cells: signoff's header and netlist (they replace a deck's own .lib and .include
* lines); the corner's vdd, vddl and temperature come from that header (no .param here overrides them).
.include ../../blocks/dfe_sum.sp
.include ../../blocks/tap_dac.sp
.include ../../blocks/slicer.sp
.include ../../blocks/cml_latch.sp
.include ../../blocks/bias.sp

* supplies and the reference ramp up from 0 over 1 ns and the run starts from all nodes at 0 V
* (uic), as in the lane: the whole DFE has no DC operating point that ngspice finds.
vcc vcc 0 pwl(0 0 1n {vdd})
vddl vddl 0 pwl(0 0 1n {vddl})
iref vcc iref pwl(0 0 1n 100u)
xbias iref vb vcm vcc vddl 0 bias
* ---- codes: tap from the source vtc (8, 32, 63 in turn); the trim and level DACs are left out (below) ----
vtc tc 0 dc 8
bt0 ts0 0 v = v(vddl) * (floor((v(tc)+0.5)/1) - 2*floor((v(tc)+0.5)/2))
bt1 ts1 0 v = v(vddl) * (floor((v(tc)+0.5)/2) - 2*floor((v(tc)+0.5)/4))
bt2 ts2 0 v = v(vddl) * (floor((v(tc)+0.5)/4) - 2*floor((v(tc)+0.5)/8))
bt3 ts3 0 v = v(vddl) * (floor((v(tc)+0.5)/8) - 2*floor((v(tc)+0.5)/16))
bt4 ts4 0 v = v(vddl) * (floor((v(tc)+0.5)/16) - 2*floor((v(tc)+0.5)/32))
bt5 ts5 0 v = v(vddl) * (floor((v(tc)+0.5)/32) - 2*floor((v(tc)+0.5)/64))
rt0 ts0 tap0 1k
rt1 ts1 tap1 1k
rt2 ts2 tap2 1k
rt3 ts3 tap3 1k
rt4 ts4 tap4 1k
rt5 ts5 tap5 1k
* ---- clock ----
* raw clock 0/1, rising crossings at 15 ns + n * 200 ps (and every 200 ps before); the legs ride
* on the ramping vcc
* vinv = 0: as is; vinv = 1: the legs swapped (run 2)
vckr ckr 0 pulse(0 1 -10p 20p 20p 80p 200p)
vinv inv 0 dc 0
bckp ckps 0 v = v(vcc)*(1 - 0.3/{vdd}*(1 - abs(v(inv) - v(ckr))))
bckn ckns 0 v = v(vcc)*(1 - 0.3/{vdd}*abs(v(inv) - v(ckr)))
rckp ckps ckp 25
rckn ckns ckn 25
* ---- input: window selectors (0/1, 20 ps edges) and their levels ----
* The sampling slicer samples at t_e(n) = T0 + n * 200 ps, T0 = 15 ns (in run 2 the odd slicer, whose
* clock legs are then the even slicer's): windows [t_e - 50 ps, t_e + 150 ps]; before n = 3 alternating
* +-50 mV from 1.14 ns on (the sampling slicer toggles, the other stays at +1), n = 3..11 alternating
* +10 / -10 mV (n odd: +10), so the sampling slicer toggles at n = 4..11.
* Target at the sampling summer's output: tg = 0.05*ws*s1 + a*wp - a*wm, a = min(10 mV, 0.8 h1).
vws ws 0 pwl(0 1 15.54n 1 15.56n 0)
* the +-50 mV start windows alternate, so that the sampling slicer's first 10 mV toggle does not
* follow a long run of one bit
vs1 s1 0 pulse(-1 1 1.14n 20p 20p 180p 400p)
vwp wp 0 pwl(0 0 15.54n 0 15.56n 1 15.74n 1 15.76n 0 15.94n 0 15.96n 1 16.14n 1 16.16n 0 16.34n 0 16.36n 1
+ 16.54n 1 16.56n 0 16.74n 0 16.76n 1 16.94n 1 16.96n 0 17.14n 0 17.16n 1 17.34n 1 17.36n 0)
vwm wm 0 pwl(0 0 15.74n 0 15.76n 1 15.94n 1 15.96n 0 16.14n 0 16.16n 1 16.34n 1 16.36n 0 16.54n 0 16.56n 1
+ 16.74n 1 16.76n 0 16.94n 0 16.96n 1 17.14n 1 17.16n 0)
* the input that puts the target at the summer's output, from the two calibration copies:
* offset a = vod(copy A, input 0), gain = (vod(copy B, input 20 mV) - a) / 20 mV (limited while the
* supplies ramp: gain * 20 mV at least 10 mV, the input within +-0.3 V)
bta ta 0 v = min(0.01, max(-0.8*(v(ca_p) - v(ca_n)), 0.002))
bvid vid 0 v = min(max((0.05*v(ws)*v(s1) + v(ta)*v(wp) - v(ta)*v(wm) - (v(ca_p) - v(ca_n))) * 0.02 / max((v(cb_p) - v(cb_n)) - (v(ca_p) - v(ca_n)), 0.01), -0.3), 0.3)
bip ips 0 v = v(vcc)*(1 - 0.25/{vdd}) + 0.5*v(vid)*v(vcc)/{vdd}
bin ins 0 v = v(vcc)*(1 - 0.25/{vdd}) - 0.5*v(vid)*v(vcc)/{vdd}
rip ips in_p 150
rin ins in_n 150
* ---- DUT ----
* the dfe parent's loop, its parts as in the dfe parent: both summers, both tap DACs, the even, odd
* and error slicers (the error slicer loads the even summer) and the parent's wire estimates; the
* trim and level DACs are left out (at mid-code they add a common-mode current of tens of uA to the
* masters' loads), which keeps the run short
xsume in_p in_n do_p do_n se_p se_n itape vb vcc 0 dfe_sum
xsumo in_p in_n de_p de_n so_p so_n itapo vb vcc 0 dfe_sum
xtape tap0 tap1 tap2 tap3 tap4 tap5 itape vb vddl vcc 0 tap_dac
xtapo tap0 tap1 tap2 tap3 tap4 tap5 itapo vb vddl vcc 0 tap_dac
xsle se_p se_n ckp ckn de_p de_n ite_p ite_n vb vcc 0 slicer
xslo so_p so_n ckn ckp do_p do_n ito_p ito_n vb vcc 0 slicer
xslx se_p se_n ckp ckn dx_p dx_n itx_p itx_n vb vcc 0 slicer
* the parent's estimated wire loads
cw_de_p de_p 0 18f
cw_de_n de_n 0 18f
cw_do_p do_p 0 18f
cw_do_n do_n 0 18f
cw_dx_p dx_p 0 18f
cw_dx_n dx_n 0 18f
cw_se_p se_p 0 15f
cw_se_n se_n 0 15f
cw_so_p so_p 0 15f
cw_so_n so_n 0 15f
* next stages: cml_latch inputs, clock held (transparent)
blh lh 0 v = v(vcc)
bll ll 0 v = v(vcc)*(1 - 0.3/{vdd})
xlde de_p de_n lh ll qde_p qde_n vb vcc 0 cml_latch
xldo do_p do_n lh ll qdo_p qdo_n vb vcc 0 cml_latch
xldx dx_p dx_n lh ll qdx_p qdx_n vb vcc 0 cml_latch
* ---- calibration copies: summer + tap DAC, feedback held at +1; A: input 0, B: +20 mV (a slicer's
* input adds only its base current at DC) ----
bca1 cas1 0 v = v(vcc)*(1 - 0.25/{vdd})
bcb1 cbs1 0 v = v(vcc)*(1 - 0.24/{vdd})
bcb2 cbs2 0 v = v(vcc)*(1 - 0.26/{vdd})
rca1 cas1 cai_p 150
rca2 cas1 cai_n 150
rcb1 cbs1 cbi_p 150
rcb2 cbs2 cbi_n 150
bfh fh 0 v = v(vcc)
bfl fl 0 v = v(vcc)*(1 - 0.3/{vdd})
rfah fh cafb_p 333
rfal fl cafb_n 333
rfbh fh cbfb_p 333
rfbl fl cbfb_n 333
xcsa cai_p cai_n cafb_p cafb_n ca_p ca_n caitap vb vcc 0 dfe_sum
xcta tap0 tap1 tap2 tap3 tap4 tap5 caitap vb vddl vcc 0 tap_dac
xcsb cbi_p cbi_n cbfb_p cbfb_n cb_p cb_n cbitap vb vcc 0 dfe_sum
xctb tap0 tap1 tap2 tap3 tap4 tap5 cbitap vb vddl vcc 0 tap_dac
.options method=gear
.control
set mmin = 1000
set worst = 1
set vcemaxs = 0
set vcemins = 10
set vbcmaxs = -10
set vcename = none
set vbcname = none
set ominall = 1000
set mamin = 1000
foreach code 8 32 63
alter vtc dc = $code
foreach run 1 2
  if $run = 1
    alter vinv dc = 0
    set dir = "_c{$code}_e2o"
  else
    alter vinv dc = 1
    set dir = "_c{$code}_o2e"
  end
  tran 4p 17.35n 0 4p uic
  * a run whose time step collapsed (ngspice stops short of the end) is rerun once with a 2.5 ps
  * step limit and gmin 1e-10 (another step sequence); the retry is printed
  let tend = time[length(time) - 1]
  set retry = 0
  if tend < 17.3n
    option gmin=1e-10
    tran 4p 17.35n 0 2.5p uic
    option gmin=1e-12
    set retry = 1
  end
  echo "retry$dir = $retry"
  * the calibration: the summer's offset with fb = +1 is -h1 at input 0
  meas tran caf avg v(ca_p) from=14n to=15n
  meas tran can avg v(ca_n) from=14n to=15n
  meas tran cbf avg v(cb_p) from=14n to=15n
  meas tran cbn avg v(cb_n) from=14n to=15n
  let h1mv = -(caf - can)*1000
  let gain = ((cbf - cbn) - (caf - can))/0.02
  if $run = 1
    echo "h1_mv_c{$code} = $&h1mv"
    echo "gain_c{$code} = $&gain"
  end
  set h1s = "$&h1mv"
  let vck = v(ckp) - v(ckn)
  if $run = 1
    let vs = v(so_p) - v(so_n)
    let vsamp = v(se_p) - v(se_n)
  else
    let vs = v(se_p) - v(se_n)
    let vsamp = v(so_p) - v(so_n)
  end
  let n = 4
  let lmax = 0
  let amax = 0
  * the decision amplitude a = min(10 mV, 0.8 h1), as the input source takes it
  let amp = 0.8*h1mv/1000
  if amp > 0.01
    let amp = 0.01
  end
  let smin = 1
  let smax = 0
  let omin = 1
  let rmax = 0
  let ok = 1
  while n < 12
    let te = 15n + n*200p
    let tda = te - 30p
    if $run = 1
      meas tran tck when vck=0 rise=1 td=$&tda
    else
      meas tran tck when vck=0 fall=1 td=$&tda
    end
    let tfa = tck + 125p
    let tfb = tck + 145p
    let toth = tck + 100p
    meas tran vbef find vs at=$&tck
    meas tran vfin avg vs from=$&tfa to=$&tfb
    meas tran voth find vs at=$&toth
    let tsa = tck - 1p
    meas tran vsm find vsamp at=$&tsa
    let stp = vfin - vbef
    let err = abs(vs - vfin)/abs(stp)
    meas tran t90 when err=0.1 cross=last from=$&tck to=$&tfb
    let lp = (t90 - tck)*1e12
    if lp > lmax
      let lmax = lp
    end
    * settling against the decision: within a/4 of the settled value
    let erra = abs(vs - vfin)/amp
    let ta4 = tfb
    meas tran ta4 when erra=0.25 cross=last from=$&tck to=$&tfb
    let la = (ta4 - tck)*1e12
    if la > amax
      let amax = la
    end
    if abs(stp)*1000 < 1.5*$h1s
      let ok = 0
    end
    if abs(vsm) < smin
      let smin = abs(vsm)
    end
    if abs(vsm) > smax
      let smax = abs(vsm)
    end
    * the other slicer's input at its own sampling instant, 100 ps after this edge (it stays at +1)
    if voth < omin
      let omin = voth
    end
    * its residual there against its settled value (125 to 145 ps after the edge)
    if abs(voth - vfin) > rmax
      let rmax = abs(voth - vfin)
    end
    let n = n + 1
  end
  let mg = 100 - lmax
  let mga = 100 - amax
  let sminmv = smin*1000
  let smaxmv = smax*1000
  let ominmv = omin*1000
  let stpmv = abs(stp)*1000
  let rmaxmv = rmax*1000
  echo "loop_ps$dir = $&lmax"
  echo "margin_ps$dir = $&mg"
  echo "loop_a_ps$dir = $&amax"
  echo "margin_a_ps$dir = $&mga"
  echo "toggles_ok$dir = $&ok"
  echo "sample_min_mv$dir = $&sminmv"
  echo "sample_max_mv$dir = $&smaxmv"
  echo "other_min_mv$dir = $&ominmv"
  echo "step_mv$dir = $&stpmv"
  echo "other_resid_mv$dir = $&rmaxmv"
  if $&mg < $mmin
    set mmin = "$&mg"
  end
  if $&mga < $mamin
    set mamin = "$&mga"
  end
  if $&ok < $worst
    set worst = "$&ok"
  end
  if $&ominmv < $ominall
    set ominall = "$&ominmv"
  end
  * ---- device voltages from 14 ns on (supplies and bias settled): both summers, both tap DAC cascodes ----
  let vce_e_qm1 = v(se_n) - v(xsume.em1)
  let vce_e_qm2 = v(se_p) - v(xsume.em2)
  let vce_e_qs1 = v(xsume.em1) - v(xsume.es1)
  let vce_e_qs2 = v(xsume.em2) - v(xsume.es2)
  let vce_e_qe_p = v(vcc) - v(xsume.fe_p)
  let vce_e_qe_n = v(vcc) - v(xsume.fe_n)
  let vce_e_qse_p = v(xsume.cse_p) - v(xsume.ese_p)
  let vce_e_qse_n = v(xsume.cse_n) - v(xsume.ese_n)
  let vce_e_qt1 = v(se_p) - v(itape)
  let vce_e_qt2 = v(se_n) - v(itape)
  let vce_e_qc = v(itape) - v(xtape.ce)
  let vbc_e_qm1 = v(in_p) - v(se_n)
  let vbc_e_qm2 = v(in_n) - v(se_p)
  let vbc_e_qs1 = v(vb) - v(xsume.em1)
  let vbc_e_qs2 = v(vb) - v(xsume.em2)
  let vbc_e_qe_p = v(do_p) - v(vcc)
  let vbc_e_qe_n = v(do_n) - v(vcc)
  let vbc_e_qse_p = v(vb) - v(xsume.cse_p)
  let vbc_e_qse_n = v(vb) - v(xsume.cse_n)
  let vbc_e_qt1 = v(xsume.t_p) - v(se_p)
  let vbc_e_qt2 = v(xsume.t_n) - v(se_n)
  let vbc_e_qc = v(xtape.vcas) - v(itape)
  let vce_o_qm1 = v(so_n) - v(xsumo.em1)
  let vce_o_qm2 = v(so_p) - v(xsumo.em2)
  let vce_o_qs1 = v(xsumo.em1) - v(xsumo.es1)
  let vce_o_qs2 = v(xsumo.em2) - v(xsumo.es2)
  let vce_o_qe_p = v(vcc) - v(xsumo.fe_p)
  let vce_o_qe_n = v(vcc) - v(xsumo.fe_n)
  let vce_o_qse_p = v(xsumo.cse_p) - v(xsumo.ese_p)
  let vce_o_qse_n = v(xsumo.cse_n) - v(xsumo.ese_n)
  let vce_o_qt1 = v(so_p) - v(itapo)
  let vce_o_qt2 = v(so_n) - v(itapo)
  let vce_o_qc = v(itapo) - v(xtapo.ce)
  let vbc_o_qm1 = v(in_p) - v(so_n)
  let vbc_o_qm2 = v(in_n) - v(so_p)
  let vbc_o_qs1 = v(vb) - v(xsumo.em1)
  let vbc_o_qs2 = v(vb) - v(xsumo.em2)
  let vbc_o_qe_p = v(de_p) - v(vcc)
  let vbc_o_qe_n = v(de_n) - v(vcc)
  let vbc_o_qse_p = v(vb) - v(xsumo.cse_p)
  let vbc_o_qse_n = v(vb) - v(xsumo.cse_n)
  let vbc_o_qt1 = v(xsumo.t_p) - v(so_p)
  let vbc_o_qt2 = v(xsumo.t_n) - v(so_n)
  let vbc_o_qc = v(xtapo.vcas) - v(itapo)
  foreach dv vce_e_qm1 vce_e_qm2 vce_e_qs1 vce_e_qs2 vce_e_qe_p vce_e_qe_n vce_e_qse_p vce_e_qse_n vce_e_qt1 vce_e_qt2 vce_e_qc vce_o_qm1 vce_o_qm2 vce_o_qs1 vce_o_qs2 vce_o_qe_p vce_o_qe_n vce_o_qse_p vce_o_qse_n vce_o_qt1 vce_o_qt2 vce_o_qc
    meas tran a max $dv from=14n to=17.35n
    meas tran b min $dv from=14n to=17.35n
    if $&a > $vcemaxs
      set vcemaxs = "$&a"
      set vcename = $dv$dir
    end
    if $&b < $vcemins
      set vcemins = "$&b"
    end
  end
  foreach dv vbc_e_qm1 vbc_e_qm2 vbc_e_qs1 vbc_e_qs2 vbc_e_qe_p vbc_e_qe_n vbc_e_qse_p vbc_e_qse_n vbc_e_qt1 vbc_e_qt2 vbc_e_qc vbc_o_qm1 vbc_o_qm2 vbc_o_qs1 vbc_o_qs2 vbc_o_qe_p vbc_o_qe_n vbc_o_qse_p vbc_o_qse_n vbc_o_qt1 vbc_o_qt2 vbc_o_qc
    meas tran a max $dv from=14n to=17.35n
    if $&a > $vbcmaxs
      set vbcmaxs = "$&a"
      set vbcname = $dv$dir
    end
  end
end
end
echo "vce_max_v = $vcemaxs"
echo "vce_max_device: $vcename"
echo "vce_min_v = $vcemins"
echo "vbc_max_v = $vbcmaxs"
echo "vbc_max_device: $vbcname"
echo "margin_ps = $mmin"
echo "margin_a_ps = $mamin"
echo "loop_toggles_ok = $worst"
echo "other_min_mv = $ominall"
.endc
.end
