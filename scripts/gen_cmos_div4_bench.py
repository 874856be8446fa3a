"""Writes benches/blocks/cmos_div4.sp, the bench of the CMOS divide-by-4 (blocks/cmos_div4.sp).

A 1.25 GHz clock through cml2cmos; ck2 and ck4 are checked after every rising clock edge around
two reset releases; delays and supply currents.

usage: python3 scripts/gen_cmos_div4_bench.py [OUT]
    run from the project's root; OUT defaults to benches/blocks/cmos_div4.sp under the project's
    root, found from this script's own location.
The deck it writes says on its second line that it is generated here: edit this file, not the deck.
"""
import os
import sys
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from benchgen import add_generated_line, out_path, write
from benchgen import deck_libs, supplies, vb_buffered, clock_375, cell_loads, reset_chain, echoes
from benchgen import guarded_meas
UI = 800e-12
T0 = 1e-9
trel1 = T0 + 2 * UI + 0.65e-9
tass = T0 + 27 * UI + 0.65e-9
trel2 = T0 + 32 * UI + 0.65e-9
tstop = 36e-9
ns = lambda t: "%.5gn" % (t * 1e9)
# rst_n's source: low until trel1, low again from tass to trel2, 50 ps edges
rst_pwl = " ".join(["0 0", ns(trel1 - 25e-12), "0", ns(trel1 + 25e-12), "{vddl}",
                    ns(tass - 25e-12), "{vddl}", ns(tass + 25e-12), "0",
                    ns(trel2 - 25e-12), "0", ns(trel2 + 25e-12), "{vddl}"])


def edge_loop(n):
    """ngspice loop over 4 periods of ck{n}, one every 3.2 ns from 8 ns: the delays of its rising and
    falling edges after the rising ck edge before each (sums s{n}r, s{n}f) and its duty (sum n{n})."""
    meas = guarded_meas(["a", "b", "c", "d", "e"], [
        f"meas tran a when v(ck{n})=$&lvl rise=1 td=$&tdk",
        "let tdk = a - 0.79n",
        "meas tran b when v(ck)=$&lvl rise=1 td=$&tdk",
        f"meas tran c when v(ck{n})=$&lvl fall=1 td=$&a",
        "let tdk = c - 0.79n",
        "meas tran d when v(ck)=$&lvl rise=1 td=$&tdk",
        f"meas tran e when v(ck{n})=$&lvl rise=1 td=$&c"])
    return f"""let k = 0
while k < 4
  let tdk = 8n + k*3.2n
{meas}
  let s{n}r = s{n}r + (a - b)
  let s{n}f = s{n}f + (c - d)
  let n{n} = n{n} + (c - a)/(e - a)
  let k = k + 1
end"""

