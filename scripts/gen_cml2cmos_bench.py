"""Writes benches/blocks/cml2cmos.sp, the bench of the CML-to-CMOS converter (blocks/cml2cmos.sp).

Two instances: a 1.25 GHz clock converter and a 1.25 Gb/s PRBS7 data converter, each loaded by
the cells it drives in the slice; delays, duty cycle, bit errors, supply currents, worst Vce.

usage: python3 scripts/gen_cml2cmos_bench.py [OUT]
    run from the project's root; OUT defaults to benches/blocks/cml2cmos.sp under the project's
    root, found from this script's own location.
The PRBS7 and PWL helpers and the deck lines this bench shares with the others (model libraries,
supplies, bias stand-in, CML sources, loads, guarded measures, echo lines) are in
scripts/benchgen.py. The deck it writes says on its second line that it is generated here: edit
this file, not the deck.
"""
import os
import sys
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from benchgen import add_generated_line, out_path, write
from benchgen import deck_libs, supplies, vb_buffered, clock_375, data_375, cell_loads
from benchgen import guarded_meas, echoes
from benchgen import prbs7_feedback as prbs7, cml_data_pts, pwl_text, wrap_values

UI = 800e-12
T0 = 3e-9
NB = 127
bits = prbs7(NB)
# CML source: open-circuit voltage 0 (high) or -0.3 V (low) below the source's own vcc, 20 ps edges
p_pts, n_pts = cml_data_pts(bits, T0, UI)
tstop = T0 + NB * UI + 1.5e-9
# one clock period from tdk on: differential input rising (ta) and falling (tc) through zero, the
# output's rising (tb, te) and falling (td) crossings of vddl/2
ck_meas = guarded_meas(["ta", "tb", "tc", "td", "te"], [
    "meas tran ta when vdck=0 rise=1 td=$&tdk",
    "meas tran tb when v(ck)=$&lvl rise=1 td=$&ta",
    "meas tran tc when vdck=0 fall=1 td=$&ta",
    "meas tran td when v(ck)=$&lvl fall=1 td=$&tc",
    "meas tran te when v(ck)=$&lvl rise=1 td=$&td"])
# the data instance's first rising (ta, tb) and falling (tc, td) edge from tdk on, input and output
d_meas = guarded_meas(["ta", "tb", "tc", "td"], [
    "meas tran ta when vdd_=0 rise=1 td=$&tdk",
    "meas tran tb when v(dout)=$&lvl rise=1 td=$&ta",
    "meas tran tc when vdd_=0 fall=1 td=$&tdk",
    "meas tran td when v(dout)=$&lvl fall=1 td=$&tc"])


def delay_loop(step, meas, sums):
    """ngspice loop of 8 passes with tdk = 20 ns + k*step: the meas lines, then each term added to
    its sum (sums: (sum, term) pairs; each sum is set to 0 before the loop)."""
    lines = [f"let {v} = 0" for v, _ in sums]
    lines += ["let k = 0", "while k < 8", f"  let tdk = 20n + k*{step}", meas]
    lines += [f"  let {v} = {v} + ({t})" for v, t in sums]
    lines += ["  let k = k + 1", "end"]
    return "\n".join(lines)


