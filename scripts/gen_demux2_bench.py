"""Writes benches/blocks/cml_demux2.sp, the bench of the aligned CML 1:2 (parents/cml_demux2.sp).

usage: python3 scripts/gen_demux2_bench.py [OUT]   (default benches/blocks/cml_demux2.sp)
The PRBS7, PWL, shared deck-line and Vce helpers are in scripts/benchgen.py. The deck it writes
says on its second line that it is generated here; edit this file, not the deck.
"""
import os
import sys
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from benchgen import add_generated_line, out_path, vce_lines, cml_latch_devs as latch
from benchgen import prbs7_msb as prbs7, pwl_nrz as pwl
from benchgen import deck_libs, supplies, vb_reference, vb_filters, clock_25, wires, pwl_legs, echoes

NB = 130
bits = prbs7(NB)
T0 = -90e-12; UI = 200e-12
p = pwl(bits, T0, UI, 25e-12, '{vdd}', '{vdd-0.3}')
n = pwl(bits, T0, UI, 25e-12, '{vdd-0.3}', '{vdd}')
devs = []
for dm, ap, an, bp, bn, vcc in (('xd', 'a_p', 'a_n', 'b_p', 'b_n', 'vccd'), ('x2a', 'aa_p', 'aa_n', 'ab_p', 'ab_n', 'vcc2'), ('x2b', 'ba_p', 'ba_n', 'bb_p', 'bb_n', 'vcc2')):
    devs += latch(dm+'.xam', dm+'.am_p', dm+'.am_n', vcc) + latch(dm+'.xas', ap, an, vcc)
    devs += latch(dm+'.xbm', dm+'.bm_p', dm+'.bm_n', vcc) + latch(dm+'.xbs', dm+'.bs_p', dm+'.bs_n', vcc)
    devs += latch(dm+'.xbr', bp, bn, vcc)
vce = vce_lines(devs, " of the three demultiplexers")


def first_stage(s, k, ts):
    """ngspice lines checking output {s} of xd against bit k of pat at time ts (errors err_{s})."""
    return f"""  let k = {k}
  let ts = {ts}
  meas tran y{s} find d{s} at=$&ts
  let err_{s} = err_{s} + abs((y{s} gt 0) - pat[$&k])
  let n_{s} = n_{s} + 1"""


def second_stage(out, ts, k):
    """ngspice lines checking output d{out} of x2a / x2b against bit k of pat at time ts."""
    return f"""  let ts = {ts}
  meas tran y find d{out} at=$&ts
  let k = {k}
  let err_2 = err_2 + abs((y gt 0) - pat[$&k])"""


def launch(s, k, kk, te):
    """ngspice lines, where bit k differs from bit kk: the delay from the rising clock crossing after
    te to the crossing of output {s} of xd (its largest in dmax_{s})."""
    return f"""  let k = {k}
  let kk = {kk}
  if pat[$&k] ne pat[$&kk]
    let te = {te}
    let tc = 0
    meas tran tc when dck=0 rise=1 td=$&te
    let tq = 0
    meas tran tq when d{s}=0 cross=1 td=$&tc
    if tq le tc
      let fails = fails + 1
    end
    if tq - tc gt dmax_{s}
      let dmax_{s} = tq - tc
    end
  end"""