deck = f"""cmos_div4 bench: 1.25 GHz clock from cml2cmos, divide by 2 and 4, reset assert and release
* ck comes from a cml2cmos block driven by a CML clock (375 ohm sources, 20 ps edges, as from a
* cml_latch); that converter also carries the ck inputs of nine cmos_demux4 (one sg13g2_inv_1
* each) and 40 fF of estimated wire. ck2 carries 20 fF of estimated wire (the demultiplexers'
* ck2 pins load nothing); ck4 carries nine cmos_demux4 ck4 inputs (one sg13g2_buf_1 each), the
* logic's word-clock input (one sg13g2_inv_1) and 40 fF of estimated wire.
* rst_n: a 50 ohm PWL source (50 ps edges) through two sg13g2_inv_1; low until {ns(trel1)},
* low again from {ns(tass)} to {ns(trel2)}; each change comes about 0.4 ns after a rising ck edge.
* Check (errors, bits): ck2 and ck4 at (mean ck-to-ck2 delay + 0.4 ns) after every rising ck edge
* against the expected count:
* 0 while rst_n is low at the edge; after release the n-th edge gives (n - 2) mod 4 for n >= 2
* (synchronous release through two flops), ck2 = bit 0, ck4 = bit 1.
{deck_libs(stdcell=True)}
.include ../../blocks/cml2cmos.sp
.include ../../blocks/cmos_div4.sp

{supplies("vcc_s", "vcc_c", "vddl_c", "vddl_v", "vddl_l")}

* tail-bias emulation for the converter (bench only)
{vb_buffered()}

{clock_375(ns(T0 - 10e-12))}
xcc ckp ckn ck vb vcc_c vddl_c 0 cml2cmos
{cell_loads("l", "lk", "ck", "sg13g2_inv_1", range(9))}
* estimated wire of the clock net
cw_ck ck 0 40f

{reset_chain(rst_pwl)}

xdut ck rst_n ck2 ck4 vddl_v 0 cmos_div4
{cell_loads("m", "lm", "ck4", "sg13g2_buf_1", range(9))}
{cell_loads("m", "lm", "ck4", "sg13g2_inv_1", [9])}
* estimated wire of the ck4 and ck2 nets
cw_ck4 ck4 0 40f
cw_ck2 ck2 0 20f

.control
set noaskquit
tran 10p {ns(tstop)}
let lvl = mean(v(vddl_v))/2
let nfail = 0
* delays from a rising ck edge (vddl/2) to ck2 / ck4 edges, and duty, 8..24 ns
let s2r = 0
let s2f = 0
let s4r = 0
let s4f = 0
let n2 = 0
let n4 = 0
{edge_loop(4)}
{edge_loop(2)}
let tsamp = (s2r + s2f)/8 + 0.4n
let errors = 0
let nb = 0
let rel = 0
let tr_ = 1.1n
let go = 1
while go > 0
  let tdk = tr_ + 0.2n
  if tdk > {tstop - 1.0e-9:.4g}
    let go = 0
  else
    let tn = -1
    meas tran tn when v(ck)=$&lvl rise=1 td=$&tdk
    if tn < 0
      let nfail = nfail + 1
      let go = 0
    else
      let tr_ = tn
      let t1 = tr_ - 0.1n
      let t2 = tr_ + tsamp
      let vr = -10
      let v2 = -10
      let v4 = -10
      meas tran vr find v(rst_n) at=$&t1
      meas tran v2 find v(ck2) at=$&t2
      meas tran v4 find v(ck4) at=$&t2
      if vr < -5 | v2 < -5 | v4 < -5
        let nfail = nfail + 1
      end
      if vr gt lvl
        let rel = rel + 1
      else
        let rel = 0
      end
      let st = 0
      if rel > 2
        let st = rel - 2 - 4*floor((rel - 2)/4)
      end
      let e2 = floor(st - 2*floor(st/2) + 0.5)
      let e4 = floor(st/2)
      let g2 = v2 gt lvl
      let g4 = v4 gt lvl
      let errors = errors + abs(g2 - e2) + abs(g4 - e4)
      let nb = nb + 2
    end
  end
end
let bits = nb
{echoes("errors", "bits")}

let tck2_r_ps = s2r/4*1e12
let tck2_f_ps = s2f/4*1e12
let tck4_r_ps = s4r/4*1e12
let tck4_f_ps = s4f/4*1e12
let duty2_pct = n2/4*100
let duty4_pct = n4/4*100
{echoes("tck2_r_ps", "tck2_f_ps", "tck4_r_ps", "tck4_f_ps", "duty2_pct", "duty4_pct")}
* asynchronous assertion: rst_n falling (vddl/2) to both outputs below vddl/2
let ta = -1
let tz = -1
meas tran ta when v(rst_n)=$&lvl fall=1 td=5n
let tz2 = ta
let tz4 = ta
let h2 = -10
let h4 = -10
meas tran h2 find v(ck2) at=$&ta
meas tran h4 find v(ck4) at=$&ta
if h2 gt lvl
  meas tran tz2 when v(ck2)=$&lvl fall=1 td=$&ta
end
if h4 gt lvl
  meas tran tz4 when v(ck4)=$&lvl fall=1 td=$&ta
end
let tz = tz2
if tz4 > tz2
  let tz = tz4
end
let t_rst_ps = (tz - ta)*1e12
echo "t_rst_ps = $&t_rst_ps"
let ii = -1
meas tran ii avg i(vddlv) from=8n to=24n
let ivddl_ma = -ii*1e3
let ivcc_ma = 0
{echoes("ivddl_ma", "ivcc_ma", ("meas_failures", "nfail"))}
.endc
.end
"""
write(out_path(sys.argv, "benches/blocks/cmos_div4.sp"), add_generated_line(deck, __file__))