deck = f"""cml2cmos bench: CML level A (375 ohm source, 20 ps edges) to 0..vddl CMOS, clock and PRBS7 data
* Two instances of the block, as used in the slice:
*   xck: the 1.25 GHz clock converter, loaded by what it drives: cmos_div4's ck input and nine
*        cmos_demux4 ck inputs (each of them one sg13g2_inv_1, the real input cell), plus 40 fF of
*        estimated wire for the clock net across the nine demultiplexers.
*   xd : a 1.25 Gb/s data converter (PRBS7, 127 bits), loaded by a cmos_demux4 d input (the D pin of
*        an sg13g2_dfrbpq_1, the real input flop) plus 15 fF of estimated wire.
* Sources: each CML side is the Thevenin equivalent of a cml_latch output: 375 ohm (its load
* resistor) from an open-circuit voltage of vcc (high) or vcc - 0.3 V (low), 20 ps linear edges,
* 10 fF of estimated wire at each input pin.
* vb: emulates the bias block (vb = Vbe of an npn13G2 at 100 uA + 0.25 V, so it follows
* temperature as the real line does), through 1 kohm with 10 pF to vss; the block itself leaves
* vb unconnected (its bias comes from vddl), so this only loads nothing.
*   xpu: a third instance whose vddl (vddl_pu) is held at 0 until 5 ns and ramps up by 6 ns, vcc
*        (its own vcc_pu) on from the start: its sinks are off until then, which is the state at power-up when
*        vcc leads vddl. Its level-shifted nodes must stay under vddl meanwhile.
* Figures: tpd_r_ps / tpd_f_ps (differential input zero crossing to out at vddl/2, clock
* instance, mean of 8 edges), duty_pct and dcd_pct (|t_high - t_low| / T, clock out), data
* instance delays, errors / bits (each data output bit at its centre against the PRBS7 sent),
* supply currents of each instance, worst npn13G2 Vce (the four emitter followers), lp_cm_v
* (level-shifted common mode), lp_max_v (highest lv PMOS gate, both instances, whole run),
* tail_vsd_min_v (the input pair's tail PMOS, clock instance, from 20 ns), lp_off_max_v (xpu's
* lp/ln while its vddl is 0, 0..5 ns) and lp_pu_max_v (xpu's lp/ln from 5 ns on).
{deck_libs(stdcell=True)}
.include ../../blocks/cml2cmos.sp

* supplies: one pair for each instance (currents measured apart), one for loads and sources
{supplies(("vcck", "vcc_ck"), "vddl_ck", "vcc_d", "vddl_d", "vddl_l", "vcc_s")}
vccpu vcc_pu 0 {{vdd}}
vddlpu vddl_pu 0 pwl(0 0 5n 0 6n {{vddl}})

* tail-bias emulation (bench only)
{vb_buffered()}

* 1.25 GHz CML clock: in_p high for the first half period after each rising edge
{clock_375("0.99n")}
xck ckp ckn ck vb vcc_ck vddl_ck 0 cml2cmos
* clock load: cmos_div4 ck input and nine cmos_demux4 ck inputs (one sg13g2_inv_1 each)
{cell_loads("lck", "lck", "ck", "sg13g2_inv_1", range(10))}
* estimated wire of the clock net
cw_ck ck 0 40f

* 1.25 Gb/s PRBS7 data, first bit boundary at {T0*1e9:g} ns
{data_375(pwl_text(p_pts), pwl_text(n_pts))}
xd dp dn dout vb vcc_d vddl_d 0 cml2cmos
* data load: the demultiplexer's input flop (D pin), clock held low, plus estimated wire
xld lq dlck dout vddl_l vddl_l 0 sg13g2_dfrbpq_1
vdlck dlck 0 0
cw_dout dout 0 15f

* power-up instance: the clock input, vddl late; one sg13g2_inv_1 as its load
xpu ckp ckn pout vb vcc_pu vddl_pu 0 cml2cmos
xlpu lpu pout vddl_l 0 sg13g2_inv_1

.control
set noaskquit
tran 5p {tstop*1e9:.4g}n
let lvl = mean(v(vddl_ck))/2
let vdck = v(ckp) - v(ckn)
let vdd_ = v(dp) - v(dn)
let nfail = 0

* clock instance: delays and duty over 8 periods from 20 ns
{delay_loop("800p", ck_meas, [("sr", "tb - ta"), ("sf", "td - tc"), ("sh", "td - tb"),
                              ("sp", "te - tb")])}
let tpd_r_ps = sr/8*1e12
let tpd_f_ps = sf/8*1e12
let duty_pct = sh/sp*100
let dcd_pct = abs(2*sh - sp)/sp*100
{echoes("tpd_r_ps", "tpd_f_ps", "duty_pct", "dcd_pct")}

* data instance: delay of 8 rising and 8 falling edges from 20 ns
{delay_loop("4n", d_meas, [("sr", "tb - ta"), ("sf", "td - tc")])}
let tpd_d_r_ps = sr/8*1e12
let tpd_d_f_ps = sf/8*1e12
{echoes("tpd_d_r_ps", "tpd_d_f_ps")}

* data check: each output bit at its centre (bit start + mean delay + UI/2)
compose expb values
{wrap_values(bits)}
let tsh = (tpd_d_r_ps + tpd_d_f_ps)/2*1e-12 + {UI/2:.4g}
let errors = 0
let k = 0
while k < {NB}
  let ts = {T0:.4g} + k*{UI:.4g} + tsh
  let vs = -10
  meas tran vs find v(dout) at=$&ts
  if vs < -5
    let nfail = nfail + 1
  end
  let got = vs gt lvl
  let errors = errors + abs(got - expb[k])
  let k = k + 1
end
let bits = {NB}
{echoes("errors", "bits")}

* supply currents, mean over 40 clock periods (32 ns of data)
let ivcc_ma = -1
meas tran ivcc avg i(vcck) from=20n to=52n
meas tran ivddl avg i(vddlck) from=20n to=52n
meas tran ivccd avg i(vccd) from=20n to=52n
meas tran ivddld avg i(vddld) from=20n to=52n
let ivcc_ma = -ivcc*1e3
let ivddl_ma = -ivddl*1e3
let ivcc_d_ma = -ivccd*1e3
let ivddl_d_ma = -ivddld*1e3
{echoes("ivcc_ma", "ivddl_ma", "ivcc_d_ma", "ivddl_d_ma")}

* npn13G2 Vce over the whole run, both instances (the emitter followers: the block's only npn13G2)
let v1 = v(vcc_ck) - v(xck.ep)
let v2 = v(vcc_ck) - v(xck.en)
let v3 = v(vcc_d) - v(xd.ep)
let v4 = v(vcc_d) - v(xd.en)
let vce_max_v = vecmax(v1)
let vce_min_v = vecmin(v1)
foreach vv v2 v3 v4
  let vmx = vecmax($vv)
  let vmn = vecmin($vv)
  if vmx > vce_max_v
    let vce_max_v = vmx
  end
  if vmn < vce_min_v
    let vce_min_v = vmn
  end
end
{echoes("vce_max_v", "vce_min_v")}
let lp_cm_v = mean(v(xck.lp))
* the lv PMOS gates (lp/ln) of both instances over the whole run
let lp_max_v = vecmax(v(xck.lp))
foreach vv v(xck.ln) v(xd.lp) v(xd.ln)
  let vmx = vecmax($vv)
  if vmx > lp_max_v
    let lp_max_v = vmx
  end
end
* the tail PMOS's source-drain voltage from 20 ns (clock instance)
let tvsd = v(vddl_ck) - v(xck.pt)
let tail_vsd_min_v = -1
meas tran tail_vsd_min_v min tvsd from=20n to=52n
* power-up instance: lp/ln while its vddl is 0, and after it is up
let lpa = -1
let lna = -1
let lpb = -1
let lnb = -1
meas tran lpa max v(xpu.lp) from=0 to=5n
meas tran lna max v(xpu.ln) from=0 to=5n
meas tran lpb max v(xpu.lp) from=5n to=52n
meas tran lnb max v(xpu.ln) from=5n to=52n
if lpa < 0 | lna < 0 | lpb < 0 | lnb < 0 | tail_vsd_min_v < 0
  let nfail = nfail + 1
end
let lp_off_max_v = lpa
if lna > lpa
  let lp_off_max_v = lna
end
let lp_pu_max_v = lpb
if lnb > lpb
  let lp_pu_max_v = lnb
end
{echoes("lp_cm_v", "lp_max_v", "tail_vsd_min_v", "lp_off_max_v", "lp_pu_max_v", ("meas_failures", "nfail"))}
.endc
.end
"""
write(out_path(sys.argv, "benches/blocks/cml2cmos.sp"), add_generated_line(deck, __file__))
