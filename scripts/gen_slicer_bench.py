"""Writes benches/blocks/slicer.sp, the bench of the CML slicer (blocks/slicer.sp).

Three slicers at 5 GHz on PRBS7 data (+-100 mV, 10 mV, and at the error slicer's level), each
loaded by a real dfe_sum and a real cml_demux2; a fourth with its clock held low gives the DC
threshold against the trim currents. Figures: errors, clock-to-q, feedback settling, swings,
supply current, thresholds, gain and linearity, worst npn13G2 Vce (from 2 ns on).

usage: python3 scripts/gen_slicer_bench.py [OUT]
    run from the project's root; OUT defaults to benches/blocks/slicer.sp under the project's
    root, found from this script's own location.
The PRBS7, PWL and Vce helpers and the deck lines this bench shares with the others (model
libraries, supplies, bias line, clocks, data legs, wire loads, echo lines) are in
scripts/benchgen.py. The deck it writes says on its second line that it is generated here: edit
this file, not the deck.
"""
import os
import sys
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from benchgen import add_generated_line, out_path, write, vce_lines
from benchgen import prbs7_msb as prbs7, pwl_nrz as pwl
from benchgen import deck_libs, supplies, vb_reference, vb_filters, clock_25, wires, pwl_legs, echoes
NB = 130
bits = prbs7(NB)
UI = 200e-12; T0 = -90e-12          # bit k centred on the clock's rising crossing at 10 ps + k*200 ps
def legs(name, amp_mv, off_mv, cm='vdd-0.25'):
    # differential levels off +- amp/2 ... returns two PWL sources, 300 ohm each leg
    hi = (off_mv + amp_mv/2)/1e3; lo = (off_mv - amp_mv/2)/1e3
    p = pwl(bits, T0, UI, 25e-12, f'{{{cm}+{hi/2:.4f}}}', f'{{{cm}+{lo/2:.4f}}}')
    n = pwl(bits, T0, UI, 25e-12, f'{{{cm}-{hi/2:.4f}}}', f'{{{cm}-{lo/2:.4f}}}')
    return pwl_legs(name, p, n) + "\n"
pat = ' '.join(str(b) for b in bits)
deck = f"""slicer bench: three slicers at 5 GHz on PRBS7 data, trim and level, clock-to-q, loads
* Clock: 5 GHz CML from a 50 ohm differential source (25 ohm each leg), level A: each leg from
*   vcc down to vcc - 0.3 V, 20 ps edges; rising crossings (ck_p going above ck_n) at
*   10 ps + k * 200 ps.
* Data: PRBS7 (x^7 + x^6 + 1, seed all ones), 5 Gb/s (one bit a clock period: each slicer of
*   the half-rate DFE sees every other 10 Gb/s bit), inline PWL through 300 ohm per leg with
*   25 ps edges, common mode vcc - 0.25 V (the dfe_sum's output), each bit centred on a rising
*   clock crossing.
*   xs1: +-100 mV differential (+-50 mV per leg), trim at zero.
*   xs2: 10 mV differential (sensitivity), trim at zero.
*   xs3: the error slicer's level: it_p - it_n = +300 uA (threshold about +115 mV); data at
*   +90 mV (0) and +200 mV (1), a window that holds the threshold at every corner.
* Trim: ideal sinks stand in for trim_dac (30 uA each side at mid code) and lvl_dac.
* Loads, each slicer: the other path's real dfe_sum (its feedback pair, tail 1.5 mA from an
*   ideal sink standing in for tap_dac) and a real cml_demux2 (on a 2.5 GHz clock whose
*   crossings sit at the middle of q's bits), with 10 fF of wire on each q net.
* DC: a fourth slicer xdc with its clock held low (master tracking) gives the input-referred
*   threshold against it_p - it_n and the input pair's linearity.
* vb: 100 uA into a diode-connected npn13G2 plus 0.25 V (the conventions' 1.04 V at tt), through
*   1 kohm with 10 pF; the loads (dfe_sum, cml_demux2) have their own 1 kohm / 10 pF copy, vbl.
* The DC sweeps run before the transient (a DC sweep after it converged to a wrong state).
{deck_libs()}
.include ../../blocks/slicer.sp
.include ../../blocks/cml_latch.sp
.include ../../blocks/dfe_sum.sp
.include ../../parents/cml_demux2.sp

{supplies("vcc1", "vcc2", "vcc3", "vccl")}

{vb_reference()}
* each slicer has its own 1 kohm / 10 pF bias line
{vb_filters(1, 2, 3, 4)}
* the loads' own copy of the bias line
{vb_filters("l")}

* 5 GHz clock
{clock_25("ck", 0, "80p", "200p")}
* 2.5 GHz clock of the 1:2 loads, crossings at 140 ps + k * 200 ps
{clock_25("c2", "130p", "180p", "400p", wire=False)}

* data
{legs('d1', 200, 0)}{legs('d2', 10, 0)}{legs('d3', 110, 145)}
* trim / level sinks
it1p it1_p 0 30u
it1n it1_n 0 30u
it2p it2_p 0 30u
it2n it2_n 0 30u
it3p it3_p 0 330u
it3n it3_n 0 30u

* slicers under test
xs1 d1_p d1_n ck_p ck_n q1_p q1_n it1_p it1_n vb1 vcc1 0 slicer
xs2 d2_p d2_n ck_p ck_n q2_p q2_n it2_p it2_n vb2 vcc2 0 slicer
xs3 d3_p d3_n ck_p ck_n q3_p q3_n it3_p it3_n vb3 vcc3 0 slicer
"""
for k in (1, 2, 3):
    deck += f"""* loads of xs{k}
{wires(f"q{k}")}
xsum{k} sin_p sin_n q{k}_p q{k}_n so{k}_p so{k}_n itap{k} vbl vccl 0 dfe_sum
itap{k} itap{k} 0 1.5m
xdmx{k} q{k}_p q{k}_n c2_p c2_n a{k}_p a{k}_n b{k}_p b{k}_n vbl vccl 0 cml_demux2
"""
deck += f"""vsinp sin_p 0 {{vdd-0.25}}
vsinn sin_n 0 {{vdd-0.25}}

* DC threshold: clock held low (master tracks), vid swept
vdcp sdcp 0 {{vdd-0.25}}
* vid sets d_p - d_n symmetrically about vcc - 0.25 V (ideal bench sources)
vid vx 0 0
ecp xd_p sdcp vx 0 0.5
ecn xd_n sdcp vx 0 -0.5
vcdp ckdp 0 {{vdd-0.3}}
vcdn ckdn 0 {{vdd}}
itdp itd_p 0 30u
itdn itd_n 0 30u
xdc xd_p xd_n ckdp ckdn qd_p qd_n itd_p itd_n vb4 vccl 0 slicer
{wires("qd")}
"""

