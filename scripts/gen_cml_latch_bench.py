"""Writes benches/blocks/cml_latch.sp, the bench of the CML latch (blocks/cml_latch.sp).

Two cml_div2 dividers (each two cml_latch, parents/cml_div2.sp): 5 GHz -> 2.5 GHz I/Q ->
1.25 GHz I/Q, each output loaded by its real next stage. Figures: frequencies, quadrature error,
clock-to-I delay, swings, supply currents, bias line, worst npn13G2 Vce (from 2 ns on).

usage: python3 scripts/gen_cml_latch_bench.py [OUT]
    run from the project's root; OUT defaults to benches/blocks/cml_latch.sp under the project's
    root, found from this script's own location.
The deck text is held below; the lines it shares with the other benches (model libraries,
supplies, bias line, clock, wire loads, echo lines) and the Vce lines of the 36 npn13G2 (four
latches) come from scripts/benchgen.py. The deck it writes says on its second line that it is
generated here: edit this file, not the deck.
"""
import os
import sys
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from benchgen import add_generated_line, out_path, write, vce_lines, cml_latch_devs
from benchgen import deck_libs, supplies, vb_reference, clock_25, wires, echoes


def stage(s, cycles, quarter):
    """ngspice lines of the divider stage with outputs di{s} / dq{s}: f_{s}_ghz from its period over
    cycles cycles from 3 ns, and quad_{s}_ps, how far Q's first rising crossing after I's lies from
    quarter (a quarter period) after it."""
    return f"""meas tran t{s}0 when di{s}=0 rise=1 td=3n
meas tran t{s}1 when di{s}=0 rise={cycles + 1} td=3n
let per_{s} = (t{s}1 - t{s}0)/{cycles}
let f_{s}_ghz = 1e-9/per_{s}
meas tran tq{s} when dq{s}=0 rise=1 td=$&t{s}0
let quad_{s}_ps = abs(tq{s} - t{s}0 - {quarter})*1e12"""


HEAD = f"""cml_latch bench: two cml_div2 (each two cml_latch), 5 GHz -> 2.5 GHz I/Q -> 1.25 GHz I/Q
* Clock: 5 GHz CML from a 50 ohm differential source (25 ohm each leg), level A: each leg
* from vcc down to vcc - 0.3 V (common mode vcc - 0.15 V), 20 ps edges.
* xa divides the 5 GHz clock; its I output clocks xb (the real next divider), its Q output
* clocks a cml_latch (as in the 1:2 tree); xb's I and Q each drive a cml_latch data input.
* Every net between blocks carries an estimated 10 fF wire load cw_*.
* vb: the conventions' stand-in for the bias block, 100 uA into a diode-connected npn13G2
* plus 0.25 V (1.04 V at tt, tracking Vbe at the other corners), through 1 kohm with 10 pF.
{deck_libs()}
.include ../../blocks/cml_latch.sp
.include ../../parents/cml_div2.sp

* supplies: one for each divider under test, one for the loads
{supplies("vcca", "vccb", "vccl")}

* tail bias
{vb_reference()}

* 5 GHz clock, 25 ohm each leg
{clock_25("ck", 0, "80p", "200p")}

* dividers under test
xa ck_p ck_n ia_p ia_n qa_p qa_n vb vcca 0 cml_div2
xb ia_p ia_n ib_p ib_n qb_p qb_n vb vccb 0 cml_div2

* loads: wire estimates and the next stages' real inputs
{wires("ia", "qa", "ib", "qb")}
xlqa d1p d1n qa_p qa_n o1p o1n vb vccl 0 cml_latch
vd1p d1p 0 {{vdd}}
vd1n d1n 0 {{vdd-0.3}}
xlib ib_p ib_n ck_p ck_n o2p o2n vb vccl 0 cml_latch
xlqb qb_p qb_n ck_p ck_n o3p o3n vb vccl 0 cml_latch

.control
set noaskquit
tran 0.5p 10n 0 1p
let dck = v(ck_p) - v(ck_n)
let dia = v(ia_p) - v(ia_n)
let dqa = v(qa_p) - v(qa_n)
let dib = v(ib_p) - v(ib_n)
let dqb = v(qb_p) - v(qb_n)
* 2.5 GHz stage: period over 10 cycles, quadrature from I's to Q's rising crossing
{stage("a", 10, "100p")}
* 1.25 GHz stage
{stage("b", 6, "200p")}
* clock to I delay of the first divider (ck 50 % crossing to I's crossing)
let tdk = ta0 - 150p
meas tran tck when dck=0 rise=1 td=$&tdk
let ck_to_i_ps = (ta0 - tck)*1e12
* swings, supply currents over whole periods
meas tran ia_max max v(ia_p) from=4n to=8n
meas tran ia_min min v(ia_p) from=4n to=8n
meas tran ib_max max v(ib_p) from=4n to=9.6n
meas tran ib_min min v(ib_p) from=4n to=9.6n
let swing_a_mv = (ia_max - ia_min)*1e3
let swing_b_mv = (ib_max - ib_min)*1e3
meas tran iavg_a avg i(vcca) from=2n to=10n
meas tran iavg_b avg i(vccb) from=2n to=10n
let idd_div_ma = -iavg_a*1e3
let idd_latch_ma = -iavg_a*0.5e3
let idd_div_b_ma = -iavg_b*1e3
meas tran vbv avg v(vb) from=2n to=10n
"""

TAIL = echoes("f_a_ghz", "quad_a_ps", "f_b_ghz", "quad_b_ps", "ck_to_i_ps", "swing_a_mv",
              "swing_b_mv", "idd_div_ma", "idd_latch_ma", "idd_div_b_ma", ("vb_v", "vbv"),
              "vce_min", "vce_max", "vce_tail_min") + "\n.endc\n.end\n"

# the four latches: (instance, its outputs q_p / q_n, its supply)
LATCHES = [("xa.xm", "ia_p", "ia_n", "vcca"), ("xa.xs", "qa_p", "qa_n", "vcca"),
           ("xb.xm", "ib_p", "ib_n", "vccb"), ("xb.xs", "qb_p", "qb_n", "vccb")]
devs = []
for inst, qp, qn, vcc in LATCHES:
    devs += cml_latch_devs(inst, qp, qn, vcc)
deck = HEAD + vce_lines(devs, " over the whole run") + "\n" + TAIL
write(out_path(sys.argv, "benches/blocks/cml_latch.sp"), add_generated_line(deck, __file__))
