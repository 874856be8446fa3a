* offset bench: the three slicers' input-referred offsets before and after the offset loop (schematic, mismatch)
* One mismatch sample a run (signoff's samples at the row's corners; a run keeps its mismatch across
* alter). Every block from the pads to the three slicers, as the lane has them: bias, rx_term,
* ctle1, ctle2, ugbuf with os_dac at its outputs, and the dfe parent (both summers, the even, odd
* and error slicers, the tap DACs, the three trim DACs and the level DAC). Supplies: the corner's vdd
* and vddl (signoff's header; the ramps and the code pins take the sources' values).
*
* Thresholds: each slicer's decision is the state of its master latch when the clock edge comes, and
* the master tracks its input while its clock is low (the hold tail dumped, the input pair on the
* preamplifier's outputs it_p/it_n into the loads on mp/mn). So a slicer's threshold is the pad input
* at which its TRACKING master's nodes are equal (m = v(mp) - v(mn) = 0), with its clock held at the
* level where its master tracks: ck_p low for the even and error slicers, ck_p high for the odd
* slicer (its clock pins are swapped in the dfe). It is read by a servo on the pads (bench only: an
* integrator from m into a source in series with the pad source, 1 mA/V into 0.2 pF, about 2 ns with a
* master's gain of 0.1 from the pads): the pads where it holds m at 0, read over the slot's last 2 ns,
* after 300 ns for a trimmed threshold (the pads within 100 uV over the slot's last 50 ns, else the
* run fails) and 150 ns for a pretrim one (within 500 uV: a reported figure). Then the servo is held
* and the pads step 2 mV for 3 ns: the gains from the pads to the master (gain_*) and to the
* preamplifier's outputs (pgain_*). The preamplifier's threshold (its outputs crossing) is printed
* as well (preamp_*: from its difference at the master's threshold and its gain), for comparison
* only. This takes in the whole path (CTLE, buffer, summer, the preamplifier and the master's input
* pair and loads) at the CTLE code below. Not in it: the hold pair's and the slave's mismatch (they
* act after the edge, on the master's tracked difference), and noise.
* Why a servo on a transient and no DC point: at ss_cold 4 of 10 samples' DC points failed (gmin
* stepping failed), at ss_hot every DC point needed gmin stepping and took minutes, and a transient
* restarted from a written state (wrnodev, uic) failed at its first time point in 2 of 12 tries
* (ss_hot sample 1 at ck 1, "trouble with xbias.xq1"); each run here is one transient from power-up.
* Against DC where DC converges (tt sample 1, pretrim): 49.92 against 49.70 mV (even), -31.43 against
* -31.59 mV (error). The self-heating's slow tail sets the times: at zero input the preamplifier's
* output moved 4.2 mV between 20 ns and 1 us from power-up, 0.16 mV between 160 and 320 ns and 0.07 mV
* between 320 and 640 ns (tt sample 1); the failures record, "Offset bench: never run at the slow
* corners".
*
* The offset loop (rtl/rx_offset_loop.sv and its counters rtl/rx_updn.sv, with the transmitter idle
* and the tap at zero), on the decisions at zero input, in the logic's order: os on the even slicer
* (os_e), os on the odd slicer from os_e, os at the midpoint (os_e + os_o + 1) >> 1, then the three
* trims (the error slicer's level DAC at mid code, zero level). A window's decision is the sign of m
* at zero input with the slicer's clock at its tracking level: the loop's window of idle samples
* counts the same sign when noise is small against the offset, and dithers about the same code when
* it is not; m = 0 exactly is a window of as many ones as zeros. Each counter is rx_updn's: step
* STEP0 (8, os and trims alike) from mid code (the odd os phase from os_e); at a change of direction after a
* previous window a step above 1 halves and at step 1 the change is counted; in that same window the
* code moves by the step it had (the register's old value), clipped to the range; settled at the 4th
* count (NREV), after that window's move; at an end of the range and asked to go further it counts
* RAILN = 4 windows and the next one flags it railed, and a railed counter never settles (the
* logic's time-out and fail status: loop_status = 1). A rail in the even os phase, the first time,
* flips the os direction and restarts os from mid code, as the logic does. The three trims run
* side by side in the logic; each trim DAC sinks into its own slicer only, so the odd trim runs at
* ck 1 (run 2 below) and the even and error trims side by side at ck 0 (run 3: in each window both
* counters take their decisions, one step for the two). At each new decision the code sources are
* altered and the transient resumes for TS = 3 ns, and m of the counter's slicer is read at its end;
* after an os change outside a window (os_e, the midpoint) NSW = 8 steps. A decision already taken at
* a code in a phase is not simulated again. The stop of each resume is set just before it, and steps
* at unchanged codes run in the next resume: every resume costs about 0.8 CPU s by itself (ngspice
* re-evaluates each temper expression of the kit's HBT models at each resume, each a CKTtemp of the
* whole circuit). Transient readings against DC (tt, sample 1, os 64 -> 65, at the preamplifier's
* outputs): 5 uV at 2 ns, 10 uV at 4 ns, 3 uV at 20 ns (self-heating tail), against 377 uV a code step
* of m: the loop's decisions are those of DC except within a few percent of an LSB of a tie.
* Printed: pretrim_mv (the worst of the three |threshold| at mid codes) and trimmed_mv (the worst
* after the loop), in mV at the pads, loop_status, and each slicer's figures and final codes.
* CTLE code: the code the training leaves at this corner (-D ctle1, -D ctle2: benches/offset.sh takes them from
* the training on the model of this corner, py/ilink/modelstep.py), where the sequencer runs the offset loop again
* before LMS (rtl/rx_train_seq.sv) and where the slice then decides. The thresholds at the pads move with the CTLE
* code (the switched stages' own offsets, and their DC gain scaling what lies behind them), so the offsets are read
* there. The sequencer's first offset run, at the reset code 36 / 36, is not simulated: its codes are only the
* rerun's start, and the rerun (the same counters in the fine gear) settles where this loop, from mid codes in the
* coarse gear, settles. Runs 2 and 3 then read each slicer's threshold at 36 / 36 with the codes found held
* (reset_*: how far trims made at one of the two codes are off at the other; a reported figure).
* Pretrim: at mid codes, at the trained code.
* Codes are pins through 1 kohm from bench sources at 0 or vddl (set by alter).
* Run as a command bench (benches/offset.sh), three ngspice runs a sample on the same netlist (the
* same mismatch draw: signoff's header, its netlist, parents/dfe.sp, then this file), each one
* transient from power-up (uic from 0, supplies, reference and clock levels ramped over 1 ns) at one
* clock level, stopped at each step (-D offset_run, offset_ck, loop_part; the control section's
* header); no run changes the clock level. Largest step 300 ps throughout (larger steps after a code
* step lost the time step to a NaN within some 30 ns), 100 ps at most from 5 to 13 ns (vbrk); on the second
* try the trapezoidal rule (-D offset_robust=1), on the third 100 ps and the sparse solver (-D offset_robust=2).
* Retry (benches/offset.sh): a run whose transient stops with "timestep too small" runs once more,
* whole, with -D offset_robust=1 (the trapezoidal rule), and after a second such stop with
* -D offset_robust=2 (another step sequence and another solver). A run that fails a third time, or
* fails otherwise, fails the sample: no figure comes from a failed transient.
* Where a run's CPU goes: about 5.5 s to parse the netlist, a time point 10 to 14 ms, each resume 0.5
* to 0.9 s.
* Models and standard cells: signoff's header and netlist.
* vdd and vddl: the corner's, from signoff's header (benches/offset.sh includes it first)
vcc vcc 0 {vdd}
vddl vddl 0 {vddl}
iref vcc iref 100u
xbias iref vb vcm vcc vddl 0 bias
xterm pad_p pad_n vcm vcc 0 rx_term
* pad source: differential DC vin through 50 ohm a leg, common mode at vcm
ecm cmi 0 vcm 0 1
vin sip srv dc 0
* the threshold servo (bench only, on while a threshold is read; off otherwise: sen at 0): in series with vin, it
* moves the pads until the chosen tracking master's nodes are equal, an integrator (bsvi into csv, 1 mA/V
* into 0.2 pF: 0.2 ns / G, about 2 ns with a master's gain G of 0.1 from the pads; rsv only gives the node
* a DC path, a DC gain of 1e6), limited to +-0.6 V (a threshold is read within +-0.55 V: a railed sample's reaches
* 0.43 V at ss_hot); wa, wo, wx choose the even, odd or error master
bsrv srv cmi v = v(sen) * 0.6 * tanh(v(nsv) / 0.6)
* (wz, after a pretrim: the servo's own output in place of a master's, so that the pads return to 0 along
* an exponential, 4 ns at wz = 0.05, before the servo is switched off: a step of the pads by the
* threshold, up to some 0.13 V, lost the time step in the bias block at ss_hot)
bsvi nsv 0 i = 1e-3 * (v(wa) * (v(xdfe.xsle.mp) - v(xdfe.xsle.mn)) + v(wo) * (v(xdfe.xslo.mp) - v(xdfe.xslo.mn))
+ + v(wx) * (v(xdfe.xslx.mp) - v(xdfe.xslx.mn)) + v(wz) * (v(srv) - v(cmi)))
rsv nsv 0 1g
csv nsv 0 0.2p
vsen sen 0 dc 0
* bench only: corners every 100 ps from 5 to 13 ns (a pulse of 100 ps edges and 100 ps tops, 20 periods of
* 400 ps) into 1 Mohm, no load on the circuit: each corner is a breakpoint of the transient, so its step stays
* at 100 ps or less while vb comes up (5 to 10 ns), where lvl_dac's reference HBT met a NaN in the first tries
* of 23 of 270 runs at 85e20e2 (its steps 100 to 150 ps there). The earlier pulse of this bench had no width
* (pw 0) and set no breakpoints: its "10 ps over the first 20 ns" was never in effect (docs/failures.md,
* "Offset bench: the start's step")
vbrk brk 0 pulse(0 1m 5n 100p 100p 100p 400p 20)
rbrk brk 0 1meg
vwa wa 0 dc 0
vwo wo 0 dc 0
vwx wx 0 dc 0
vwz wz 0 dc 0
ein sin cmi sip cmi -1
rsp sip pad_p 50
rsn sin pad_n 50
* clock: static, 25 ohm a leg, ck_p low (the even and error masters track); at -D offset_ck=1 ck_p
* high (the odd master tracks)
vckp ckp_e 0 {vdd-0.3}
vckn ckn_e 0 {vdd}
rckp ckp_e ck_p 25
rckn ckn_e ck_n 25
* 4 pF a leg with the 25 ohm, a 100 ps time constant: no DC effect (no run changes the clock level)
cckp ck_p 0 4p
cckn ck_n 0 4p
* CTLE codes: the trained ones, -D ctle1 and -D ctle2 (rs + 8 cs; benches/offset.sh takes them from the training
* on the model at this corner), set by alter; the reset code 36 / 36 for the last reading (runs 2 and 3)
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
* os code and the three trim codes (7 bits each): a bench source a bit at 0 or vddl (set by
* alter), each through 1 kohm to its pin; mid-code 64 to start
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
vte5 te5s 0 0
rte5 te5s trime5 1k
vte6 te6s 0 {vddl}
rte6 te6s trime6 1k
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
vto5 to5s 0 0
rto5 to5s trimo5 1k
vto6 to6s 0 {vddl}
rto6 to6s trimo6 1k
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
vtx5 tx5s 0 0
rtx5 tx5s trimx5 1k
vtx6 tx6s 0 {vddl}
rtx6 tx6s trimx6 1k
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
+ tap0 tap1 tap2 tap3 tap4 tap5 trime0 trime1 trime2 trime3 trime4 trime5 trime6 trimo0 trimo1 trimo2 trimo3 trimo4 trimo5
+ trimo6 trimx0 trimx1 trimx2 trimx3 trimx4 trimx5 trimx6 lvl0 lvl1 lvl2 lvl3 lvl4 lvl5 vb vddl vcc 0 dfe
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
* the second try (-D offset_robust=1): trapezoidal integration, KLU, the first try's steps
if $offset_robust = 1
  option method=trap
end
* the corner's supplies (the sources' values: signoff's header's vdd and vddl), for the ramps and the code pins
let vdd_v = @vcc[dc]
let vddl_v = @vddl[dc]
* KLU, every run (the sparse solver on the third try, -D offset_robust=2). KLU against the sparse solver on tt sample 15's loop
* pass (an earlier form of this bench): the same codes and readings to six digits, 110 s against 165 s
if $offset_robust <> 2
  option klu
end
* the transient's largest step: 300 ps (the loop at 300 ps against 100 ps, an earlier form of this
* bench: tt samples 1 and 2 gave the same codes, the readings within 2 uV at the pads, in 70 % of the
* CPU; over 30 samples one decision 0.5 uV from a tie at the pads came out the other way, sample 28's
* odd trim 12 for 13, the failures record); 100 ps on the third try (-D offset_robust=2, see the header)
set tmxl = 300p
if $offset_robust = 2
  set tmxl = 100p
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
* ---- the run (-D offset_run = 1, 2 or 3; -D offset_ck its clock level, -D loop_part = offset_run): one
* transient from power-up (uic, every node at 0; the supplies, the reference current, the clock levels and
* the code pins at vddl ramped over 1 ns), stopped at each step ----
*   1 (ck 0): settle and soak (TSK) at mid codes; the pretrim thresholds of the even and error slicers
*     (the servo, below); the pads back at 0, soaked again (TRS); the even os phase (loop part 1)
*   2 (ck 1): the same with the odd slicer's pretrim; the odd os phase from os_e, os at the midpoint,
*     the odd trim (part 2); the odd slicer's trimmed threshold (the servo)
*   3 (ck 0): settle and soak at os (-D code_os) and mid trims; the even and error trims (part 3);
*     their trimmed thresholds (the servo)
let run = $offset_run
let os_start = 64
if run = 3
  let os_start = $code_os
end
let k = 0
foreach bt 0 1 2 3 4 5 6
  let bit = floor(os_start / 2^k) - 2 * floor(os_start / 2^(k+1))
  let vv = bit * vddl_v
  alter vos$bt pwl = [ 0 0 1e-9 $&vv ]
  let k = k + 1
end
* the code pins at vddl (the CTLE code's ones and the trims' mid-code bit) ramp with vddl, as the os bits
* above: with them at vddl from t = 0 lvl_dac's reference HBT lost the time step in the bias's start in 4 of
* 90 samples at ss_hot and ss_cold, both tries (7703b32); ramped, those ran through
* the CTLE codes (-D ctle1, -D ctle2: rs = code mod 8 on r0..r2, cs = code div 8 on c0..c2, LSB first)
let c1code = $ctle1
let c2code = $ctle2
if c1code < 0 | c1code > 63 | c2code < 0 | c2code > 63
  echo "ERROR: CTLE codes $&c1code / $&c2code outside 0..63"
  quit 1
end
let k = 0
foreach bt 0 1 2
  let vv = (floor(c1code / 2^k) - 2 * floor(c1code / 2^(k+1))) * vddl_v
  alter vc1r$bt pwl = [ 0 0 1e-9 $&vv ]
  let vv = (floor(c1code / 2^(k+3)) - 2 * floor(c1code / 2^(k+4))) * vddl_v
  alter vc1c$bt pwl = [ 0 0 1e-9 $&vv ]
  let vv = (floor(c2code / 2^k) - 2 * floor(c2code / 2^(k+1))) * vddl_v
  alter vc2r$bt pwl = [ 0 0 1e-9 $&vv ]
  let vv = (floor(c2code / 2^(k+3)) - 2 * floor(c2code / 2^(k+4))) * vddl_v
  alter vc2c$bt pwl = [ 0 0 1e-9 $&vv ]
  let k = k + 1
end
alter @vte6[pwl] = [ 0 0 1e-9 $&vddl_v ]
alter @vto6[pwl] = [ 0 0 1e-9 $&vddl_v ]
alter @vtx6[pwl] = [ 0 0 1e-9 $&vddl_v ]
alter @vcc[pwl] = [ 0 0 1e-9 $&vdd_v ]
alter @vddl[pwl] = [ 0 0 1e-9 $&vddl_v ]
alter @iref[pwl] = [ 0 0 1e-9 100e-6 ]
alter @vckp[pwl] = [ 0 0 1e-9 $&ckp_end ]
alter @vckn[pwl] = [ 0 0 1e-9 $&ckn_end ]
save v(xdfe.xsle.mp) v(xdfe.xsle.mn) v(xdfe.xslo.mp) v(xdfe.xslo.mn) v(xdfe.xslx.mp) v(xdfe.xslx.mn) v(xdfe.ite_p) v(xdfe.ite_n) v(xdfe.ito_p) v(xdfe.ito_n) v(xdfe.itx_p) v(xdfe.itx_n) v(sip) v(cmi) v(vcc) v(vb) v(ck_p) v(ck_n)
* TSK: the supplies and the bias settle (vb within 1 mV by 80 ns at tt) and the self-heating's slow tail
* with them (the preamplifier's output at zero input moved 4.2 mV between 20 ns and 1 us, 0.16 mV
* between 160 and 320 ns, 0.07 mV between 320 and 640 ns: tt sample 1); TRS: the soak after the
* pretrim's excursion of the pads
let tsk = 300e-9
let trs = 150e-9
stop when time = $&tsk
tran 10p 20u 0 $tmxl uic
let n = length(time)
let tnow = time[n-1]
if tnow < tsk * 0.9999
  echo "ERROR: the settling transient stopped at $&tnow s"
  quit 1
end
let vcc_end = v(vcc)[n-1]
let vb_end = v(vb)[n-1]
let ck_end = v(ck_p)[n-1] - v(ck_n)[n-1]
echo "settle_vcc = $&vcc_end"
echo "settle_vb = $&vb_end"
echo "settle_ck = $&ck_end"
* ---- the run's three phases, in order: 1 the pretrim thresholds at mid codes (runs 1 and 2) and a soak after
* them (TRS); 2 the loop's part; 3 the trimmed thresholds at the codes found (runs 2 and 3). One servo block
* reads the thresholds of phases 1 and 3 (dcm 2 and 4) ----
let ph = 0
while ph < 4
  let ph = ph + 1
  let dcm = 0
  if ph = 1
    if run < 3
      let dcm = 2
    end
  end
  if ph = 3
    if run > 1
      let dcm = 4
    end
  end
  if ph = 4
    if run > 1
      let dcm = 6
      * the reset code 36 / 36 (rs 4, cs 4: bit 2 of each field), the codes the loop found held: how far the
      * thresholds move from the trained code to the code the first offset run trims at
      foreach bt 0 1 2
        let vv = 0
        if $bt = 2
          let vv = vddl_v
        end
        alter vc1r$bt pwl = [ 0 0 1e-9 $&vv ]
        alter vc1c$bt pwl = [ 0 0 1e-9 $&vv ]
        alter vc2r$bt pwl = [ 0 0 1e-9 $&vv ]
        alter vc2c$bt pwl = [ 0 0 1e-9 $&vv ]
      end
    end
  end
  if dcm > 0
      * Slot a: the even slicer (ck 0) or the odd slicer (ck 1); slot b: the error slicer (ck 0 only). Each slot:
      * the servo on that slicer's master for TSV (its threshold: the pads where it holds the master's nodes
      * equal, read over the slot's last 2 ns; it must have settled, the pads within 100 uV over its last
      * 50 ns), then held (no current into csv) while vin adds 2 mV for 3 ns (the gains: master and
      * preamplifier, from the pads); vin back to 0 and the next slot's servo
      let nslot = 2
      if $offset_ck = 1
        let nslot = 1
      end
      * TSV: 150 ns a pretrim slot and 80 ns a reset-code one (reported figures, the latter after a step of the
      * CTLE code, not of the pads: the pads within 500 uV over its last 50 ns), 300 ns
      * a trimmed one (within 100 uV)
      let tsv = 300e-9
      let dtol = 100e-6
      if dcm = 2
        let tsv = 150e-9
        let dtol = 500e-6
      end
      if dcm = 6
        let tsv = 80e-9
        let dtol = 500e-6
      end
      let tgn = 3e-9
      let dgn = 0.002
      let tsl = tsv + tgn
      let n = length(time)
      let tsv0 = time[n-1]
      alter vin dc = 0
      alter vsen dc = 1
      alter vwa dc = 0
      alter vwo dc = 0
      alter vwx dc = 0
      if $offset_ck = 1
        alter vwo dc = 1
      else
        alter vwa dc = 1
      end
      let tha = 0
      let thb = 0
      let pra = 0
      let prb = 0
      let ga = 0
      let gb = 0
      let gpa = 0
      let gpb = 0
      let sla = 0
      let slb = 0
      let sl = 0
      while sl < nslot
        let sl = sl + 1
        let t0 = tsv0 + (sl - 1) * tsl
        let t1 = t0 + tsv
        let t2 = t1 + tgn
        * the servo's slot
        delete all
        stop when time = $&t1
        resume
        let n = length(time)
        let tnow = time[n-1]
        if tnow < t1 * 0.9999
          echo "ERROR: the servo's transient stopped at $&tnow s"
          quit 1
        end
        let vd = v(sip) - v(cmi)
        let mm = v(xdfe.xsle.mp) - v(xdfe.xsle.mn)
        let pp = v(xdfe.ite_p) - v(xdfe.ite_n)
        if $offset_ck = 1
          let mm = v(xdfe.xslo.mp) - v(xdfe.xslo.mn)
          let pp = v(xdfe.ito_p) - v(xdfe.ito_n)
        end
        if sl = 2
          let mm = v(xdfe.xslx.mp) - v(xdfe.xslx.mn)
          let pp = v(xdfe.itx_p) - v(xdfe.itx_n)
        end
        let ta = t1 - 2e-9
        let tb = t1 - 50e-9
        meas tran th avg vd from=$&ta to=$&t1
        meas tran pz avg pp from=$&ta to=$&t1
        meas tran vd5 find vd at=$&tb
        let drift = abs(vd[n-1] - vd5)
        if drift > dtol
          echo "ERROR: slot $&sl: the servo has not settled (the pads moved $&drift V over its last 50 ns)"
          quit 1
        end
        if abs(th) > 0.55
          echo "ERROR: slot $&sl: the threshold lies beyond +-0.55 V at the pads ($&th V)"
          quit 1
        end
        let m0 = mm[n-1]
        let p0 = pp[n-1]
        * held, and 2 mV more at the pads: the gains
        alter vwa dc = 0
        alter vwo dc = 0
        alter vwx dc = 0
        alter vin dc = $&dgn
        delete all
        stop when time = $&t2
        resume
        let n = length(time)
        let mm = v(xdfe.xsle.mp) - v(xdfe.xsle.mn)
        let pp = v(xdfe.ite_p) - v(xdfe.ite_n)
        if $offset_ck = 1
          let mm = v(xdfe.xslo.mp) - v(xdfe.xslo.mn)
          let pp = v(xdfe.ito_p) - v(xdfe.ito_n)
        end
        if sl = 2
          let mm = v(xdfe.xslx.mp) - v(xdfe.xslx.mn)
          let pp = v(xdfe.itx_p) - v(xdfe.itx_n)
        end
        let g = (mm[n-1] - m0) / dgn
        let gp = (pp[n-1] - p0) / dgn
        * a master whose gain is not positive is wired the wrong way round (or stuck): no decision
        if g < 0.005
          echo "ERROR: slot $&sl: the master's gain from the pads is $&g, not positive"
          quit 1
        end
        if gp < 0.005
          echo "ERROR: slot $&sl: the preamplifier's gain from the pads is $&gp, not positive"
          quit 1
        end
        * the preamplifier's threshold: where its outputs cross, from its difference at the master's
        * threshold and its gain (linear over that distance)
        let pth = th - pz / gp
        if sl = 1
          let tha = th
          let pra = pth
          let ga = g
          let gpa = gp
          let sla = drift
          alter vwx dc = 1
        else
          let thb = th
          let prb = pth
          let gb = g
          let gpb = gp
          let slb = drift
        end
        alter vin dc = 0
      end
      * after a pretrim the pads return to 0 along the servo's own exponential (40 ns, ten of its time
      * constants), then the servo is off, its switches open
      alter vwa dc = 0
      alter vwo dc = 0
      alter vwx dc = 0
      if dcm = 2
        alter vwz dc = 0.05
        let n = length(time)
        let tz = time[n-1] + 40e-9
        delete all
        stop when time = $&tz
        resume
        alter vwz dc = 0
      end
      alter vsen dc = 0
      let tha_mv = abs(tha) * 1000
      let thb_mv = abs(thb) * 1000
      let tha_s = tha * 1000
      let thb_s = thb * 1000
      let pra_mv = abs(pra) * 1000
      let prb_mv = abs(prb) * 1000
      let sla_uv = sla * 1e6
      let slb_uv = slb * 1e6
      if dcm = 2
        if $offset_ck = 1
          echo "gain_odd = $&ga"
          echo "pgain_odd = $&gpa"
          echo "pretrim_odd_mv = $&tha_mv"
          echo "pretrim_odd_signed_mv = $&tha_s"
          echo "pretrim_odd_settle_uv = $&sla_uv"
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
          echo "pretrim_even_settle_uv = $&sla_uv"
          echo "pretrim_err_settle_uv = $&slb_uv"
          echo "preamp_pretrim_even_mv = $&pra_mv"
          echo "preamp_pretrim_err_mv = $&prb_mv"
        end
      end
      if dcm = 6
        if $offset_ck = 1
          echo "reset_odd_signed_mv = $&tha_s"
          echo "reset_odd_settle_uv = $&sla_uv"
        else
          echo "reset_even_signed_mv = $&tha_s"
          echo "reset_err_signed_mv = $&thb_s"
          echo "reset_even_settle_uv = $&sla_uv"
          echo "reset_err_settle_uv = $&slb_uv"
        end
      end
      if dcm = 4
        if $offset_ck = 1
          echo "trimmed_odd_mv = $&tha_mv"
          echo "trimmed_odd_signed_mv = $&tha_s"
          echo "trimmed_odd_settle_uv = $&sla_uv"
          echo "preamp_trimmed_odd_mv = $&pra_mv"
        else
          echo "trimmed_even_mv = $&tha_mv"
          echo "trimmed_err_mv = $&thb_mv"
          echo "trimmed_even_signed_mv = $&tha_s"
          echo "trimmed_err_signed_mv = $&thb_s"
          echo "trimmed_even_settle_uv = $&sla_uv"
          echo "trimmed_err_settle_uv = $&slb_uv"
          echo "preamp_trimmed_even_mv = $&pra_mv"
          echo "preamp_trimmed_err_mv = $&prb_mv"
        end
      end
  end
  if dcm = 2
    let n = length(time)
    let tr = time[n-1] + trs
    delete all
    stop when time = $&tr
    resume
  end
  if ph = 2
    let n = length(time)
    let tl0 = time[n-1]
    * ---- one part of the offset loop (-D loop_part) ----
    * the slicers' gains from the pads (the loop's margins and its own readings, loop_*): the pretrim
    * thresholds (runs 1 and 2), from -D
    set gev = "$gain_even"
    set gov = "$gain_odd"
    set gxv = "$gain_err"
    let part = $loop_part
    * the transient: a stop at each multiple of TS where a decision is read, set just before the resume
    * that reaches it (delete all, stop when time = k TS); at most NST steps; NSW steps, one resume,
    * after a change of os outside a window
    * (os_e, the midpoint: up to some 60 codes at once, whose self-heating tail moves m by 1 to 3 % of the
    * step over the first 20 ns: 8 steps, 24 ns, before the next decision)
    let ts = 3e-9
    let nst = 200
    let nsw = 8
    * (the run's transient has been going since power-up: every stop is at tl0 + k TS)
    let nsim = 0
    let ncached = 0
    let nsteps = 0
    let os_e = 64
    let os_o = 64
    let os_pol = 0
    let os_flipped = 0
    let os_f = 64
    let c_e = 64
    let c_o = 64
    let c_x = 64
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
    * the codes on the circuit (the run's start: mid codes, os at code_os in run 3)
    let ap_os = os_start
    let ap_te = 64
    let ap_to = 64
    let ap_tx = 64
    * the clock held at this part's level (the run's), then the part's os: os_e (part 2; none when the
    * run started there), NSW steps
    alter vckp dc = $&ckp_end
    alter vckn dc = $&ckn_end
    alter vin dc = 0
    * steps at unchanged codes are deferred (DEFER) and run in the next tran or resume, before a code
    * change or together with the next decision's step: a stop with no alter after it is no stop at
    * all, and each resume costs about 0.8 CPU s by itself (ngspice re-evaluates every temper
    * expression of the kit's HBT models at each resume, a CKTtemp of the whole circuit each); the
    * same times and the same alters as one stop a step, fewer stops. STARTED: the tran has run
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
      let tk = tl0 + (nsteps + defer + 0) * ts
      delete all
      stop when time = $&tk
      resume
      let nsteps = nsteps + defer + 0
      let defer = 0
      let k = 0
      foreach bt 0 1 2 3 4 5 6
        let bit = floor(osnew / 2^k) - 2 * floor(osnew / 2^(k+1))
        let vv = bit * vddl_v
        alter vos$bt pwl = [ 0 0 1e-9 $&vv ]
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
        * rx_updn: STEP0 8, mid code 64 start (os_e for the odd phase), NREV 4, RAILN 4
        * (jobs 1, 2 and 4 one at a time; the trims of part 3 side by side below)
        let cache = vector(128) * 0
        let cmax = 127
        let step = 8
        let code = 64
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
                let tk = tl0 + (nsteps + defer + 0) * ts
                delete all
                stop when time = $&tk
                resume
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
                  alter vos$bt pwl = [ 0 0 1e-9 $&vv ]
                  let k = k + 1
                end
                let ap_os = code
              end
            end
            if $job = 4
              if code <> ap_to
                foreach bt 0 1 2 3 4 5 6
                  let bit = floor(code / 2^k) - 2 * floor(code / 2^(k+1))
                  let vv = bit * vddl_v
                  alter vto$bt pwl = [ 0 0 1e-9 $&vv ]
                  let k = k + 1
                end
                let ap_to = code
              end
            end
            if nsteps + defer >= nst - 12
              echo "ERROR: the loop's part $&part needs more than $&nst steps"
              quit 1
            end
            let tk = tl0 + (nsteps + defer + 1) * ts
            delete all
            stop when time = $&tk
            resume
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
          let tk = tl0 + (nsteps + defer + 0) * ts
          delete all
          stop when time = $&tk
          resume
          let nsteps = nsteps + defer + 0
          let defer = 0
        end
        let k = 0
        if $job < 3
          if code <> ap_os
            foreach bt 0 1 2 3 4 5 6
              let bit = floor(code / 2^k) - 2 * floor(code / 2^(k+1))
              let vv = bit * vddl_v
              alter vos$bt pwl = [ 0 0 1e-9 $&vv ]
              let k = k + 1
            end
            let ap_os = code
          end
        end
        if $job = 4
          let c_o = code
          foreach bt 0 1 2 3 4 5 6
            let bit = floor(code / 2^k) - 2 * floor(code / 2^(k+1))
            let vv = bit * vddl_v
            alter vto$bt pwl = [ 0 0 1e-9 $&vv ]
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
            alter vos$bt pwl = [ 0 0 1e-9 $&vv ]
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
    * rx_updn does (the single counter above: STEP0 8, mid code 64 start, NREV 4, RAILN 4); a
    * settled or railed counter holds its code while the other runs on
    if part = 3
      if $trims_run = 1
        let tcache0 = vector(128) * 0
        let code0 = 64
        let step0 = 8
        let havel0 = 0
        let lastup0 = 0
        let rev0 = 0
        let railc0 = 0
        let railed0 = 0
        let settled0 = 0
        let tdone0 = 0
        let tcache1 = vector(128) * 0
        let code1 = 64
        let step1 = 8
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
                let tk = tl0 + (nsteps + defer + 0) * ts
                delete all
                stop when time = $&tk
                resume
                let nsteps = nsteps + defer + 0
                let defer = 0
              end
            end
            if code0 <> ap_te
              let k = 0
              foreach bt 0 1 2 3 4 5 6
                let bit = floor(code0 / 2^k) - 2 * floor(code0 / 2^(k+1))
                let vv = bit * vddl_v
                alter vte$bt pwl = [ 0 0 1e-9 $&vv ]
                let k = k + 1
              end
              let ap_te = code0
            end
            if code1 <> ap_tx
              let k = 0
              foreach bt 0 1 2 3 4 5 6
                let bit = floor(code1 / 2^k) - 2 * floor(code1 / 2^(k+1))
                let vv = bit * vddl_v
                alter vtx$bt pwl = [ 0 0 1e-9 $&vv ]
                let k = k + 1
              end
              let ap_tx = code1
            end
            if nsteps + defer >= nst - 12
              echo "ERROR: the loop's part $&part needs more than $&nst steps"
              quit 1
            end
            let tk = tl0 + (nsteps + defer + 1) * ts
            delete all
            stop when time = $&tk
            resume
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
                if code0 = 127
                  if railc0 <> 4
                    let railc0 = railc0 + 1
                  else
                    let railed0 = 1
                  end
                else
                  let railc0 = 0
                  let code0 = code0 + stp
                  if code0 > 127
                    let code0 = 127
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
                if code1 = 127
                  if railc1 <> 4
                    let railc1 = railc1 + 1
                  else
                    let railed1 = 1
                  end
                else
                  let railc1 = 0
                  let code1 = code1 + stp
                  if code1 > 127
                    let code1 = 127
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
          foreach bt 0 1 2 3 4 5 6
            let bit = floor(code0 / 2^k) - 2 * floor(code0 / 2^(k+1))
            let vv = bit * vddl_v
            alter vte$bt pwl = [ 0 0 1e-9 $&vv ]
            let k = k + 1
          end
          let ap_te = code0
        end
        if code1 <> ap_tx
          let k = 0
          foreach bt 0 1 2 3 4 5 6
            let bit = floor(code1 / 2^k) - 2 * floor(code1 / 2^(k+1))
            let vv = bit * vddl_v
            alter vtx$bt pwl = [ 0 0 1e-9 $&vv ]
            let k = k + 1
          end
          let ap_tx = code1
        end
      end
    end
    * parts 2 and 3: the codes found settle for five steps (one resume, with any deferred steps before
    * them) before the trimmed thresholds
    if part > 1
      let tk = tl0 + (nsteps + defer + 5) * ts
      delete all
      stop when time = $&tk
      resume
      let nsteps = nsteps + defer + 5
      let defer = 0
      let n = length(time)
      let a = v(xdfe.xsle.mp)[n-1] - v(xdfe.xsle.mn)[n-1]
      let b = v(xdfe.xslx.mp)[n-1] - v(xdfe.xslx.mn)[n-1]
      let c = v(xdfe.xslo.mp)[n-1] - v(xdfe.xslo.mn)[n-1]
      let tr_e = abs(a / $gev) * 1000
      let tr_x = abs(b / $gxv) * 1000
      let tr_o = abs(c / $gov) * 1000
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
  end
end
echo "DONE"
quit
.endc
.end