# (collector, emitter, is_tail) of the 18 npn13G2 of a slicer instance (node names of blocks/slicer.sp)
def sl_devs(inst, qp, qn, vcc):
    p = inst + '.'
    return [(vcc, p+'ckf_p', 0), (vcc, p+'ckf_n', 0), (p+'mn', p+'ei_p', 0), (p+'mp', p+'ei_n', 0),
            (p+'ei', p+'eri', 1), (p+'mn', p+'eh', 0), (p+'mp', p+'eh', 0), (p+'eh', p+'etm', 0),
            (p+'edd', p+'etm', 0), (vcc, p+'edd', 0), (p+'etm', p+'erm', 1),
            (qn, p+'es', 0), (qp, p+'es', 0), (qn, p+'ek', 0), (qp, p+'ek', 0),
            (p+'es', p+'ets', 0), (p+'ek', p+'ets', 0), (p+'ets', p+'ers', 1)]
devs = []
for k in (1, 2, 3):
    devs += sl_devs(f'xs{k}', f'q{k}_p', f'q{k}_n', f'vcc{k}')
vce = vce_lines(devs, " of xs1..xs3 over the run")



def threshold(th, *alters):
    """ngspice lines: the alter commands given, a DC sweep of vid on xdc, and the input-referred
    threshold th in mV kept in the string s_{th} (a failed meas leaves the preset 9 V: 9000 mV)."""
    return "\n".join([f"alter {a}" for a in alters] + [
        "dc vid -0.25 0.25 2m", "let vm = v(xdc.mp) - v(xdc.mn)", f"let {th} = 9",
        f"meas dc {th} when vm=0 cross=1", f"let x = {th}*1e3", f'set s_{th} = "$&x"'])


def ck_to_q(k):
    """ngspice lines: the delay from the clock crossing tc to the crossing of dq{k} (a failure if not
    after tc), its largest in c2q{k}max."""
    return f"""    let tq = 0
    meas tran tq when dq{k}=0 cross=1 td=$&tc
    let c2q = tq - tc
    if c2q le 0
      let fails = fails + 1
    end
    if c2q gt c2q{k}max
      let c2q{k}max = c2q
    end"""


