* offset bench: the three slicers' input-referred offsets before and after the offset loop (schematic, mismatch)
* One mismatch sample a run (signoff's samples at the typical corner; a run keeps its mismatch across
* alter). Every block from the pads to the three slicers, as the lane has them: bias, rx_term,
* ctle1, ctle2, ugbuf with os_dac at its outputs, and the dfe parent (both summers, the even, odd
* and error slicers, the tap DACs, the three trim DACs and the level DAC).
*
* What is measured (DC): each slicer's always-on preamplifier has its outputs on the trim nodes
* it_p/it_n (where the trim and level DACs sink their currents), so m = v(it_p) - v(it_n) follows the
* slicer's input whatever the clock does, and the decision at the clock edge is the sign of m. The
* slicer's threshold referred to the pads is
*     vth = -m(0) / g,   g = (m(+delta) - m(-delta)) / (2 delta),
* with the pad input at 0 and +-delta (2 mV differential): the offset of the whole path (CTLE,
* buffer, summer and the slicer's preamplifier) at the CTLE code below. The clock is held static
* (ck_p low). Not in this figure: the mismatch of the master's limiting pair, hold pair and slave,
* which is divided by the preamplifier's gain and acts only while the master regenerates.
*
* The offset loop (the steps of rx_offset_loop and its counter rx_updn, with the transmitter idle and
* the tap at zero), on the decisions at zero input: os_dac balances the even slicer, then the odd
* slicer, and takes the midpoint of the two codes; then each trim DAC balances its own slicer (the
* error slicer's level DAC at mid-code, zero level). Each counter shifts gear as rx_updn does (see
* the control section). Here a decision is the sign of m at zero input: the loop's window of idle
* samples counts the same sign when noise is small against the offset, and dithers about the same
* code when it is not.
* Printed: pretrim_mv (the worst of the three |vth| at mid codes) and trimmed_mv (the worst |vth|
* after the loop), in mV at the pads, and each slicer's figures and final codes.
* CTLE code: c1 37 (rs 5, cs 4) and c2 37, the lane's code.
* Codes are pins through 1 kohm from bench sources at 0 or vddl (set by alter).
* Run as a command bench (benches/offset.sh), three ngspice runs a sample on the same netlist (the
* same mismatch draw: signoff's header, its netlist, parents/dfe.sp, then this file), the pass chosen
* by -D offset_pass=N:
*   1 settle: a 20 ns transient from uic, supplies, reference, clock levels and code pins ramped from
*     0 over 1 ns (static clocks, mid codes); the latches take a state; wrnodev writes every node.
*   2 loop: the DC operating point at mid codes from a .nodeset of every node of pass 1 (plain
*     Newton from near its answer: with static clocks three latches hold and gmin/source stepping do
*     not pass their metastable point, see the failures record), the gains and pretrim figures from
*     DC points at -delta, 0, +delta; then the offset loop on one transient from that operating
*     point: at each step the code sources are altered and the transient resumes for TS = 3 ns, and
*     m is read at its end (a code step from a DC point is a jump of the DAC switches that Newton's
*     method does not follow; the transient does). A decision already taken at a code is not
*     simulated again (DC has no memory). After the loop the codes found settle for 15 ns and
*     wrnodev writes every node again.
*   3 final: the DC operating point at the codes found, from a .nodeset of pass 2's last state: the
*     trimmed figures (exact DC), over the gains of pass 2.
* Transient readings against DC (tt, sample 1, os 64 -> 65): 5 uV at 2 ns, 10 uV at 4 ns, 3 uV at
* 20 ns (self-heating tail), against 377 uV a code step of m: the loop's decisions are those of DC
* except within a few percent of an LSB of a tie.
* Models and standard cells: signoff's header and netlist.
.param vdd=2.5
.param vddl=1.2
vcc vcc 0 {vdd}
vddl vddl 0 {vddl}
iref vcc iref 100u
xbias iref vb vcm vcc vddl 0 bias
xterm pad_p pad_n vcm vcc 0 rx_term
* pad source: differential DC vin through 50 ohm a leg, common mode at vcm
ecm cmi 0 vcm 0 1
vin sip cmi dc 0
ein sin cmi sip cmi -1
rsp sip pad_p 50
rsn sin pad_n 50
* clock: static, 25 ohm a leg, ck_p low
vckp ckp_e 0 {vdd-0.3}
vckn ckn_e 0 {vdd}
rckp ckp_e ck_p 25
rckn ckn_e ck_n 25
* CTLE codes 37 / 37 (rs = 5, cs = 4), fixed
vc1r0 c1r0s 0 {vddl}
vc1r1 c1r1s 0 0
vc1r2 c1r2s 0 {vddl}
vc1c0 c1c0s 0 0
vc1c1 c1c1s 0 0
vc1c2 c1c2s 0 {vddl}
vc2r0 c2r0s 0 {vddl}
vc2r1 c2r1s 0 0
vc2r2 c2r2s 0 {vddl}
vc2c0 c2c0s 0 0
vc2c1 c2c1s 0 0
vc2c2 c2c2s 0 {vddl}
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
* os code (7 bits) and the three trim codes (6 bits): a bench source a bit at 0 or vddl (set by
* alter), each through 1 kohm to its pin; mid-codes 64 and 32 to start
vos0 os0s 0 0
ros0 os0s os0 1k
vos1 os1s 0 0
ros1 os1s os1 1k
vos2 os2s 0 0
ros2 os2s os2 1k
vos3 os3s 0 0
ros3 os3s os3 1k
vos4 os4s 0 0
ros4 os4s os4 1k
vos5 os5s 0 0
ros5 os5s os5 1k
vos6 os6s 0 {vddl}
ros6 os6s os6 1k
vte0 te0s 0 0
rte0 te0s trime0 1k
vte1 te1s 0 0
rte1 te1s trime1 1k
vte2 te2s 0 0
rte2 te2s trime2 1k
vte3 te3s 0 0
rte3 te3s trime3 1k
vte4 te4s 0 0
rte4 te4s trime4 1k
vte5 te5s 0 {vddl}
rte5 te5s trime5 1k
vto0 to0s 0 0
rto0 to0s trimo0 1k
vto1 to1s 0 0
rto1 to1s trimo1 1k
vto2 to2s 0 0
rto2 to2s trimo2 1k
vto3 to3s 0 0
rto3 to3s trimo3 1k
vto4 to4s 0 0
rto4 to4s trimo4 1k
vto5 to5s 0 {vddl}
rto5 to5s trimo5 1k
vtx0 tx0s 0 0
rtx0 tx0s trimx0 1k
vtx1 tx1s 0 0
rtx1 tx1s trimx1 1k
vtx2 tx2s 0 0
rtx2 tx2s trimx2 1k
vtx3 tx3s 0 0
rtx3 tx3s trimx3 1k
vtx4 tx4s 0 0
rtx4 tx4s trimx4 1k
vtx5 tx5s 0 {vddl}
rtx5 tx5s trimx5 1k
* level at mid-code 32 (zero level), tap at code 0 (no tap current)
rlv0 0 lvl0 1k
rlv1 0 lvl1 1k
rlv2 0 lvl2 1k
rlv3 0 lvl3 1k
rlv4 0 lvl4 1k
rlv5 vddl lvl5 1k
rtp0 0 tap0 1k
rtp1 0 tap1 1k
rtp2 0 tap2 1k
rtp3 0 tap3 1k
rtp4 0 tap4 1k
rtp5 0 tap5 1k
* the path
xc1 pad_p pad_n c1_p c1_n c1r0 c1r1 c1r2 c1c0 c1c1 c1c2 vb vcc vddl 0 ctle1
xc2 c1_p c1_n c2_p c2_n c2r0 c2r1 c2r2 c2c0 c2c1 c2c2 vb vcc vddl 0 ctle2
xbuf c2_p c2_n bo_p bo_n vb vcc 0 ugbuf
xosdac os0 os1 os2 os3 os4 os5 os6 bo_p bo_n vb vddl vcc 0 os_dac
xdfe bo_p bo_n ck_p ck_n de_p de_n do_p do_n dx_p dx_n
+ tap0 tap1 tap2 tap3 tap4 tap5 trime0 trime1 trime2 trime3 trime4 trime5 trimo0 trimo1 trimo2 trimo3 trimo4 trimo5
+ trimx0 trimx1 trimx2 trimx3 trimx4 trimx5 lvl0 lvl1 lvl2 lvl3 lvl4 lvl5 vb vddl vcc 0 dfe
* the slicers' outputs drive the 1:2 tree in the lane: estimated 20 fF a leg (no DC effect)
cde_p de_p 0 20f
cde_n de_n 0 20f
cdo_p do_p 0 20f
cdo_n do_n 0 20f
cdx_p dx_p 0 20f
cdx_n dx_n 0 20f
.control
set num_threads=1
option method=gear
if $offset_pass = 1
  * ---- pass 1: settle from ramped supplies (uic), mid codes, static clocks ----
  option klu
  alter @vcc[pwl] = [ 0 0 1e-9 2.5 ]
  alter @vddl[pwl] = [ 0 0 1e-9 1.2 ]
  alter @iref[pwl] = [ 0 0 1e-9 100e-6 ]
  alter @vckp[pwl] = [ 0 0 1e-9 2.2 ]
  alter @vckn[pwl] = [ 0 0 1e-9 2.5 ]
  alter @vc1r0[pwl] = [ 0 0 1e-9 1.2 ]
  alter @vc1r2[pwl] = [ 0 0 1e-9 1.2 ]
  alter @vc1c2[pwl] = [ 0 0 1e-9 1.2 ]
  alter @vc2r0[pwl] = [ 0 0 1e-9 1.2 ]
  alter @vc2r2[pwl] = [ 0 0 1e-9 1.2 ]
  alter @vc2c2[pwl] = [ 0 0 1e-9 1.2 ]
  alter @vos6[pwl] = [ 0 0 1e-9 1.2 ]
  alter @vte5[pwl] = [ 0 0 1e-9 1.2 ]
  alter @vto5[pwl] = [ 0 0 1e-9 1.2 ]
  alter @vtx5[pwl] = [ 0 0 1e-9 1.2 ]
  save v(xdfe.ite_p) v(xdfe.ite_n) v(vcc) v(os6) v(vb)
  stop when time = 20n
  tran 10p 21n 0 100p uic
  let n = length(time)
  let vcc_end = v(vcc)[n-1]
  let os6_end = v(os6)[n-1]
  let vb_end = v(vb)[n-1]
  echo "settle_vcc = $&vcc_end"
  echo "settle_os6 = $&os6_end"
  echo "settle_vb = $&vb_end"
  wrnodev offset_settle.ic
  echo "DONE"
  quit
end
if $offset_pass = 3
  * ---- pass 3: DC at the codes found (from -D), trimmed figures ----
  let cset = $code_os
  let k = 0
  foreach bt 0 1 2 3 4 5 6
    let bit = floor(cset / 2^k) - 2 * floor(cset / 2^(k+1))
    let vv = bit * 1.2
    alter vos$bt dc = $&vv
    let k = k + 1
  end
  let cset = $code_trime
  let k = 0
  foreach bt 0 1 2 3 4 5
    let bit = floor(cset / 2^k) - 2 * floor(cset / 2^(k+1))
    let vv = bit * 1.2
    alter vte$bt dc = $&vv
    let k = k + 1
  end
  let cset = $code_trimo
  let k = 0
  foreach bt 0 1 2 3 4 5
    let bit = floor(cset / 2^k) - 2 * floor(cset / 2^(k+1))
    let vv = bit * 1.2
    alter vto$bt dc = $&vv
    let k = k + 1
  end
  let cset = $code_trimx
  let k = 0
  foreach bt 0 1 2 3 4 5
    let bit = floor(cset / 2^k) - 2 * floor(cset / 2^(k+1))
    let vv = bit * 1.2
    alter vtx$bt dc = $&vv
    let k = k + 1
  end
  op
  let a = v(xdfe.ite_p) - v(xdfe.ite_n)
  let b = v(xdfe.itx_p) - v(xdfe.itx_n)
  let c = v(xdfe.ito_p) - v(xdfe.ito_n)
  let post_e = abs(a / $gain_even) * 1000
  let post_o = abs(c / $gain_odd) * 1000
  let post_x = abs(b / $gain_err) * 1000
  let post = post_e
  if post_o > post
    let post = post_o
  end
  if post_x > post
    let post = post_x
  end
  echo "trimmed_even_mv = $&post_e"
  echo "trimmed_odd_mv = $&post_o"
  echo "trimmed_err_mv = $&post_x"
  echo "trimmed_mv = $&post"
  echo "DONE"
  quit
end
* ---- pass 2: DC gains and pretrim at mid codes, then the loop on one transient ----
alter vin dc = -0.002
op
let a = v(xdfe.ite_p) - v(xdfe.ite_n)
let b = v(xdfe.itx_p) - v(xdfe.itx_n)
let c = v(xdfe.ito_p) - v(xdfe.ito_n)
set me1 = "$&a"
set mx1 = "$&b"
set mo1 = "$&c"
alter vin dc = 0.002
op
let a = v(xdfe.ite_p) - v(xdfe.ite_n)
let b = v(xdfe.itx_p) - v(xdfe.itx_n)
let c = v(xdfe.ito_p) - v(xdfe.ito_n)
set me3 = "$&a"
set mx3 = "$&b"
set mo3 = "$&c"
alter vin dc = 0
op
let a = v(xdfe.ite_p) - v(xdfe.ite_n)
let b = v(xdfe.itx_p) - v(xdfe.itx_n)
let c = v(xdfe.ito_p) - v(xdfe.ito_n)
set me2 = "$&a"
set mx2 = "$&b"
set mo2 = "$&c"
destroy all
setplot const
let g_even = ($me3 - $me1) / 0.004
let g_odd = ($mo3 - $mo1) / 0.004
let g_err = ($mx3 - $mx1) / 0.004
if abs(g_even) < 1e-6
  echo "ERROR: even slicer gain is zero"
  quit 1
end
if abs(g_odd) < 1e-6
  echo "ERROR: odd slicer gain is zero"
  quit 1
end
if abs(g_err) < 1e-6
  echo "ERROR: error slicer gain is zero"
  quit 1
end
let pre_e = abs($me2 / g_even) * 1000
let pre_o = abs($mo2 / g_odd) * 1000
let pre_x = abs($mx2 / g_err) * 1000
let pre = pre_e
if pre_o > pre
  let pre = pre_o
end
if pre_x > pre
  let pre = pre_x
end
echo "gain_even = $&g_even"
echo "gain_odd = $&g_odd"
echo "gain_err = $&g_err"
echo "pretrim_even_mv = $&pre_e"
echo "pretrim_odd_mv = $&pre_o"
echo "pretrim_err_mv = $&pre_x"
echo "pretrim_mv = $&pre"
set gev = "$&g_even"
set gov = "$&g_odd"
set gxv = "$&g_err"
* the loop's transient: one stop every TS; at most NST steps
let ts = 3e-9
let nst = 220
let kk = 1
while kk <= nst
  let tk = kk * ts
  stop when time = $&tk
  let kk = kk + 1
end
let tstop = (nst + 1) * ts
set tstops = "$&tstop"
save v(xdfe.ite_p) v(xdfe.ite_n) v(xdfe.ito_p) v(xdfe.ito_n) v(xdfe.itx_p) v(xdfe.itx_n)
let started = 0
let nsim = 0
let ncached = 0
let os_e = 64
let os_o = 64
let os_f = 64
let c_e = 32
let c_o = 32
let c_x = 32
let rails = 0
let minmargin = 1
foreach job 1 2 3 4 5
  let cache = vector(128) * 0
  let cmax = 63
  let step = 4
  let code = 32
  if $job < 3
    let cmax = 127
    let step = 8
  end
  if $job = 1
    let code = 64
  end
  if $job = 2
    let code = os_e
  end
  let havel = 0
  let lastup = 0
  let rev = 0
  let done = 0
  while done = 0
    let ci = code
    if cache[ci] = 0
      let k = 0
      if $job < 3
        foreach bt 0 1 2 3 4 5 6
          let bit = floor(code / 2^k) - 2 * floor(code / 2^(k+1))
          let vv = bit * 1.2
          alter vos$bt dc = $&vv
          let k = k + 1
        end
      end
      if $job = 3
        foreach bt 0 1 2 3 4 5
          let bit = floor(code / 2^k) - 2 * floor(code / 2^(k+1))
          let vv = bit * 1.2
          alter vte$bt dc = $&vv
          let k = k + 1
        end
      end
      if $job = 4
        foreach bt 0 1 2 3 4 5
          let bit = floor(code / 2^k) - 2 * floor(code / 2^(k+1))
          let vv = bit * 1.2
          alter vto$bt dc = $&vv
          let k = k + 1
        end
      end
      if $job = 5
        foreach bt 0 1 2 3 4 5
          let bit = floor(code / 2^k) - 2 * floor(code / 2^(k+1))
          let vv = bit * 1.2
          alter vtx$bt dc = $&vv
          let k = k + 1
        end
      end
      if nsim >= nst - 2
        echo "ERROR: the loop needs more than $&nst steps"
        quit 1
      end
      if started = 0
        tran 10p $tstops 0 100p
        let started = 1
      else
        resume
      end
      let nsim = nsim + 1
      let n = length(time)
      let a = v(xdfe.ite_p)[n-1] - v(xdfe.ite_n)[n-1]
      let gj = $gev
      if $job = 2
        let a = v(xdfe.ito_p)[n-1] - v(xdfe.ito_n)[n-1]
        let gj = $gov
      end
      if $job = 4
        let a = v(xdfe.ito_p)[n-1] - v(xdfe.ito_n)[n-1]
        let gj = $gov
      end
      if $job = 5
        let a = v(xdfe.itx_p)[n-1] - v(xdfe.itx_n)[n-1]
        let gj = $gxv
      end
      * decision 1 at zero input: the threshold -m/g is below zero
      let marg = abs(a / gj) * 1000
      if marg < minmargin
        let minmargin = marg
      end
      if a / gj > 0
        let cache[ci] = 1
      else
        let cache[ci] = -1
      end
    else
      let ncached = ncached + 1
    end
    let up = 0
    if cache[ci] > 0
      let up = 1
    end
    if havel = 1
      if up = lastup
        let dummy = 0
      else
        if step = 1
          let rev = rev + 1
        else
          let step = floor(step / 2)
        end
      end
    end
    let havel = 1
    let lastup = up
    if rev >= 4
      let done = 1
    else
      if up = 1
        let code = code + step
      else
        let code = code - step
      end
      if code < 0
        let code = 0
        let rails = rails + 1
        let done = 1
      end
      if code > cmax
        let code = cmax
        let rails = rails + 1
        let done = 1
      end
    end
  end
  if $job = 1
    let os_e = code
  end
  if $job = 2
    let os_o = code
    let os_f = floor((os_e + os_o + 1) / 2)
    let k = 0
    foreach bt 0 1 2 3 4 5 6
      let bit = floor(os_f / 2^k) - 2 * floor(os_f / 2^(k+1))
      let vv = bit * 1.2
      alter vos$bt dc = $&vv
      let k = k + 1
    end
  end
  if $job = 3
    let c_e = code
    let k = 0
    foreach bt 0 1 2 3 4 5
      let bit = floor(c_e / 2^k) - 2 * floor(c_e / 2^(k+1))
      let vv = bit * 1.2
      alter vte$bt dc = $&vv
      let k = k + 1
    end
  end
  if $job = 4
    let c_o = code
    let k = 0
    foreach bt 0 1 2 3 4 5
      let bit = floor(c_o / 2^k) - 2 * floor(c_o / 2^(k+1))
      let vv = bit * 1.2
      alter vto$bt dc = $&vv
      let k = k + 1
    end
  end
  if $job = 5
    let c_x = code
    let k = 0
    foreach bt 0 1 2 3 4 5
      let bit = floor(c_x / 2^k) - 2 * floor(c_x / 2^(k+1))
      let vv = bit * 1.2
      alter vtx$bt dc = $&vv
      let k = k + 1
    end
  end
end
* the codes found settle for five steps, then every node is written for pass 3
foreach st 1 2 3 4 5
  resume
end
let n = length(time)
let a = v(xdfe.ite_p)[n-1] - v(xdfe.ite_n)[n-1]
let b = v(xdfe.itx_p)[n-1] - v(xdfe.itx_n)[n-1]
let c = v(xdfe.ito_p)[n-1] - v(xdfe.ito_n)[n-1]
let tr_e = abs(a / $gev) * 1000
let tr_o = abs(c / $gov) * 1000
let tr_x = abs(b / $gxv) * 1000
wrnodev offset_loop.ic
echo "code_os_even = $&os_e"
echo "code_os_odd = $&os_o"
echo "code_os = $&os_f"
echo "code_trime = $&c_e"
echo "code_trimo = $&c_o"
echo "code_trimx = $&c_x"
echo "dac_rails = $&rails"
echo "loop_steps_simulated = $&nsim"
echo "loop_steps_cached = $&ncached"
echo "loop_min_margin_mv = $&minmargin"
echo "loop_tran_even_mv = $&tr_e"
echo "loop_tran_odd_mv = $&tr_o"
echo "loop_tran_err_mv = $&tr_x"
echo "DONE"
quit
.endc
.end
