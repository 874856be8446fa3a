* offset bench: the three slicers' input-referred offsets before and after the offset loop (schematic, mismatch)
* One mismatch sample a run (signoff's samples at the typical corner; a run keeps its mismatch across
* alter). Every block from the pads to the three slicers, as the lane has them: bias, rx_term,
* ctle1, ctle2, ugbuf with os_dac at its outputs, and the dfe parent (both summers, the even, odd
* and error slicers, the tap DACs, the three trim DACs and the level DAC).
*
* What is measured (DC): each slicer's decision is the state of its master latch when the clock
* edge comes, and the master tracks its input while its clock is low (the hold tail dumped, the
* input pair on the preamplifier's outputs it_p/it_n into the loads on mp/mn). So a slicer's
* threshold is the pad input at which its TRACKING master's nodes cross:
*     vth: m(vth) = 0,   m = v(mp) - v(mn) of that slicer's master,
* with its clock held at the level where its master tracks: ck_p low for the even and error
* slicers, ck_p high for the odd slicer (its clock pins are swapped in the dfe). The clock levels
* are two operating points, each from its own settling pass's node set (the master that does not
* track holds, a bistable with no DC state of its own). vth is found by secant steps on the pad
* input from 0 and -m(0)/g, g = (m(+delta) - m(-delta)) / (2 delta) (2 mV differential), each
* step an operating point, until two steps lie within 5 uV (the master is a limiter, so the
* linear figure -m(0)/g is not the crossing when the offset is large). This takes in the whole
* path (CTLE, buffer, summer, the preamplifier and the master's input pair and loads) at the CTLE
* code below. Not in it: the hold pair's and the slave's mismatch (they act after the edge, on
* the master's tracked difference), and noise. The preamplifier's threshold (its outputs it_p /
* it_n crossing, linear from +-delta) is printed as well (preamp_*), for comparison only.
*
* The offset loop (rtl/rx_offset_loop.sv and its counters rtl/rx_updn.sv, with the transmitter idle
* and the tap at zero), on the decisions at zero input, in the logic's order: os on the even slicer
* (os_e), os on the odd slicer from os_e, os at the midpoint (os_e + os_o + 1) >> 1, then the three
* trims (the error slicer's level DAC at mid code, zero level). A window's decision is the sign of m
* at zero input with the slicer's clock at its tracking level: the loop's window of idle samples
* counts the same sign when noise is small against the offset, and dithers about the same code when
* it is not; m = 0 exactly is a window of as many ones as zeros. Each counter is rx_updn's: step
* STEP0 (os 8, trims 4) from mid code (the odd os phase from os_e); at a change of direction after a
* previous window a step above 1 halves and at step 1 the change is counted; in that same window the
* code moves by the step it had (the register's old value), clipped to the range; settled at the 4th
* count (NREV), after that window's move; at an end of the range and asked to go further it counts
* RAILN = 4 windows and the next one flags it railed, and a railed counter never settles (the
* logic's time-out and fail status: loop_status = 1). A rail in the even os phase, the first time,
* flips the os direction and restarts os from mid code, as the logic does. The three trims run
* side by side in the logic; each trim DAC sinks into its own slicer only, so the odd trim runs at
* ck 1 (part 2 below) and the even and error trims side by side at ck 0 (part 3: in each window both
* counters take their decisions, one step for the two).
* Printed: pretrim_mv (the worst of the three |vth| at mid codes) and trimmed_mv (the worst |vth|
* after the loop), in mV at the pads, and each slicer's figures and final codes.
* CTLE code: c1 36 (rs 4, cs 4) and c2 36, the code the sequencer drives while its offset loop runs
* (rtl/rx_train_seq.sv: the register's reset code).
* Codes are pins through 1 kohm from bench sources at 0 or vddl (set by alter).
* Run as a command bench (benches/offset.sh), seven ngspice runs a sample on the same netlist (the
* same mismatch draw: signoff's header, its netlist, parents/dfe.sp, then this file): settle at each
* level (1), the loop's three parts (3; the first at each level begins with that level's pretrim, 2),
* trimmed at each level (4). The pass is chosen by -D offset_pass=N and the clock level by
* -D offset_ck=0 (ck_p low) or 1 (ck_p high); no run changes the clock level:
*   1 settle (twice, ck 0 and ck 1): a 20 ns transient from uic, supplies, reference, clock levels
*     and code pins ramped from 0 over 1 ns (static clocks, mid codes); the latches take a state;
*     wrnodev writes every node.
*   2 pretrim (at each level, at the start of that level's first loop run: pass 3 with -D pretrim=1,
*     from the same node set; -D offset_pass=2 runs it alone): DC points at mid codes from a .nodeset
*     of every node of that level's pass 1 (plain Newton from near its answer: with static clocks the
*     holding latches are bistable and gmin/source stepping do not pass their metastable point, see
*     the failures record), then the thresholds of the slicers that track at that level, as above.
*     The three points of the gains (-delta, 0, +delta) are one DC sweep of the pads (its first point
*     Newton from the node set, the others each from the point before); each secant step is an op.
*   3 loop, in three parts (-D loop_part), each one transient at one clock level from that level's
*     pass-1 operating point at mid codes (its first 3 ns step at mid codes): part 1 (ck 0) the even
*     os phase; part 2 (ck 1) the odd os phase from os_e (-D code_os_even, os_pol), os to the
*     midpoint, the odd trim; part 3 (ck 0, os from -D code_os) the even and error trims side by
*     side (none with -D trims_run=0, after a railed os phase). At each new decision the code sources are altered
*     and the transient resumes for TS = 3 ns, and m of the counter's slicer is read at its end (a
*     code step from a DC point is a jump of the DAC switches that Newton's method does not follow;
*     the transient does); after an os change outside a window (os_e, the midpoint) NSW = 8 steps. A
*     decision already taken at a code in a phase is not simulated again (DC has no memory). At the
*     end of parts 2 and 3 their codes settle for 15 ns and wrnodev writes every node (part 1's end
*     state is no pass's start). The stop of each resume is set just before it, and steps at
*     unchanged codes run in the next resume (the NSW steps with the next decision's step when that
*     decision changes no code; part 1's first decision with the first step): every resume costs
*     about 0.8 CPU s by itself (ngspice re-evaluates each temper expression of the kit's HBT
*     models at each resume, each a CKTtemp of the whole circuit that re-runs every OSDI device's
*     setup); largest step 300 ps (the settling passes 100 ps).
*   4 trimmed (twice, ck 0 and ck 1): the DC operating point at the codes found, from a .nodeset of
*     that level's part of pass 3 (ck 0: part 3, with the odd trim at mid code; ck 1: part 2, with
*     the even and error trims at mid code, which sink into the other slicers only): the trimmed
*     thresholds, as in pass 2 but the secant steps start from pass 2's gains (-D gain_*, pgain_*),
*     all its points ops. An operating point that fails (in pass 2 or 4) ends the run at once with
*     exit 1 (before, the pass went on through its 12 secant steps, each a failing op: tt sample 7's
*     first ck 1 try ran 14 of them), so a trimmed pass's retry starts after one failed op.
*   5 resettle (the retry of a trimmed pass that fails in any way, benches/offset.sh): a 60 ns
*     transient at the codes found from that level's loop end state (its wrnodev lines as .ic, uic);
*     wrnodev writes every node, and pass 4 runs once more from that node set (the same DC figures:
*     only Newton's start differs). tt sample 7 at ck 1 (os 90, odd trim 13): Newton diverges from
*     the loop's node set (a NaN at its first step) and from the settling pass's at any os code but
*     64 (66, 68, 80, 89, 91 tried); the part's end state is 15 ns after its last code step, and m
*     still moves by some 20 uV over the next 100 ns (self-heating); from pass 5's node set it
*     converges, trimmed odd 1.380 mV (1.380 after 300 ns as well); the failures record.
* The clock is a pair of static sources through 25 ohm a leg, at one level a run.
* Retry (benches/offset.sh): a pass whose transient stops with "timestep too small" runs once more,
* whole, with -D offset_robust=1: a largest step of 20 ps in place of 100 or 300 ps, and the sparse solver in
* place of KLU (another step sequence and another solver). A pass that fails again, or fails
* otherwise, fails the run: no figure comes from a failed transient. (tt sample 3: a NaN in the
* self-heating of lvl_dac's reference HBT at 8.53 ns of pass 1, as vb came up; tt samples 2 and 3: the
* same HBT in pass 3 just after a change of clock level, with the 4 pF below; the failures record.)
* Transient readings against DC (tt, sample 1, os 64 -> 65, at the preamplifier's outputs): 5 uV at
* 2 ns, 10 uV at 4 ns, 3 uV at 20 ns (self-heating tail), against 377 uV a code step of m: the
* loop's decisions are those of DC except within a few percent of an LSB of a tie. Pass 3 prints its
* own readings after the loop (loop_tran_*: |m| over pass 2's gain at mid codes, an estimate) next to
* pass 4's DC figures.
* Where a sample's CPU goes (tt samples 1 and 2, ngspice-45, one core each; the failures record,
* "Offset bench: CPU a sample"): each run parses the netlist for about 5.5 s; each DC Newton iteration
* from a node set costs some 100 ms (ngspice clears every .nodeset line's matrix row against every
* node at each of an operating point's first iterations: about 2 s an operating point), a transient
* iteration 10 to 14 ms, each resume 0.5 to 0.9 s: ngspice re-evaluates each temper expression of the
* kit's HBT models (tf) at every resume, and each is an altermod that runs CKTtemp on the whole circuit
* (tt sample 1's loop part 1 with tf at its 27 C value, a scratch copy of the kit for diagnosis only,
* took 10.4 s against 17.5 s for the same iterations and time points; rusage, the failures record,
* "the loop's stops"). So a stop that changes no code is merged into the next one, and the even and
* error trims share their windows. Large time steps after a code step (0.3 ns and
* up) lose the time step to a NaN within some 30 ns, so the loop stays a transient at small steps. Nor
* can a step be a DC point: a code step from the DC point before (in one dc sweep) diverges at once,
* and each resume of a paused dc sweep costs about 0.8 s and 9 iterations by itself (the failures
* record, "the loop's steps as DC points").
* Models and standard cells: signoff's header and netlist.
* vdd and vddl: the corner's, from signoff's header (benches/offset.sh includes it first)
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
* clock: static, 25 ohm a leg, ck_p low (the even and error masters track); pass 2 and 4 at
* -D offset_ck=1 and pass 3 between its jobs alter it to ck_p high (the odd master tracks)
vckp ckp_e 0 {vdd-0.3}
vckn ckn_e 0 {vdd}
rckp ckp_e ck_p 25
rckn ckn_e ck_n 25
* 4 pF a leg with the 25 ohm, a 100 ps time constant: no DC effect (the edge the clock had when
* pass 3 still changed the clock level; no run changes it now)
cckp ck_p 0 4p
cckn ck_n 0 4p
* CTLE codes 36 / 36 (rs = 4, cs = 4), fixed
vc1r0 c1r0s 0 0
vc1r1 c1r1s 0 0
vc1r2 c1r2s 0 {vddl}
vc1c0 c1c0s 0 0
vc1c1 c1c1s 0 0
vc1c2 c1c2s 0 {vddl}
vc2r0 c2r0s 0 0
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
* the corner's supplies (the sources' values: signoff's header's vdd and vddl), for the ramps and the code pins
let vdd_v = @vcc[dc]
let vddl_v = @vddl[dc]
* KLU, every pass (the sparse solver on the retry): with a .nodeset KLU refuses one on a node that
* only voltage sources touch (the pad source's common mode cmi), so benches/offset.sh leaves that
* node out of the node sets (its value is set by ecm alone). KLU against the sparse solver on tt
* sample 15's loop pass: the same codes and readings to six digits, 110 s against 165 s
if $offset_robust = 0
  option klu
end
* the transients' largest step: 100 ps for the settling passes (1), 300 ps for the loop (pass 3: tt
* samples 1 and 2 gave the same codes as at 100 ps, the readings within 2 uV at the pads, in 70 % of
* the CPU; over 30 samples one decision 0.5 uV from a tie at the pads came out the other way, sample
* 28's odd trim 12 for 13, the failures record) and for the resettling pass (5: its codes are those
* of the loop's end state, no step; tt samples 7, 14 and 17 gave the same trimmed odd figure to the
* last digit printed as at 100 ps; sample 17: 252 time points against 646, 12.3 against 22.7 CPU s);
* 20 ps for every pass on the retry (-D offset_robust=1, see the header)
set tmx = 100p
set tmxl = 300p
if $offset_robust = 1
  set tmx = 20p
  set tmxl = 20p
end
* the clock's two static levels, from the sources' values: ck_p low (ck_lo on ck_p, ck_hi on ck_n)
* or high (swapped)
let ck_lo = @vckp[dc]
let ck_hi = @vckn[dc]
let ckp_end = ck_lo
let ckn_end = ck_hi
if $offset_ck = 1
  let ckp_end = ck_hi
  let ckn_end = ck_lo
end
if $offset_pass = 1
  * ---- pass 1: settle from ramped supplies (uic), mid codes, static clocks at level offset_ck ----
  alter @vcc[pwl] = [ 0 0 1e-9 $&vdd_v ]
  alter @vddl[pwl] = [ 0 0 1e-9 $&vddl_v ]
  alter @iref[pwl] = [ 0 0 1e-9 100e-6 ]
  alter @vckp[pwl] = [ 0 0 1e-9 $&ckp_end ]
  alter @vckn[pwl] = [ 0 0 1e-9 $&ckn_end ]
  alter @vc1r2[pwl] = [ 0 0 1e-9 $&vddl_v ]
  alter @vc1c2[pwl] = [ 0 0 1e-9 $&vddl_v ]
  alter @vc2r2[pwl] = [ 0 0 1e-9 $&vddl_v ]
  alter @vc2c2[pwl] = [ 0 0 1e-9 $&vddl_v ]
  alter @vos6[pwl] = [ 0 0 1e-9 $&vddl_v ]
  alter @vte5[pwl] = [ 0 0 1e-9 $&vddl_v ]
  alter @vto5[pwl] = [ 0 0 1e-9 $&vddl_v ]
  alter @vtx5[pwl] = [ 0 0 1e-9 $&vddl_v ]
  save v(xdfe.ite_p) v(xdfe.ite_n) v(vcc) v(os6) v(vb) v(ck_p) v(ck_n)
  stop when time = 20n
  tran 10p 21n 0 $tmx uic
  let n = length(time)
  let vcc_end = v(vcc)[n-1]
  let os6_end = v(os6)[n-1]
  let vb_end = v(vb)[n-1]
  let ck_end = v(ck_p)[n-1] - v(ck_n)[n-1]
  echo "settle_vcc = $&vcc_end"
  echo "settle_os6 = $&os6_end"
  echo "settle_vb = $&vb_end"
  echo "settle_ck = $&ck_end"
  if $offset_ck = 1
    wrnodev offset_settle_ck1.ic
  else
    wrnodev offset_settle_ck0.ic
  end
  echo "DONE"
  quit
end
* ---- DC thresholds of the slicers whose masters track at level offset_ck: the pretrim (pass 2, or
* pass 3 with -D pretrim=1 before its loop part) and the trimmed pass (4); pass 5, the trimmed
* pass's resettling transient, sets the same codes ----
if $offset_pass > 3
  * Newton's method from the loop's node set, or a clear failure: no gmin or source stepping and no
  * transient op (optran's step 0 deselects it: an op that does not converge by Newton fails, and the
  * pass ends there; before, a 1 ps transient op gave it a state that voided the pass only later, tt
  * sample 17 at ck 1 two such ops, 75 against 46 CPU s for the first try; tt sample 7's ck 1 node set:
  * a NaN in an HBT's self-heating at Newton's first step, then 6 minutes of homotopies that failed;
  * from pass 5's node set it converges, the header)
  optran 1 0 0 0 1e-12 0
  * the codes found (from -D)
  let cset = $code_os
  let k = 0
  foreach bt 0 1 2 3 4 5 6
    let bit = floor(cset / 2^k) - 2 * floor(cset / 2^(k+1))
    let vv = bit * vddl_v
    alter vos$bt dc = $&vv
    let k = k + 1
  end
  let cset = $code_trime
  let k = 0
  foreach bt 0 1 2 3 4 5
    let bit = floor(cset / 2^k) - 2 * floor(cset / 2^(k+1))
    let vv = bit * vddl_v
    alter vte$bt dc = $&vv
    let k = k + 1
  end
  let cset = $code_trimo
  let k = 0
  foreach bt 0 1 2 3 4 5
    let bit = floor(cset / 2^k) - 2 * floor(cset / 2^(k+1))
    let vv = bit * vddl_v
    alter vto$bt dc = $&vv
    let k = k + 1
  end
  let cset = $code_trimx
  let k = 0
  foreach bt 0 1 2 3 4 5
    let bit = floor(cset / 2^k) - 2 * floor(cset / 2^(k+1))
    let vv = bit * vddl_v
    alter vtx$bt dc = $&vv
    let k = k + 1
  end
end
alter vckp dc = $&ckp_end
alter vckn dc = $&ckn_end
if $offset_pass = 5
  * ---- pass 5: 60 ns at the codes found from the loop's end state (its .ic lines, uic), at this
  * level; wrnodev writes every node for pass 4's second try ----
  save v(xdfe.xslo.mp) v(xdfe.xslo.mn) v(xdfe.xsle.mp) v(xdfe.xsle.mn)
  tran 10p 60n 0 $tmxl uic
  let n = length(time)
  let tend = time[n-1]
  if tend < 59.9e-9
    echo "ERROR: the resettling transient stopped at $&tend s"
    quit 1
  end
  echo "resettle_end_s = $&tend"
  if $offset_ck = 1
    wrnodev offset_resettle_ck1.ic
  else
    wrnodev offset_resettle_ck0.ic
  end
  echo "DONE"
  quit
end
let dcm = 0
if $offset_pass = 2
  let dcm = 2
end
if $offset_pass = 4
  let dcm = 4
end
if $offset_pass = 3
  if $pretrim = 1
    let dcm = 2
  end
end
if dcm > 0
  * slot a: the even slicer (ck 0) or the odd slicer (ck 1); slot b: the error slicer (ck 0 only).
  * stage 1: pads at -delta, 2: +delta, 3: 0 (the gains), 4: secant steps of slot a, then of slot b;
  * the pretrim (dcm 2) takes stages 1 to 3 from one DC sweep
  let dlt = 0.002
  let nslot = 2
  if $offset_ck = 1
    let nslot = 1
  end
  let stage = 1
  let slot = 1
  let xv = 0 - dlt
  if dcm = 4
    * the gains of pass 2 (from -D) start the secant steps: pads at 0 first
    let stage = 3
    let xv = 0
    let ga = $gain_even
    let gb = $gain_err
    let gpa = $pgain_even
    let gpb = $pgain_err
    if $offset_ck = 1
      let ga = $gain_odd
      let gb = $gain_odd
      let gpa = $pgain_odd
      let gpb = $pgain_odd
    end
  end
  let xq = 0
  let rq = 0
  let it = 0
  let nops = 0
  let fin = 0
  let tha = 0
  let thb = 0
  let ita = 0
  let itb = 0
  let swept = 0
  if dcm = 2
    * stages 1 to 3 in one DC sweep of the pads: -delta (Newton from the node set, as an op), 0 and
    * +delta (each from the point before)
    dc vin -0.002 0.002 0.002
    let ta = v(xdfe.xsle.mp) - v(xdfe.xsle.mn)
    let tb = v(xdfe.xslx.mp) - v(xdfe.xslx.mn)
    let ua = v(xdfe.ite_p) - v(xdfe.ite_n)
    let ub = v(xdfe.itx_p) - v(xdfe.itx_n)
    if $offset_ck = 1
      let ta = v(xdfe.xslo.mp) - v(xdfe.xslo.mn)
      let ua = v(xdfe.ito_p) - v(xdfe.ito_n)
    end
    let sw = v(sip) - v(cmi)
    let nswp = length(sw)
    if nswp <> 3
      echo "ERROR: the gains' DC sweep gave $&nswp points, not 3"
      quit 1
    end
    let swm = abs(sw[0] + dlt) + abs(sw[1]) + abs(sw[2] - dlt)
    if swm > 1e-9
      echo "ERROR: the gains' DC sweep is not at -delta, 0, +delta"
      quit 1
    end
    let q = ta[0]
    set sra1 = "$&q"
    let q = ta[1]
    set sra0 = "$&q"
    let q = ta[2]
    set sra2 = "$&q"
    let q = tb[0]
    set srb1 = "$&q"
    let q = tb[1]
    set srb0 = "$&q"
    let q = tb[2]
    set srb2 = "$&q"
    let q = ua[0]
    set spa1 = "$&q"
    let q = ua[1]
    set spa0 = "$&q"
    let q = ua[2]
    set spa2 = "$&q"
    let q = ub[0]
    set spb1 = "$&q"
    let q = ub[1]
    set spb0 = "$&q"
    let q = ub[2]
    set spb2 = "$&q"
    destroy all
    setplot const
    let ra1 = $sra1
    let ra2 = $sra2
    let ra = $sra0
    let rb1 = $srb1
    let rb2 = $srb2
    let rb = $srb0
    let pa1 = $spa1
    let pa2 = $spa2
    let pa = $spa0
    let pb1 = $spb1
    let pb2 = $spb2
    let pb = $spb0
    let stage = 3
    let xv = 0
    let swept = 1
    let nops = 2
  end
  while fin = 0
    if swept = 0
      alter vin dc = $&xv
      * an operating point that fails ends the pass at once (its retry, benches/offset.sh, starts
      * elsewhere): after a failed op the plot holds no node vector, so opok keeps const's 0
      let opok = 0
      op
      let opok = length(v(xdfe.xsle.mp))
      if opok < 1
        echo "ERROR: no operating point with the pads at $&xv V (slot $&slot, stage $&stage)"
        quit 1
      end
      let ta = v(xdfe.xsle.mp) - v(xdfe.xsle.mn)
      let tb = v(xdfe.xslx.mp) - v(xdfe.xslx.mn)
      let ua = v(xdfe.ite_p) - v(xdfe.ite_n)
      let ub = v(xdfe.itx_p) - v(xdfe.itx_n)
      if $offset_ck = 1
        let ta = v(xdfe.xslo.mp) - v(xdfe.xslo.mn)
        let ua = v(xdfe.ito_p) - v(xdfe.ito_n)
      end
      set sta = "$&ta"
      set stb = "$&tb"
      set sua = "$&ua"
      set sub = "$&ub"
      destroy all
      setplot const
      let ra = $sta
      let rb = $stb
      let pa = $sua
      let pb = $sub
    end
    let swept = 0
    let nops = nops + 1
    if stage = 4
      let r = ra
      if slot = 2
        let r = rb
      end
      let it = it + 1
      if abs(r - rq) < 1e-12
        echo "ERROR: slot $&slot: the master's difference did not move between secant steps"
        quit 1
      end
      let xn = xv - r * (xv - xq) / (r - rq)
      if abs(xn) > 0.4
        echo "ERROR: slot $&slot: the threshold lies beyond +-0.4 V at the pads (secant step to $&xn V)"
        quit 1
      end
      if it > 12
        echo "ERROR: slot $&slot: no threshold within 12 secant steps"
        quit 1
      end
      let xq = xv
      let rq = r
      let xv = xn
      if abs(xn - xq) < 5e-6
        if slot = 1
          let tha = xn
          let ita = it
        else
          let thb = xn
          let itb = it
        end
        let slot = slot + 1
        let it = 0
        if slot > nslot
          let fin = 1
        else
          * slot b from its own start: 0 and -m(0)/g
          let xq = 0
          let rq = rb0
          let xv = 0 - rb0 / gb
        end
      end
    end
    if stage = 3
      let ra0 = ra
      let rb0 = rb
      let pa0 = pa
      let pb0 = pb
      if dcm = 2
        let ga = (ra2 - ra1) / (2 * dlt)
        let gb = (rb2 - rb1) / (2 * dlt)
        let gpa = (pa2 - pa1) / (2 * dlt)
        let gpb = (pb2 - pb1) / (2 * dlt)
      end
      * a master whose gain is not positive is wired the wrong way round (or stuck): no decision
      if ga < 0.005
        echo "ERROR: slot a: the master's gain from the pads is $&ga, not positive"
        quit 1
      end
      if nslot = 2
        if gb < 0.005
          echo "ERROR: slot b: the master's gain from the pads is $&gb, not positive"
          quit 1
        end
      end
      let stage = 4
      let xq = 0
      let rq = ra0
      let xv = 0 - ra0 / ga
    end
    if stage = 2
      let ra2 = ra
      let rb2 = rb
      let pa2 = pa
      let pb2 = pb
      let stage = 3
      let xv = 0
    end
    if stage = 1
      let ra1 = ra
      let rb1 = rb
      let pa1 = pa
      let pb1 = pb
      let stage = 2
      let xv = dlt
    end
  end
  let tha_mv = abs(tha) * 1000
  let thb_mv = abs(thb) * 1000
  let tha_s = tha * 1000
  let thb_s = thb * 1000
  let pra_mv = abs(pa0 / gpa) * 1000
  let prb_mv = abs(pb0 / gpb) * 1000
  echo "dc_ops = $&nops"
  if dcm = 2
    if $offset_ck = 1
      echo "gain_odd = $&ga"
      echo "pgain_odd = $&gpa"
      echo "pretrim_odd_mv = $&tha_mv"
      echo "pretrim_odd_signed_mv = $&tha_s"
      echo "pretrim_odd_steps = $&ita"
      echo "preamp_pretrim_odd_mv = $&pra_mv"
    else
      echo "gain_even = $&ga"
      echo "gain_err = $&gb"
      echo "pgain_even = $&gpa"
      echo "pgain_err = $&gpb"
      echo "pretrim_even_mv = $&tha_mv"
      echo "pretrim_err_mv = $&thb_mv"
      echo "pretrim_even_signed_mv = $&tha_s"
      echo "pretrim_err_signed_mv = $&thb_s"
      echo "pretrim_even_steps = $&ita"
      echo "pretrim_err_steps = $&itb"
      echo "preamp_pretrim_even_mv = $&pra_mv"
      echo "preamp_pretrim_err_mv = $&prb_mv"
    end
  else
    if $offset_ck = 1
      echo "trimmed_odd_mv = $&tha_mv"
      echo "trimmed_odd_signed_mv = $&tha_s"
      echo "preamp_trimmed_odd_mv = $&pra_mv"
    else
      echo "trimmed_even_mv = $&tha_mv"
      echo "trimmed_err_mv = $&thb_mv"
      echo "trimmed_even_signed_mv = $&tha_s"
      echo "trimmed_err_signed_mv = $&thb_s"
      echo "preamp_trimmed_even_mv = $&pra_mv"
      echo "preamp_trimmed_err_mv = $&prb_mv"
    end
  end
end
if $offset_pass = 3
  * ---- pass 3: one part of the offset loop on one transient at one clock level (-D loop_part) ----
  * the slicers' gains from the pads (the loop's margins and its own readings, loop_*): at this
  * run's level from its own pretrim above (-D pretrim=1), the others' from -D
  set gev = "$gain_even"
  set gov = "$gain_odd"
  set gxv = "$gain_err"
  if $pretrim = 1
    if $offset_ck = 1
      set gov = "$&ga"
    else
      set gev = "$&ga"
      set gxv = "$&gb"
    end
  end
  let part = $loop_part
  * the transient: a stop at each multiple of TS where a decision is read, set just before the resume
  * that reaches it (delete all, stop when time = k TS); at most NST steps; NSW steps, one resume,
  * after a change of os outside a window
  * (os_e, the midpoint: up to some 60 codes at once, whose self-heating tail moves m by 1 to 3 % of the
  * step over the first 20 ns: 8 steps, 24 ns, before the next decision)
  let ts = 3e-9
  let nst = 200
  let nsw = 8
  let tstop = (nst + 1) * ts
  set tstops = "$&tstop"
  save v(xdfe.xsle.mp) v(xdfe.xsle.mn) v(xdfe.xslo.mp) v(xdfe.xslo.mn) v(xdfe.xslx.mp) v(xdfe.xslx.mn)
  let nsim = 0
  let ncached = 0
  let nsteps = 0
  let os_e = 64
  let os_o = 64
  let os_pol = 0
  let os_flipped = 0
  let os_f = 64
  let c_e = 32
  let c_o = 32
  let c_x = 32
  let rails = 0
  let loopfail = 0
  let minmargin = 1
  let nwin = 64
  if part = 2
    let os_e = $code_os_even
    let os_pol = $os_pol
  end
  if part = 3
    let os_f = $code_os
  end
  * the codes on the circuit (the settling pass's node set is at mid codes)
  let ap_os = 64
  let ap_te = 32
  let ap_to = 32
  let ap_tx = 32
  * the clock held at this part's level (the settling pass's), the first step at mid codes (its
  * operating point from that pass's node set), then the part's os: os_e (part 2) or os (part 3),
  * NSW steps
  alter vckp dc = $&ckp_end
  alter vckn dc = $&ckn_end
  alter vin dc = 0
  * steps at unchanged codes are deferred (DEFER) and run in the next tran or resume, before a code
  * change or together with the next decision's step: a stop with no alter after it is no stop at
  * all, and each resume costs about 0.8 CPU s by itself (ngspice re-evaluates every temper
  * expression of the kit's HBT models at each resume, a CKTtemp of the whole circuit each); the
  * same times and the same alters as one stop a step, fewer stops. STARTED: the tran has run
  let started = 0
  let defer = 1
  let nsteps = 0
  let osnew = 64
  if part = 2
    let osnew = os_e
  end
  if part = 3
    let osnew = os_f
  end
  if osnew <> ap_os
    let tk = (nsteps + defer + 0) * ts
    if started = 0
      stop when time = $&tk
      tran 10p $tstops 0 $tmxl
      let started = 1
    else
      delete all
      stop when time = $&tk
      resume
    end
    let nsteps = nsteps + defer + 0
    let defer = 0
    let k = 0
    foreach bt 0 1 2 3 4 5 6
      let bit = floor(osnew / 2^k) - 2 * floor(osnew / 2^(k+1))
      let vv = bit * vddl_v
      alter vos$bt dc = $&vv
      let k = k + 1
    end
    let ap_os = osnew
    let defer = nsw
  end
  * the part's counter phases: part 1 os on the even slicer (1); part 2 os on the odd slicer from
  * os_e (2), then the odd trim (4); part 3 the even trim (3) and the error trim (5) side by side
  set jobs = ( 1 )
  if part = 2
    set jobs = ( 2 4 )
  end
  if part = 3
    * (the trims, jobs 3 and 5, run side by side below)
    set jobs = ( 0 )
  end
  let skip = 0
  foreach job $jobs
    if $job = 0
      let skip = 1
    end
    if skip = 0
      * rx_updn: STEP0 8 (os) or 4 (trims), mid code start (os_e for the odd phase), NREV 4, RAILN 4
      * (jobs 1, 2 and 4 one at a time; the trims of part 3 side by side below)
      let cache = vector(128) * 0
      let cmax = 63
      let step = 4
      let code = 32
      if $job < 3
        let cmax = 127
        let step = 8
        let code = 64
      end
      if $job = 2
        let code = os_e
      end
      let havel = 0
      let lastup = 0
      let rev = 0
      let railc = 0
      let railed = 0
      let settled = 0
      let win = 0
      while settled + railed = 0
        let win = win + 1
        if win > nwin
          echo "ERROR: counter $job not settled within $&nwin windows"
          quit 1
        end
        let ci = code
        if cache[ci] = 0
          * a new decision: the counter's code on the circuit, one step TS, m of its slicer; the
          * deferred steps run first when the code changes
          let chg = 0
          if $job < 3
            if code <> ap_os
              let chg = 1
            end
          end
          if $job = 4
            if code <> ap_to
              let chg = 1
            end
          end
          if chg = 1
            if defer > 0
              let tk = (nsteps + defer + 0) * ts
              if started = 0
                stop when time = $&tk
                tran 10p $tstops 0 $tmxl
                let started = 1
              else
                delete all
                stop when time = $&tk
                resume
              end
              let nsteps = nsteps + defer + 0
              let defer = 0
            end
          end
          let k = 0
          if $job < 3
            if code <> ap_os
              foreach bt 0 1 2 3 4 5 6
                let bit = floor(code / 2^k) - 2 * floor(code / 2^(k+1))
                let vv = bit * vddl_v
                alter vos$bt dc = $&vv
                let k = k + 1
              end
              let ap_os = code
            end
          end
          if $job = 4
            if code <> ap_to
              foreach bt 0 1 2 3 4 5
                let bit = floor(code / 2^k) - 2 * floor(code / 2^(k+1))
                let vv = bit * vddl_v
                alter vto$bt dc = $&vv
                let k = k + 1
              end
              let ap_to = code
            end
          end
          if nsteps + defer >= nst - 12
            echo "ERROR: the loop's part $&part needs more than $&nst steps"
            quit 1
          end
          let tk = (nsteps + defer + 1) * ts
          if started = 0
            stop when time = $&tk
            tran 10p $tstops 0 $tmxl
            let started = 1
          else
            delete all
            stop when time = $&tk
            resume
          end
          let nsteps = nsteps + defer + 1
          let defer = 0
          let nsim = nsim + 1
          let n = length(time)
          let a = v(xdfe.xsle.mp)[n-1] - v(xdfe.xsle.mn)[n-1]
          let gj = $gev
          if $job = 2
            let a = v(xdfe.xslo.mp)[n-1] - v(xdfe.xslo.mn)[n-1]
            let gj = $gov
          end
          if $job = 4
            let a = v(xdfe.xslo.mp)[n-1] - v(xdfe.xslo.mn)[n-1]
            let gj = $gov
          end
          * decision 1 at zero input (the master's mp above mn): the threshold is below zero;
          * m = 0 exactly is the window with as many ones as zeros
          let marg = abs(a / gj) * 1000
          if marg < minmargin
            let minmargin = marg
          end
          let cache[ci] = 2
          if a > 0
            let cache[ci] = 1
          end
          if a < 0
            let cache[ci] = -1
          end
        else
          let ncached = ncached + 1
        end
        * one window of rx_updn (the step the code moves by is the one before a halving)
        let dd = cache[ci]
        if dd = 2
          if step = 1
            let rev = rev + 1
            if rev >= 4
              let settled = 1
            end
          else
            let step = floor(step / 2)
          end
        else
          let up = 0
          if dd > 0
            let up = 1
          end
          if $job < 3
            if os_pol = 1
              let up = 1 - up
            end
          end
          let stp = step
          if havel = 1
            if up <> lastup
              if stp = 1
                let rev = rev + 1
                if rev >= 4
                  let settled = 1
                end
              else
                let step = floor(stp / 2)
              end
            end
          end
          let havel = 1
          let lastup = up
          if up = 1
            if code = cmax
              if railc <> 4
                let railc = railc + 1
              else
                let railed = 1
              end
            else
              let railc = 0
              let code = code + stp
              if code > cmax
                let code = cmax
              end
            end
          else
            if code = 0
              if railc <> 4
                let railc = railc + 1
              else
                let railed = 1
              end
            else
              let railc = 0
              let code = code - stp
              if code < 0
                let code = 0
              end
            end
          end
        end
        * the even os phase railed and not flipped yet: os_pol flips and os restarts at mid code
        if railed = 1
          if $job = 1
            if os_flipped = 0
              let os_pol = 1 - os_pol
              let os_flipped = 1
              let code = 64
              let step = 8
              let havel = 0
              let rev = 0
              let railc = 0
              let railed = 0
            end
          end
        end
      end
      if railed = 1
        let rails = rails + 1
        let loopfail = 1
      end
      * the code the counter ends at, on the circuit (after any deferred steps)
      if defer > 0
        let tk = (nsteps + defer + 0) * ts
        if started = 0
          stop when time = $&tk
          tran 10p $tstops 0 $tmxl
          let started = 1
        else
          delete all
          stop when time = $&tk
          resume
        end
        let nsteps = nsteps + defer + 0
        let defer = 0
      end
      let k = 0
      if $job < 3
        if code <> ap_os
          foreach bt 0 1 2 3 4 5 6
            let bit = floor(code / 2^k) - 2 * floor(code / 2^(k+1))
            let vv = bit * vddl_v
            alter vos$bt dc = $&vv
            let k = k + 1
          end
          let ap_os = code
        end
      end
      if $job = 4
        let c_o = code
        foreach bt 0 1 2 3 4 5
          let bit = floor(code / 2^k) - 2 * floor(code / 2^(k+1))
          let vv = bit * vddl_v
          alter vto$bt dc = $&vv
          let k = k + 1
        end
        let ap_to = code
      end
      if $job = 1
        let os_e = code
      end
      if $job = 2
        let os_o = code
        * the logic's load: os at the midpoint of the two phases' codes, before the trims
        let os_f = floor((os_e + os_o + 1) / 2)
        if railed = 1
          * a railed odd phase never settles: the logic's run ends there, os where it stands
          let os_f = os_o
        end
        let k = 0
        foreach bt 0 1 2 3 4 5 6
          let bit = floor(os_f / 2^k) - 2 * floor(os_f / 2^(k+1))
          let vv = bit * vddl_v
          alter vos$bt dc = $&vv
          let k = k + 1
        end
        let ap_os = os_f
        let defer = nsw
      end
      * a railed os phase ends the logic's run: no later phase
      if loopfail = 1
        if $job < 3
          let skip = 1
        end
      end
    end
  end
  * part 3: the even trim (counter 0, job 3) and the error trim (counter 1, job 5) side by side, as
  * the logic runs them: each window both counters take the decision at their own codes (each trim
  * DAC sinks into its own slicer only), one step TS for the two when either has no decision at its
  * code yet (a decision already taken at a code is not simulated again), then each moves as
  * rx_updn does (the single counter above, trims: STEP0 4, mid code start, NREV 4, RAILN 4); a
  * settled or railed counter holds its code while the other runs on
  if part = 3
    if $trims_run = 1
      let tcache0 = vector(64) * 0
      let code0 = 32
      let step0 = 4
      let havel0 = 0
      let lastup0 = 0
      let rev0 = 0
      let railc0 = 0
      let railed0 = 0
      let settled0 = 0
      let tdone0 = 0
      let tcache1 = vector(64) * 0
      let code1 = 32
      let step1 = 4
      let havel1 = 0
      let lastup1 = 0
      let rev1 = 0
      let railc1 = 0
      let railed1 = 0
      let settled1 = 0
      let tdone1 = 0
      let twin = 0
      while tdone0 + tdone1 < 2
        let twin = twin + 1
        if twin > nwin
          echo "ERROR: the trim counters not settled within $&nwin windows"
          quit 1
        end
        let need0 = 0
        let need1 = 0
        if tdone0 = 0
          if tcache0[code0] = 0
            let need0 = 1
          else
            let ncached = ncached + 1
          end
        end
        if tdone1 = 0
          if tcache1[code1] = 0
            let need1 = 1
          else
            let ncached = ncached + 1
          end
        end
        if need0 + need1 > 0
          * a new decision: both counters' codes on the circuit (the deferred steps first when one
          * changes), one step TS, m of the slicers whose counters need it
          let chg = 0
          if code0 <> ap_te
            let chg = 1
          end
          if code1 <> ap_tx
            let chg = 1
          end
          if chg = 1
            if defer > 0
              let tk = (nsteps + defer + 0) * ts
              if started = 0
                stop when time = $&tk
                tran 10p $tstops 0 $tmxl
                let started = 1
              else
                delete all
                stop when time = $&tk
                resume
              end
              let nsteps = nsteps + defer + 0
              let defer = 0
            end
          end
          if code0 <> ap_te
            let k = 0
            foreach bt 0 1 2 3 4 5
              let bit = floor(code0 / 2^k) - 2 * floor(code0 / 2^(k+1))
              let vv = bit * vddl_v
              alter vte$bt dc = $&vv
              let k = k + 1
            end
            let ap_te = code0
          end
          if code1 <> ap_tx
            let k = 0
            foreach bt 0 1 2 3 4 5
              let bit = floor(code1 / 2^k) - 2 * floor(code1 / 2^(k+1))
              let vv = bit * vddl_v
              alter vtx$bt dc = $&vv
              let k = k + 1
            end
            let ap_tx = code1
          end
          if nsteps + defer >= nst - 12
            echo "ERROR: the loop's part $&part needs more than $&nst steps"
            quit 1
          end
          let tk = (nsteps + defer + 1) * ts
          if started = 0
            stop when time = $&tk
            tran 10p $tstops 0 $tmxl
            let started = 1
          else
            delete all
            stop when time = $&tk
            resume
          end
          let nsteps = nsteps + defer + 1
          let defer = 0
          let nsim = nsim + 1
          let n = length(time)
          if need0 = 1
            let a = v(xdfe.xsle.mp)[n-1] - v(xdfe.xsle.mn)[n-1]
            let marg = abs(a / $gev) * 1000
            if marg < minmargin
              let minmargin = marg
            end
            let tcache0[code0] = 2
            if a > 0
              let tcache0[code0] = 1
            end
            if a < 0
              let tcache0[code0] = -1
            end
          end
          if need1 = 1
            let a = v(xdfe.xslx.mp)[n-1] - v(xdfe.xslx.mn)[n-1]
            let marg = abs(a / $gxv) * 1000
            if marg < minmargin
              let minmargin = marg
            end
            let tcache1[code1] = 2
            if a > 0
              let tcache1[code1] = 1
            end
            if a < 0
              let tcache1[code1] = -1
            end
          end
        end
        * one window of each running counter
        if tdone0 = 0
          let dd = tcache0[code0]
          if dd = 2
            if step0 = 1
              let rev0 = rev0 + 1
              if rev0 >= 4
                let settled0 = 1
              end
            else
              let step0 = floor(step0 / 2)
            end
          else
            let up = 0
            if dd > 0
              let up = 1
            end
            let stp = step0
            if havel0 = 1
              if up <> lastup0
                if stp = 1
                  let rev0 = rev0 + 1
                  if rev0 >= 4
                    let settled0 = 1
                  end
                else
                  let step0 = floor(stp / 2)
                end
              end
            end
            let havel0 = 1
            let lastup0 = up
            if up = 1
              if code0 = 63
                if railc0 <> 4
                  let railc0 = railc0 + 1
                else
                  let railed0 = 1
                end
              else
                let railc0 = 0
                let code0 = code0 + stp
                if code0 > 63
                  let code0 = 63
                end
              end
            else
              if code0 = 0
                if railc0 <> 4
                  let railc0 = railc0 + 1
                else
                  let railed0 = 1
                end
              else
                let railc0 = 0
                let code0 = code0 - stp
                if code0 < 0
                  let code0 = 0
                end
              end
            end
          end
          if settled0 + railed0 > 0
            let tdone0 = 1
            if railed0 = 1
              let rails = rails + 1
              let loopfail = 1
            end
          end
        end
        if tdone1 = 0
          let dd = tcache1[code1]
          if dd = 2
            if step1 = 1
              let rev1 = rev1 + 1
              if rev1 >= 4
                let settled1 = 1
              end
            else
              let step1 = floor(step1 / 2)
            end
          else
            let up = 0
            if dd > 0
              let up = 1
            end
            let stp = step1
            if havel1 = 1
              if up <> lastup1
                if stp = 1
                  let rev1 = rev1 + 1
                  if rev1 >= 4
                    let settled1 = 1
                  end
                else
                  let step1 = floor(stp / 2)
                end
              end
            end
            let havel1 = 1
            let lastup1 = up
            if up = 1
              if code1 = 63
                if railc1 <> 4
                  let railc1 = railc1 + 1
                else
                  let railed1 = 1
                end
              else
                let railc1 = 0
                let code1 = code1 + stp
                if code1 > 63
                  let code1 = 63
                end
              end
            else
              if code1 = 0
                if railc1 <> 4
                  let railc1 = railc1 + 1
                else
                  let railed1 = 1
                end
              else
                let railc1 = 0
                let code1 = code1 - stp
                if code1 < 0
                  let code1 = 0
                end
              end
            end
          end
          if settled1 + railed1 > 0
            let tdone1 = 1
            if railed1 = 1
              let rails = rails + 1
              let loopfail = 1
            end
          end
        end
      end
      * the codes the counters end at, on the circuit (the closing steps follow)
      let c_e = code0
      let c_x = code1
      if code0 <> ap_te
        let k = 0
        foreach bt 0 1 2 3 4 5
          let bit = floor(code0 / 2^k) - 2 * floor(code0 / 2^(k+1))
          let vv = bit * vddl_v
          alter vte$bt dc = $&vv
          let k = k + 1
        end
        let ap_te = code0
      end
      if code1 <> ap_tx
        let k = 0
        foreach bt 0 1 2 3 4 5
          let bit = floor(code1 / 2^k) - 2 * floor(code1 / 2^(k+1))
          let vv = bit * vddl_v
          alter vtx$bt dc = $&vv
          let k = k + 1
        end
        let ap_tx = code1
      end
    end
  end
  * parts 2 and 3: the codes found settle for five steps (one resume, with any deferred steps before
  * them), then every node is written for pass 4 at this level. Not part 1: its end state is no
  * pass's start (the trimmed pass at ck 0 starts from part 3's, which writes the same file)
  if part > 1
    let tk = (nsteps + defer + 5) * ts
    if started = 0
      stop when time = $&tk
      tran 10p $tstops 0 $tmxl
      let started = 1
    else
      delete all
      stop when time = $&tk
      resume
    end
    let nsteps = nsteps + defer + 5
    let defer = 0
    let n = length(time)
    let a = v(xdfe.xsle.mp)[n-1] - v(xdfe.xsle.mn)[n-1]
    let b = v(xdfe.xslx.mp)[n-1] - v(xdfe.xslx.mn)[n-1]
    let c = v(xdfe.xslo.mp)[n-1] - v(xdfe.xslo.mn)[n-1]
    let tr_e = abs(a / $gev) * 1000
    let tr_x = abs(b / $gxv) * 1000
    let tr_o = abs(c / $gov) * 1000
    if $offset_ck = 1
      wrnodev offset_loop_ck1.ic
    else
      wrnodev offset_loop_ck0.ic
    end
  end
  echo "loop_part = $&part"
  echo "loop_status = $&loopfail"
  echo "dac_rails = $&rails"
  echo "loop_steps_simulated = $&nsim"
  echo "loop_steps_cached = $&ncached"
  echo "loop_steps = $&nsteps"
  echo "loop_min_margin_mv = $&minmargin"
  if part = 1
    echo "code_os_even = $&os_e"
    echo "os_pol = $&os_pol"
    echo "os_flipped = $&os_flipped"
  end
  if part = 2
    echo "code_os_odd = $&os_o"
    echo "code_os = $&os_f"
    echo "code_trimo = $&c_o"
    echo "loop_tran_odd_mv = $&tr_o"
  end
  if part = 3
    echo "code_trime = $&c_e"
    echo "code_trimx = $&c_x"
    echo "loop_tran_even_mv = $&tr_e"
    echo "loop_tran_err_mv = $&tr_x"
  end
  echo "DONE"
  quit
end
echo "DONE"
quit
.endc
.end