ctl = f"""
.control
set noaskquit
* DC: threshold against it_p - it_n, master tracking (clock held low); a failed meas
* leaves the preset 9 V, printed as 9000 mV
dc vid -0.25 0.25 2m
let vm = v(xdc.mp) - v(xdc.mn)
let g = deriv(vm)
let th0 = 9
let g0 = 0
let gp = 0
let gm = 0
let vp = 0
meas dc th0 when vm=0 cross=1
meas dc g0 find g at=0
meas dc gp find g at=0.15
meas dc gm find g at=-0.15
meas dc vp find vm at=0.15
let x = th0*1e3
set s_th0 = "$&x"
let x = g0
set s_g0 = "$&x"
let x = 100*min(gp, gm)/g0
set s_lin = "$&x"
let x = 100*vp/(0.15*g0)
set s_compr = "$&x"
let x = th0
set s_th0v = "$&x"
{threshold("thp", "itdp dc=330u")}
{threshold("thm", "itdp dc=30u", "itdn dc=330u")}
let x = ($s_thp - $s_thm)/600
set s_slope = "$&x"
{threshold("tht", "itdp dc=60u", "itdn dc=0")}
{threshold("thx", "itdp dc=390u", "itdn dc=0")}
* transient
tran 0.5p {NB*0.2 + 0.2:.1f}n 0 1p
let dck = v(ck_p) - v(ck_n)
let dq1 = v(q1_p) - v(q1_n)
let dq2 = v(q2_p) - v(q2_n)
let dq3 = v(q3_p) - v(q3_n)
let so1 = v(so1_p) - v(so1_n)
let ssq = so1*so1
compose pat values {pat}
meas tran so_max max so1 from=3n to={NB*0.2:.1f}n
let thr = (0.9*so_max)^2
let err1 = 0
let err2 = 0
let err3 = 0
let nbits = 0
let ntr = 0
let c2q1max = 0
let c2q1sum = 0
let c2q1min = 1
let c2q2max = 0
let c2q3max = 0
let fbmax = 0
let fails = 0
let k = 5
while k < {NB-1}
  let ts = 10p + k*200p + 130p
  meas tran y1 find dq1 at=$&ts
  meas tran y2 find dq2 at=$&ts
  meas tran y3 find dq3 at=$&ts
  let err1 = err1 + abs((y1 gt 0) - pat[$&k])
  let err2 = err2 + abs((y2 gt 0) - pat[$&k])
  let err3 = err3 + abs((y3 gt 0) - pat[$&k])
  let nbits = nbits + 1
  if pat[$&k] ne pat[$&k - 1]
    let te = 10p + k*200p - 60p
    let tc = 0
    meas tran tc when dck=0 rise=1 td=$&te
{ck_to_q(1)}
    if c2q lt c2q1min
      let c2q1min = c2q
    end
    let c2q1sum = c2q1sum + c2q
    let ntr = ntr + 1
{ck_to_q(2)}
{ck_to_q(3)}
    let tz = 0
    meas tran tz when so1=0 cross=1 td=$&tc
    let t90 = 0
    meas tran t90 when ssq=thr rise=1 td=$&tz
    let fb = t90 - tc
    if t90 le tz
      let fails = fails + 1
    end
    if fb gt fbmax
      let fbmax = fb
    end
  end
  let k = k + 1
end
let errors = err1
let errors_10mv = err2
let errors_level = err3
let bits = nbits
let meas_fails = fails
let ck_to_q_max_ps = c2q1max*1e12
let ck_to_q_min_ps = c2q1min*1e12
let ck_to_q_avg_ps = c2q1sum/ntr*1e12
let ck_to_q_10mv_max_ps = c2q2max*1e12
let ck_to_q_level_max_ps = c2q3max*1e12
let fb_settle_ps = fbmax*1e12
let fb_step_mv = so_max*1e3
meas tran q1max max v(q1_p) from=3n to={NB*0.2:.1f}n
meas tran q1min min v(q1_p) from=3n to={NB*0.2:.1f}n
let swing_mv = (q1max - q1min)*1e3
meas tran mmax max v(xs1.mp) from=3n to={NB*0.2:.1f}n
meas tran mmin min v(xs1.mp) from=3n to={NB*0.2:.1f}n
let master_swing_mv = (mmax - mmin)*1e3
meas tran i1 avg i(vcc1) from=2n to={NB*0.2:.1f}n
let idd_ma = -i1*1e3 - 0.06
meas tran vbv avg v(vb1) from=2n to={NB*0.2:.1f}n
{vce}
{echoes("errors", "bits", "errors_10mv", "errors_level", "meas_fails", "ck_to_q_max_ps",
        "ck_to_q_min_ps", "ck_to_q_avg_ps", "ck_to_q_10mv_max_ps", "ck_to_q_level_max_ps",
        "fb_settle_ps", "fb_step_mv", "swing_mv", "master_swing_mv", "idd_ma", ("vb_v", "vbv"),
        "vce_min", "vce_max", "vce_tail_min")}
echo "th_zero_mv = $s_th0"
echo "th_p300_mv = $s_thp"
echo "th_m300_mv = $s_thm"
echo "th_trim60_mv = $s_tht"
echo "th_p360_mv = $s_thx"
echo "th_mv_per_ua = $s_slope"
echo "gain_track = $s_g0"
echo "lin_150_pct = $s_lin"
echo "compr_150_pct = $s_compr"
.endc
.end
"""
write(out_path(sys.argv, "benches/blocks/slicer.sp"), add_generated_line(deck + ctl, __file__))