pat = ' '.join(str(b) for b in bits)
TEND = NB*0.2
deck = f"""cml_demux2 bench: 5 Gb/s PRBS7 into a 1:2 on 2.5 GHz, then each output 1:2 on 1.25 GHz
* Data: PRBS7 (x^7 + x^6 + 1, seed all ones) at 5 Gb/s, level A (each leg vcc / vcc - 0.3 V),
*   inline PWL through 300 ohm per leg, 25 ps edges; bit k centred at 10 ps + k * 200 ps.
* Clock: 2.5 GHz CML from a 50 ohm differential source (25 ohm each leg), level A, 20 ps
*   edges, rising crossings (ck_p going above ck_n) at 10 ps + m * 400 ps: xd's a takes the even
*   bits (at the rising edges), b the odd bits (at the falling edges); b is moved on at the next
*   rising edge (the aligned 1:2), so a and b change together after each rising edge.
* Second stage (the 1:2 tree's next level, and xd's real loads): x2a and x2b demultiplex a and b
*   on one 1.25 GHz clock (rising crossings at 235 ps + j * 800 ps, the middle of their bits); the
*   Q clock source is kept, loading nothing. Their outputs each drive a cml_latch data input (as the tree's next stage would) and
*   every net between blocks carries 10 fF of estimated wire.
* vb: 100 uA into a diode-connected npn13G2 plus 0.25 V (1.04 V at tt), 1 kohm with 10 pF; the
*   loads have their own copy.
{deck_libs()}
.include ../../blocks/cml_latch.sp
.include ../../parents/cml_demux2.sp

{supplies("vccd", "vcc2", "vccl")}
{vb_reference()}
{vb_filters("l")}

* data, 300 ohm each leg
{pwl_legs("d", p, n)}
{wires("d")}
* 2.5 GHz clock
{clock_25("ck", 0, "180p", "400p")}
* 1.25 GHz I and Q
{clock_25("ci", "225p", "380p", "800p", wire=False)}
{clock_25("cq", "425p", "380p", "800p", wire=False)}

* under test: 5 Gb/s -> 2 x 2.5 Gb/s
xd d_p d_n ck_p ck_n a_p a_n b_p b_n vb vccd 0 cml_demux2
{wires("a", "b")}
* under test: 2.5 Gb/s -> 2 x 1.25 Gb/s
x2a a_p a_n ci_p ci_n aa_p aa_n ab_p ab_n vb vcc2 0 cml_demux2
x2b b_p b_n ci_p ci_n ba_p ba_n bb_p bb_n vb vcc2 0 cml_demux2
"""
for o in ('aa', 'ab', 'ba', 'bb'):
    deck += f"{wires(o)}\nxl{o} {o}_p {o}_n ci_p ci_n l{o}_p l{o}_n vbl vccl 0 cml_latch\n"
deck += f"""
.control
set noaskquit
tran 0.5p {TEND+0.2:.1f}n 0 1p
let dck = v(ck_p) - v(ck_n)
let da = v(a_p) - v(a_n)
let db = v(b_p) - v(b_n)
let daa = v(aa_p) - v(aa_n)
let dab = v(ab_p) - v(ab_n)
let dba = v(ba_p) - v(ba_n)
let dbb = v(bb_p) - v(bb_n)
compose pat values {pat}
let err_a = 0
let err_b = 0
let err_2 = 0
let n_a = 0
let n_b = 0
let n_2 = 0
* first stage: a holds bit 2m from 10 ps + 400m ps (plus the latch delay) for 400 ps
let m = 2
while m < {NB//2 - 1}
{first_stage("a", "2*m", "10p + m*400p + 200p")}
{first_stage("b", "2*m + 1", "210p + m*400p + 400p")}
  let m = m + 1
end
* second stage: after ci's rising edge j, aa = bit 4j, ab = bit 4j-2, ba = bit 4j-1, bb = bit
* 4j-3; each output is sampled 400 ps after the rising edge that launches it
let j = 2
while j < {NB//4 - 1}
{second_stage("aa", "235p + j*800p + 400p", "4*j")}
{second_stage("ab", "635p + j*800p + 800p", "4*j + 2")}
{second_stage("ba", "235p + j*800p + 400p", "4*j - 1")}
{second_stage("bb", "635p + j*800p + 800p", "4*j + 1")}
  let n_2 = n_2 + 4
  let j = j + 1
end
let errors = err_a + err_b
let bits = n_a + n_b
let errors_2 = err_2
let bits_2 = n_2
* clock to output: the latest output crossing after the rising edge that launches it, over the run
let dmax_a = 0
let dmax_b = 0
let fails = 0
let m = 2
while m < {NB//2 - 1}
{launch("a", "2*m", "2*m - 2", "m*400p - 60p")}
{launch("b", "2*m + 1", "2*m - 1", "m*400p + 340p")}
  let m = m + 1
end
let ck_to_a_max_ps = dmax_a*1e12
let ck_to_b_max_ps = dmax_b*1e12
let meas_fails = fails
meas tran amax max v(a_p) from=3n to={TEND:.1f}n
meas tran amin min v(a_p) from=3n to={TEND:.1f}n
let swing_mv = (amax - amin)*1e3
meas tran i1 avg i(vccd) from=2n to={TEND:.1f}n
let idd_ma = -i1*1e3
meas tran i2 avg i(vcc2) from=2n to={TEND:.1f}n
let idd_2_ma = -i2*1e3
meas tran vbv avg v(vb) from=2n to={TEND:.1f}n
{vce}
{echoes("errors", "bits", "errors_2", "bits_2", "meas_fails", "ck_to_a_max_ps", "ck_to_b_max_ps",
        "swing_mv", "idd_ma", "idd_2_ma", ("vb_v", "vbv"), "vce_min", "vce_max", "vce_tail_min")}
.endc
.end
"""
with open(out_path(sys.argv, "benches/blocks/cml_demux2.sp"), "w") as f:
    f.write(add_generated_line(deck, __file__))
