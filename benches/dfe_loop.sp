dfe_loop bench: the dfe parent's direct-feedback loop at tap codes 8, 32 and 63, and h1 on the parent
* DUT: parents/dfe.sp as it stands (both summers, both tap DACs, the even, odd and error slicers, the
*   error slicer's input stage as the odd summer's dummy, the three trim DACs and the level DAC, the
*   parent's wire estimates), its clock through the real clkbuf (the rx_slice's xbck5i) from the clock
*   pins' source: 25 ohm a leg, vcc to vcc - 0.3 V, 20 ps edges, 5 GHz; vb from the real bias block.
* Loads (rx_slice, deser): de and do each drive a cml_demux2 (the deserialiser's first stage, xs1e and
*   xs1o), dx a cml_latch (the error path's first latch, xxx1), their clocks held (static CML levels:
*   one latch of each demux transparent, one holding), and 15 fF of wire a leg (rx_slice's cw_de/do/dx).
* Input: the buffer's output as 180 ohm a leg (ugbuf's RL) around vcc - 0.29 V (its common mode at tt with
*   the os_dac at mid code: (1.25 mA + 0.36 mA) * 180 ohm, an estimate from the currents), 10 fF a leg of wire (rx_slice's cw_bo) and 15 fF a leg for the buffer's own
*   output (collectors and wire).
* Codes: CMOS levels 0 / vddl through 1 kohm. Trims at mid code (64), level at mid code (32). Tap: 8, 32 and 63, one
*   transient each from power-up (the tap DAC's filter settles a large code step with a time constant of
*   about 2 ns, so a code change inside one transient would need some 10 ns; from power-up its output is
*   near its value by the loop window).
* Start-up: supplies and the reference ramp over 1 ns; the reference source adds up to 0.9 mA while its
*   node is below 1.6 V (first 3 ns only, the bias block's node sits at 1.65 to 1.98 V), so the bias
*   block's 0.5 pF is charged in about 2 ns instead of 10 (its start-up is not what this bench measures);
*   the tap DAC (its reference from vb) is within 1 % some 13 ns after the supplies at tt: the loop
*   window is 11.0 to 13.0 ns, code 63's static holds 13.2 to 14.8 ns.
* Stimulus (10 Gb/s, 20 ps edges; the bit boundaries below): the bits repeat 1 1 1 0 0 1 0 0, the
*   shortest balanced pattern (runs of at most 3) in which each slicer meets a tap step (the other
*   slicer's decision changing) both with its bit equal to the previous one (the input's own step then
*   opposes the tap's) and opposite to it (the tap's unsettled step pushes toward the wrong sign).
*   The input carries the decision amplitude a = 10 mV and the previous bit's ISI, which the tap
*   must cancel: at a sampling instant the sampled summer's output is a * s(n) when the loop has
*   settled (s(n) the bit). The two input levels a previous +1 needs (bit +1: outer, bit -1: inner;
*   a previous -1 the negatives) come from two calibration copies (each a dfe_sum with its own tap_dac
*   at the same code, feedback held at +1 through 333 ohm a leg, input from its own 180 ohm legs):
*   copy B's input is servoed so that its output is +a (the outer level: the summer's large-signal
*   compression at up to 0.2 V is taken out), copy A's input is 0 (its output is -h1); the inner level
*   is outer * (h1 - a) / (h1 + a), the secant through 0 (the compression between the two levels, which
*   differ by 2 a, is left: it makes the inner decisions' target a little smaller than a). A second
*   servoed copy for the inner level was tried first: see the options line.
*   Both slicers decide every bit, so one run holds both directions.
* Figures, per code N (8, 32, 63); "e2o" = the even slicer's decision into the odd summer, read at the
*   odd slicer's instants; "o2e" the other way (the even summer also carries the error slicer):
*   other_min_mv_cN_e2o / _o2e: min over the window's decisions of s(n) * (the sampled summer's
*     output at its slicer's sampling instant, the clkbuf output's crossing), mV: the loop's residual
*     right-signed when > 0 (a = 10 mV if settled); other_min_mv_cN the worse direction; other_min_mv
*     the worst over codes. resid_max_mv_cN = a - other_min_mv_cN (the shortfall: the loop's
*     residual, the input path's own settling and the slicers' kickback, together).
*   margin_ps_cN (_e2o/_o2e): the least, over the decisions, of the time by which s(n) * output
*     reached a/4 for the last time before the sampling instant (negative: after it); margin_ps the
*     worst over codes.
*   wrong_cN: decisions of the even and odd slicers against the bits (q read 90 ps after each
*     instant): 0 when the loop holds.
*   h1 on the parent (code 63's run only): after its loop window the input is forced to +X (every decision +1),
*     then held at 0: the loop settles into the static state d_e = -d_o, its summers at -h1 d_o and
*     -h1 d_e; then -X and 0 gives the opposite state. h1_even_mv_c63 = half the difference of the even
*     summer's output between the two states (the odd slicer's decision at -1 and +1), each the mean
*     of one clock period at the end of its hold (the clock runs); h1_odd_mv_c63 the same for the odd
*     summer; h1_mv_c63 (and h1_mv) the smaller.
*   The held slicer's dip: in those static states the slicers hold their decisions while their master
*     and slave still switch each half period: dipq_mv_c63, the largest peak-to-peak of a held slicer's
*     differential output over one period (held at about 0.3 V differential); dipsum_mv_c63, the
*     largest peak-to-peak of a summer's differential output over that period (the dips reaching the
*     summers through their feedback shifters at full h1); dipsamp_mv_c63, what matters to the loop:
*     the largest excursion of the sampled summer in the 40 ps after its own slicer's sampling
*     instant (the other slicer's slave closing then, while this slicer regenerates), from its value
*     at the instant.
*   idd_dfe_vcc_ma_cN, idd_dfe_vddl_ma_cN: the dfe parent's supply currents over the loop window;
*   input_outer_mv_cN, input_inner_mv_cN: the two input levels at the window's end (differential).
*   Device check: Vce and internal Vbc (the kit model's junction voltages) of every npn13G2 of both
*     summers and both tap DACs over each run's loop window and code 63's two static holds (not the
*     forcing steps): vce_max_v, vce_min_v, vbc_max_v with the device and code.
* Cost: one ngspice run, three transients of 13.3, 13.3 and 14.8 ns (about 10 CPU minutes at tt on this
*   machine; the run's time is in the bench's report).
* Time step limit 2 ps (the edges are 20 ps; see the options line); from power-up (uic: the whole DFE
*   has no DC operating point that ngspice finds), supplies and the reference ramped over 1 ns.
* Models and standard cells: signoff's header and netlist (they replace a deck's own .lib and .include
*   lines); the corner's vdd, vddl and temperature come from that header.
.include ../blocks/dfe_sum.sp
.include ../blocks/tap_dac.sp
.include ../blocks/slicer.sp
.include ../blocks/epre_dummy.sp
.include ../blocks/trim_dac.sp
.include ../blocks/lvl_dac.sp
.include ../blocks/cml_latch.sp
.include ../blocks/clkbuf.sp
.include ../blocks/bias.sp
.include ../parents/dfe.sp
.include ../parents/cml_demux2.sp

* ---- supplies (the dfe parent on its own vcc and vddl sources, for its currents) ----
vcc vcc 0 pwl(0 0 1n {vdd})
vccd vccd 0 pwl(0 0 1n {vdd})
vddl vddl 0 pwl(0 0 1n {vddl})
vddld vddld 0 pwl(0 0 1n {vddl})
iref vcc iref pwl(0 0 1n 100u)
bkick vcc iref i = 0.9m*max(0, min(1, (1.6 - v(iref))/0.05))*(time < 3n ? 1 : 0)
xbias iref vb vcm vcc vddl 0 bias

* ---- codes: CMOS levels through 1 kohm ----
* tap: the bits (0 / 1, set for each transient by the control section) times vddl
vtb0 tb0 0 dc 0
vtb1 tb1 0 dc 0
vtb2 tb2 0 dc 0
vtb3 tb3 0 dc 1
vtb4 tb4 0 dc 0
vtb5 tb5 0 dc 0
bt0 ts0 0 v = v(vddl)*v(tb0)
bt1 ts1 0 v = v(vddl)*v(tb1)
bt2 ts2 0 v = v(vddl)*v(tb2)
bt3 ts3 0 v = v(vddl)*v(tb3)
bt4 ts4 0 v = v(vddl)*v(tb4)
bt5 ts5 0 v = v(vddl)*v(tb5)
rt0 ts0 tap0 1k
rt1 ts1 tap1 1k
rt2 ts2 tap2 1k
rt3 ts3 tap3 1k
rt4 ts4 tap4 1k
rt5 ts5 tap5 1k
* trims at mid code 64 (bit 6 high), level at mid code 32 (bit 5 high)
bmh mh 0 v = v(vddl)
rte0 0 trime0 1k
rte1 0 trime1 1k
rte2 0 trime2 1k
rte3 0 trime3 1k
rte4 0 trime4 1k
rte5 0 trime5 1k
rte6 mh trime6 1k
rto0 0 trimo0 1k
rto1 0 trimo1 1k
rto2 0 trimo2 1k
rto3 0 trimo3 1k
rto4 0 trimo4 1k
rto5 0 trimo5 1k
rto6 mh trimo6 1k
rtx0 0 trimx0 1k
rtx1 0 trimx1 1k
rtx2 0 trimx2 1k
rtx3 0 trimx3 1k
rtx4 0 trimx4 1k
rtx5 0 trimx5 1k
rtx6 mh trimx6 1k
rlv0 0 lvl0 1k
rlv1 0 lvl1 1k
rlv2 0 lvl2 1k
rlv3 0 lvl3 1k
rlv4 0 lvl4 1k
rlv5 mh lvl5 1k

* ---- clock: the ck5i pins, 25 ohm a leg, vcc - 0.3 V to vcc, 20 ps edges; raw clock rising
* crossings at 100 ps + k * 200 ps (the legs ride on the ramping vcc), then the real clkbuf ----
vckr ckr 0 pulse(0 1 90p 20p 20p 80p 200p)
bckp ckps 0 v = v(vcc)*(1 - 0.3/{vdd}*(1 - v(ckr)))
bckn ckns 0 v = v(vcc)*(1 - 0.3/{vdd}*v(ckr))
rckp ckps ck5i_p 25
rckn ckns ck5i_n 25
xbck ck5i_p ck5i_n k5i_p k5i_n vb vcc 0 clkbuf
cw_k5i_p k5i_p 0 15f
cw_k5i_n k5i_n 0 15f

* ---- stimulus ----
* bits: s(n) for the bit sampled at t_n (about 110 ps + n * 100 ps: the clkbuf's output crossings, 9 ps
* after the pins' at tt; n even: the even slicer); s(n) repeats 1 1 1 0 0 1 0 0 (n mod 8).
* S, the bit now (the +-a term), changes half-way between the instants (t_n - 50 ps, 20 ps edges).
* P, the bit before (the ISI term, h1 * s(n-1) at the summer's output), changes 30 ps after the previous
* instant (t_n - 70 ps), when the tap's own step begins (the other slicer's clock-to-q): the ISI here is
* a sharp step of up to 2 h1 (0.35 V at code 63), where a channel's post-cursor is smooth about the
* instant, and half-way (t_n - 50 ps) the summer's own settling of that step (its output time constant,
* about 12 ps) was judged rather than the loop's; with both steps starting together the figure is the
* tap's settling against the input's, through the same output pole.
vs ss 0 pwl(0 -1 50p -1 70p 1 350p 1 370p -1 550p -1 570p 1 650p 1 670p -1 850p -1 r=50p)
vp pp 0 pwl(0 -1 50p -1 70p 1 350p 1 370p -1 550p -1 570p 1 650p 1 670p -1 850p -1 r=50p td=80p)
* pattern (1) until 13.2 ns, then the static h1 windows (0; code 63's transient only runs on into them):
* F, the forcing level: +1 from 13.2 ns, 0 (hold) from 13.4 ns, -1 from 14.0 ns, 0 from 14.2 ns to 14.8 ns
vwp wp 0 pwl(0 1 13.2n 1 13.22n 0)
vwf wf 0 pwl(0 0 13.2n 0 13.22n 1 13.4n 1 13.42n 0 14.0n 0 14.02n -1 14.2n -1 14.22n 0)
* the two servoed levels (outer: bit = previous bit; inner: bit opposite), limited to -0.05 .. 0.35 V
bsbl sbl 0 v = min(max(v(sb), -0.05), 0.35)
bsdl sdl 0 v = min(max(v(sbl)*(v(h1c) - {amp})/max(v(h1c) + {amp}, 0.005), -0.05), 0.35)
* h1 from copy A (input 0, feedback +1: its output is -h1)
bh1c h1c 0 v = -(v(ao_p) - v(ao_n))
* the input: P * (outer when S = P, inner when S = -P) in the pattern; X * F in the static windows,
* X = 1.5 * outer level (at most 0.3 V): enough to force every decision
bvid vid 0 v = v(wp)*v(pp)*(0.5*(1 + v(ss)*v(pp))*v(sbl) + 0.5*(1 - v(ss)*v(pp))*v(sdl)) + (1 - v(wp))*v(wf)*min(1.5*v(sbl), 0.3)
bip ips 0 v = v(vcc)*(1 - 0.29/{vdd}) + 0.5*v(vid)*v(vcc)/{vdd}
bin ins 0 v = v(vcc)*(1 - 0.29/{vdd}) - 0.5*v(vid)*v(vcc)/{vdd}
rip ips in_p 180
rin ins in_n 180
cb_p in_p 0 15f
cb_n in_n 0 15f
cw_bo_p in_p 0 10f
cw_bo_n in_n 0 10f

* ---- DUT ----
xdfe in_p in_n k5i_p k5i_n de_p de_n do_p do_n dx_p dx_n
+ tap0 tap1 tap2 tap3 tap4 tap5 trime0 trime1 trime2 trime3 trime4 trime5 trime6 trimo0 trimo1 trimo2 trimo3 trimo4 trimo5
+ trimo6 trimx0 trimx1 trimx2 trimx3 trimx4 trimx5 trimx6 lvl0 lvl1 lvl2 lvl3 lvl4 lvl5 vb vddld vccd 0 dfe

* ---- next stages: the deserialiser's first stages, clocks held ----
blh lh 0 v = v(vcc)
bll ll 0 v = v(vcc)*(1 - 0.3/{vdd})
xs1e de_p de_n lh ll ea_p ea_n eb_p eb_n vb vcc 0 cml_demux2
xs1o do_p do_n lh ll oa_p oa_n ob_p ob_n vb vcc 0 cml_demux2
xxx1 dx_p dx_n ll lh x1_p x1_n vb vcc 0 cml_latch
cw_de_p de_p 0 15f
cw_de_n de_n 0 15f
cw_do_p do_p 0 15f
cw_do_n do_n 0 15f
cw_dx_p dx_p 0 15f
cw_dx_n dx_n 0 15f

* ---- calibration copies: dfe_sum + its own tap_dac (the same code), feedback held at +1 through
* 333 ohm a leg (the slicer's output resistance), input from 180 ohm legs at the same common mode;
* copy B at the outer level (servo to +a), copy A at input 0 (-h1) ----
bfh fh 0 v = v(vcc)
bfl fl 0 v = v(vcc)*(1 - 0.3/{vdd})
rbfp fh bfb_p 333
rbfn fl bfb_n 333
rafp fh afb_p 333
rafn fl afb_n 333
bbip bips 0 v = v(vcc)*(1 - 0.29/{vdd}) + 0.5*v(sbl)*v(vcc)/{vdd}
bbin bins 0 v = v(vcc)*(1 - 0.29/{vdd}) - 0.5*v(sbl)*v(vcc)/{vdd}
rbip bips bin_p 180
rbin bins bin_n 180
baic aics 0 v = v(vcc)*(1 - 0.29/{vdd})
raip aics ain_p 180
rain aics ain_n 180
xcsa ain_p ain_n afb_p afb_n ao_p ao_n aitap vb vcc 0 dfe_sum
xcta tap0 tap1 tap2 tap3 tap4 tap5 aitap vb vddl vcc 0 tap_dac
xcsb bin_p bin_n bfb_p bfb_n bo_p bo_n bitap vb vcc 0 dfe_sum
xctb tap0 tap1 tap2 tap3 tap4 tap5 bitap vb vddl vcc 0 tap_dac
* servo: d(level)/dt = kg * (target - copy output) / 1 pF, about 50 ps; a = 10 mV; the state held in
* -0.1 .. 0.4 V
.param kg = 20m
.param amp = 0.01
bgb 0 sb i = {kg}*(0.01 - (v(bo_p) - v(bo_n))) - 0.01*max(v(sb) - 0.4, 0) - 0.01*min(v(sb) + 0.1, 0)
csb sb 0 1p
rsb sb 0 1meg

* gear integration with a 2 ps step limit. With a 4 ps limit the time step collapsed at -40 C in a
* calibration copy's tap DAC (its diode xqr, after "The temperature limiting function received NaN",
* 1.7 to 10.3 ns from power-up at ss_cold and ff_cold), with gear (reltol 1e-3 or 5e-4) or trap, KLU,
* gmin 1e-10 or rshunt 1e9, whichever copy was listed second
.options method=gear
.control
set amp = 0.01
* the devices checked: every npn13G2 of both summers and both tap DACs (internal junctions)
set sdev = ( qm1 qm2 qs1 qs2 qe_p qe_n qse_p qse_n qt1 qt2 )
set tdev = ( qc qr )
save v(k5i_p) v(k5i_n) v(de_p) v(de_n) v(do_p) v(do_n) v(sb) v(sdl) v(iref) i(vccd) i(vddld)
save xdfe.se_p xdfe.se_n xdfe.so_p xdfe.so_n
set ckl = ( )
foreach s xsume xsumo
  foreach d $sdev
    save @q.xdfe.{$s}.x{$d}.qnpn13g2[vbe] @q.xdfe.{$s}.x{$d}.qnpn13g2[vbc]
    set ckl = ( $ckl {$s}.x{$d} )
  end
end
foreach s xtape xtapo
  foreach d $tdev
    save @q.xdfe.{$s}.x{$d}.qnpn13g2[vbe] @q.xdfe.{$s}.x{$d}.qnpn13g2[vbc]
    set ckl = ( $ckl {$s}.x{$d} )
  end
end
set ominall = 1000
set mgall = 1000
set nwrong = 0
set nfail = 0
set h1min = 1000
set vcemax = 0
set vcemin = 10
set vbcmax = -10
set vcedev = none
set vbcdev = none
* the loop window: decisions n0 .. n1 (t_n = 110 ps + n * 100 ps: 11.01 to 12.91 ns), the same in each run
set n0 = 109
set n1 = 128
foreach code 8 32 63
  * ---- the code's bits, LSB first, and its transient from power-up ----
  let cc = $code
  foreach bit 0 1 2 3 4 5
    let bv = cc - 2*floor(cc/2)
    let cc = floor(cc/2)
    alter vtb{$bit} dc = $&bv
  end
  if $code = 63
    set tstop = 14.8n
  else
    set tstop = 13.3n
  end
  tran 2p $tstop 0 2p uic
  * a transient that stopped short of its end (its time step collapsed) fails the run
  let tend = time[length(time) - 1]
  let tmust = $tstop - 0.05n
  if tend < tmust
    echo "transient_stopped_at_c{$code} = $&tend"
    quit 1
  end
  let vck = v(k5i_p) - v(k5i_n)
  let vse = v(xdfe.se_p) - v(xdfe.se_n)
  let vso = v(xdfe.so_p) - v(xdfe.so_n)
  let vde = v(de_p) - v(de_n)
  let vdo = v(do_p) - v(do_n)
  let n = $n0
  let ome = 1
  let omo = 1
  let mge = 1
  let mgo = 1
  let wr = 0
  while n <= $n1
    let tnom = 110p + n*100p
    let tda = tnom - 40p
    let par = n - 2*floor(n/2)
    * the bit: +1 for n mod 8 = 0, 1, 2, 5; -1 for 3, 4, 6, 7
    let m8 = n - 8*floor(n/8)
    let sg = -1
    if m8 < 2.5
      let sg = 1
    end
    if abs(m8 - 5) < 0.5
      let sg = 1
    end
    let tck = -1
    if par < 0.5
      meas tran tck when vck=0 rise=1 td=$&tda
      let vsum = vse
      let vq = vde
    else
      meas tran tck when vck=0 fall=1 td=$&tda
      let vsum = vso
      let vq = vdo
    end
    if abs(tck - tnom) > 40p
      echo "bad_clock_edge_at_n = $&n"
      let nfail = nfail + 1
    end
    let vx = -10
    meas tran vx find vsum at=$&tck
    if vx < -9
      echo "find_failed_at_n = $&n"
      let nfail = nfail + 1
    end
    let sv = sg*vsum
    let vxs = sg*vx
    * the last time s * output crossed a/4 upward before the instant (none in the last 100 ps: margin
    * 100 ps), or the first after it (none within 40 ps: -100 ps)
    let thalf = $amp/4
    let tfrom = tck - 100p
    let tto = tck + 40p
    if vxs > thalf
      let tx = tck - 100p
      meas tran tx when sv=$&thalf rise=last from=$&tfrom to=$&tck
    else
      let tx = tck + 100p
      meas tran tx when sv=$&thalf rise=1 from=$&tck to=$&tto
    end
    let mg = tck - tx
    * the decision: the slicer's output 90 ps after the instant
    let tq = tck + 90p
    let vqq = -10
    meas tran vqq find vq at=$&tq
    if vqq < -9
      echo "find_failed_at_n = $&n"
      let nfail = nfail + 1
    end
    if sg*vqq < 0.1
      let wr = wr + 1
    end
    if par < 0.5
      if vxs < ome
        let ome = vxs
      end
      if mg < mge
        let mge = mg
      end
    else
      if vxs < omo
        let omo = vxs
      end
      if mg < mgo
        let mgo = mg
      end
    end
    let n = n + 1
  end
  let omemv = ome*1000
  let omomv = omo*1000
  let om = ome
  if omo < om
    let om = omo
  end
  let ommv = om*1000
  let resid = ($amp - om)*1000
  let mgeps = mge*1e12
  let mgops = mgo*1e12
  let mg = mge
  if mgo < mg
    let mg = mgo
  end
  let mgps = mg*1e12
  echo "other_min_mv_c{$code}_o2e = $&omemv"
  echo "other_min_mv_c{$code}_e2o = $&omomv"
  echo "other_min_mv_c{$code} = $&ommv"
  echo "resid_max_mv_c{$code} = $&resid"
  echo "margin_ps_c{$code}_o2e = $&mgeps"
  echo "margin_ps_c{$code}_e2o = $&mgops"
  echo "margin_ps_c{$code} = $&mgps"
  echo "wrong_c{$code} = $&wr"
  if $&ommv < $ominall
    set ominall = "$&ommv"
  end
  if $&mgps < $mgall
    set mgall = "$&mgps"
  end
  let nw = $nwrong + wr
  set nwrong = "$&nw"
  * the dfe's supply currents over the loop window, and the servoed input levels at its end
  let ta = 110p + $n0*100p
  let tb = 110p + $n1*100p
  meas tran ivc avg i(vccd) from=$&ta to=$&tb
  meas tran ivl avg i(vddld) from=$&ta to=$&tb
  meas tran lvo find v(sb) at=$&tb
  meas tran lvi find v(sdl) at=$&tb
  let ivcm = -ivc*1000
  let ivlm = -ivl*1000
  let lvom = lvo*1000
  let lvim = lvi*1000
  echo "idd_dfe_vcc_ma_c{$code} = $&ivcm"
  echo "idd_dfe_vddl_ma_c{$code} = $&ivlm"
  echo "input_outer_mv_c{$code} = $&lvom"
  echo "input_inner_mv_c{$code} = $&lvim"
  * ---- code 63: h1 on the parent and the held slicers' dip, the two static states ----
  if $code = 63
    let tae = 13.8n
    let taf = 14.0n
    let tbe = 14.6n
    let tbf = 14.8n
    meas tran sea avg vse from=$&tae to=$&taf
    meas tran seb avg vse from=$&tbe to=$&tbf
    meas tran soa avg vso from=$&tae to=$&taf
    meas tran sob avg vso from=$&tbe to=$&tbf
    meas tran dea avg vde from=$&tae to=$&taf
    meas tran deb avg vde from=$&tbe to=$&tbf
    meas tran doa avg vdo from=$&tae to=$&taf
    meas tran dob avg vdo from=$&tbe to=$&tbf
    let h1e = abs(sea - seb)/2*1000
    let h1o = abs(soa - sob)/2*1000
    let h1m = h1e
    if h1o < h1m
      let h1m = h1o
    end
    * each summer opposite to the other slicer's held decision, and the two states opposite
    let bad = 0
    if sea*doa > 0
      let bad = bad + 1
    end
    if seb*dob > 0
      let bad = bad + 1
    end
    if soa*dea > 0
      let bad = bad + 1
    end
    if sob*deb > 0
      let bad = bad + 1
    end
    if doa*dob > 0
      let bad = bad + 1
    end
    if bad > 0
      echo "static_states_wrong = $&bad"
      let nfail = nfail + 1
    end
    echo "h1_even_mv_c63 = $&h1e"
    echo "h1_odd_mv_c63 = $&h1o"
    echo "h1_mv_c63 = $&h1m"
    * the held outputs' dip and the summers' ripple over the same periods
    let dq = 0
    let ds = 0
    foreach w 1 2
      if $w = 1
        let t1 = tae
        let t2 = taf
      else
        let t1 = tbe
        let t2 = tbf
      end
      foreach q vde vdo
        meas tran qmx max $q from=$&t1 to=$&t2
        meas tran qmn min $q from=$&t1 to=$&t2
        let d = qmx - qmn
        if d > dq
          let dq = d
        end
      end
      foreach q vse vso
        meas tran smx max $q from=$&t1 to=$&t2
        meas tran smn min $q from=$&t1 to=$&t2
        let d = smx - smn
        if d > ds
          let ds = d
        end
      end
    end
    let dqm = dq*1000
    let dsm = ds*1000
    echo "dipq_mv_c63 = $&dqm"
    echo "dipsum_mv_c63 = $&dsm"
    * the sampled summer in the 40 ps after its slicer's instant, against its value at the instant
    let dsa = 0
    foreach w 1 2
      if $w = 1
        let t1 = tae
      else
        let t1 = tbe
      end
      let tr = -1
      let tf = -1
      meas tran tr when vck=0 rise=1 td=$&t1
      meas tran tf when vck=0 fall=1 td=$&t1
      if tr < 0
        let nfail = nfail + 1
      end
      if tf < 0
        let nfail = nfail + 1
      end
      let tr2 = tr + 40p
      let tf2 = tf + 40p
      meas tran e0 find vse at=$&tr
      meas tran emx max vse from=$&tr to=$&tr2
      meas tran emn min vse from=$&tr to=$&tr2
      meas tran o0 find vso at=$&tf
      meas tran omx max vso from=$&tf to=$&tf2
      meas tran omn min vso from=$&tf to=$&tf2
      let d1 = emx - e0
      let d2 = e0 - emn
      let d3 = omx - o0
      let d4 = o0 - omn
      foreach dd d1 d2 d3 d4
        if $dd > dsa
          let dsa = $dd
        end
      end
    end
    let dsam = dsa*1000
    echo "dipsamp_mv_c63 = $&dsam"
    set h1min = "$&h1m"
  end
  * ---- device check over this run's loop window (and code 63's static holds, not the forcing steps) ----
  if $code = 63
    set wal = ( 11.0n 13.42n 14.22n )
    set wbl = ( 13.2n 14.0n 14.8n )
  else
    set wal = ( 11.0n )
    set wbl = ( 13.2n )
  end
  foreach d $ckl
    let vbcj = @q.xdfe.{$d}.qnpn13g2[vbc]
    let vcej = @q.xdfe.{$d}.qnpn13g2[vbe] - vbcj
    let k = 0
    foreach wa $wal
      let k = k + 1
      set wb = $wbl[$&k]
      meas tran a1 max vcej from=$wa to=$wb
      meas tran a2 min vcej from=$wa to=$wb
      meas tran a3 max vbcj from=$wa to=$wb
      if $&a1 > $vcemax
        set vcemax = "$&a1"
        set vcedev = {$d}_c{$code}
      end
      if $&a2 < $vcemin
        set vcemin = "$&a2"
      end
      if $&a3 > $vbcmax
        set vbcmax = "$&a3"
        set vbcdev = {$d}_c{$code}
      end
    end
  end
  destroy all
end
echo "other_min_mv = $ominall"
echo "margin_ps = $mgall"
echo "wrong_decisions = $nwrong"
echo "vce_max_v = $vcemax"
echo "vce_max_device: $vcedev"
echo "vce_min_v = $vcemin"
echo "vbc_max_v = $vbcmax"
echo "vbc_max_device: $vbcdev"
echo "h1_mv = $h1min"
echo "measurement_failures = $nfail"
if $nfail > 0
  quit 1
end
.endc
.end
