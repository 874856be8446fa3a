"""Writes benches/blocks/cmos_demux4.sp, the bench of the CMOS 1:4 (blocks/cmos_demux4.sp).

A PRBS7 stream and a 1.25 GHz clock through cml2cmos and cmos_div4; every word is checked, then
the data phase is swept through the sampling edge for setup and hold.

usage: python3 scripts/gen_cmos_demux4_bench.py [OUT]
    run from the project's root; OUT defaults to benches/blocks/cmos_demux4.sp under the
    project's root, found from this script's own location.
The PRBS7 and PWL helpers and the deck lines this bench shares with the others (model libraries,
supplies, bias stand-in, CML sources, loads, reset chain, echo lines) are in scripts/benchgen.py.
The deck it writes says on its second line that it is generated here: edit this file, not the
deck.
"""
import os
import sys
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from benchgen import add_generated_line, out_path, write
from benchgen import prbs7_feedback as prbs7, cml_data_pts, wrap_values
from benchgen import deck_libs, supplies, vb_buffered, clock_375, data_375, cell_loads, reset_chain
from benchgen import echoes

UI = 800e-12
T0 = 4e-9
NB = 127
bits = prbs7(NB)
bits = bits[60:] + bits[:60]   # the same PRBS7 from another phase: transitions early on
tstop = T0 + NB * UI + 3.5e-9

def pwl_param(pts):
    items = ["{%.5gp+dph} %.6g" % (t * 1e12, v) if i else "0 %.6g" % v for i, (t, v) in enumerate(pts)]
    return "\n".join("+ " + " ".join(items[i:i + 5]) for i in range(0, len(items), 5))

p_pts, n_pts = cml_data_pts(bits, T0, UI)
# transitions among the first NW bits, for the window sweep
NW = 10
trk, trv = [], []
prev = 0
for k in range(NW):
    if bits[k] != prev and k >= 2:   # the CML clock starts at T0: skip the first edges
        trk.append(k); trv.append(bits[k])
    prev = bits[k]
tsweep = T0 + (NW + 1) * UI
pad = [0, 0, 0, 0] + bits + [bits[-1]] * 8   # the source holds its last bit

deck = f"""cmos_demux4 bench: 1:4 of a PRBS7 stream, clocks from cml2cmos and cmos_div4
* The real chain of the slice: a 1.25 GHz CML clock and a 1.25 Gb/s PRBS7 CML stream (375 ohm
* sources, 20 ps edges, as from a cml_latch) each go through a cml2cmos block; the clock drives
* cmos_div4 and the demultiplexer. The clock converter also carries the ck inputs of the eight
* other demultiplexers (one sg13g2_inv_1 each) and 40 fF of estimated wire; ck4 also carries the
* eight other demultiplexers' ck4 inputs (one sg13g2_buf_1 each), the logic's word-clock input
* (one sg13g2_inv_1) and 40 fF of estimated wire. Each q output drives 10 fF (logic inputs).
* rst_n comes from a 50 ohm PWL source (50 ps edge) through two sg13g2_inv_1.
* CML data bit k spans T0 + k*UI + dph .. T0 + (k+1)*UI + dph; the CML clock rises at
* T0 + (k+0.5)*UI, so with dph = 0 the data changes at the clock's falling edge and the bit
* centre is at its rising edge, where the demultiplexer samples.
* Part 1 (dph = 0): every q bit of every word after reset against the PRBS7 sent (errors, bits),
*   output timing after ck4, ck4's lag behind ck, demultiplexer supply current.
* Part 2: the data phase is swept in 10 ps steps so that d edges pass through the falling ck edge;
*   for each d edge: delta = (d edge at the d pin) - (rising ck edge at the ck pin), both at vddl/2.
*   setup_ps: earliest edge (largest lead) at which s0 fails to take the new bit with a
*   clock-to-Q within 110 % of nominal; hold_ps: latest edge at which s0 does not keep the old
*   bit cleanly (on the old side by 110 % of the nominal clock-to-Q and within 20 % of the rail
*   until 0.45 ns after the edge). Negative hold_ps: d may change that long BEFORE the edge. d must be stable from
*   setup_ps before to hold_ps after the rising edge of ck (at the block's pins).
{deck_libs(stdcell=True)}
.param dph=0
.include ../../blocks/cml2cmos.sp
.include ../../blocks/cmos_div4.sp
.include ../../blocks/cmos_demux4.sp

{supplies("vcc_s", "vcc_c", "vddl_c", "vddl_v", "vddl_x", "vddl_l")}

* tail-bias emulation for the converters (bench only)
{vb_buffered()}

* CML clock, rising at T0 + k*UI
{clock_375(f"{T0*1e9 + 0.39:.4g}n")}
xcc ckp ckn ck vb vcc_c vddl_c 0 cml2cmos
{cell_loads("l", "lk", "ck", "sg13g2_inv_1", range(8))}
* estimated wire of the clock net
cw_ck ck 0 40f

* CML PRBS7 data, shifted by dph
{data_375(pwl_param(p_pts), pwl_param(n_pts))}
xcd dp dn dx vb vcc_c vddl_c 0 cml2cmos
* estimated wire from the converter to the demultiplexer
cw_dx dx 0 15f

* reset: low until 2 ns
{reset_chain("0 0 2n 0 2.05n {vddl}")}

xdiv ck rst_n ck2 ck4 vddl_v 0 cmos_div4
* ck4 loads: eight other demultiplexers' ck4 inputs, the logic's input, wire
{cell_loads("m", "lm", "ck4", "sg13g2_buf_1", range(8))}
{cell_loads("m", "lm", "ck4", "sg13g2_inv_1", [8])}
* estimated wire of the ck4 net and of the ck2 net
cw_ck4 ck4 0 40f
cw_ck2 ck2 0 20f

xdut dx ck ck2 ck4 q0 q1 q2 q3 vddl_x 0 cmos_demux4
* the logic's inputs
cq0 q0 0 10f
cq1 q1 0 10f
cq2 q2 0 10f
cq3 q3 0 10f

.control
set noaskquit
* results kept across runs (const plot)
let nfail = 0
let errors = 0
let nbits = 0
let tq_min = 1
let tq_max = 0
let sck4 = 0
let nck4 = 0
let tcq_nom = 0
let setup_lo = 1
let hold_hi = -1
let dmin = 1
let dmax = -1
let nedge = 0
let lvl = 0.6
compose padb values
{wrap_values(pad)}
compose trk values {' '.join(map(str, trk))}
compose trv values {' '.join(map(str, trv))}

* ---------------- part 1: PRBS7, dph = 0 ----------------
tran 20p {tstop*1e9:.4g}n
let lvl = mean(v(vddl_x))/2
let tc = 10n
let go = 1
while go > 0
  let tcn = -1
  let tdk = tc + 0.2n
  if tdk > {tstop - 2.4e-9:.4g}
    let go = 0
  else
    meas tran tcn when v(ck4)=$&lvl rise=1 td=$&tdk
    if tcn < 0
      let nfail = nfail + 1
      let go = 0
    end
  end
  if go > 0
    let tc = tcn
    let tr_ = -1
    let tf_ = -1
    let tdk = tc - 0.79n
    meas tran tr_ when v(ck)=$&lvl rise=1 td=$&tdk
    let tf_ = tr_
    if tr_ < 0 | tr_ > tc
      let nfail = nfail + 1
    end
    let sck4 = sck4 + (tc - tr_)
    let nck4 = nck4 + 1
    * bit sampled at tf_ (rising ck): its CML centre is tf_ less the converter delay (about 0.27 ns)
    let kb = floor((tf_ - 0.27n - {T0:.4g})/{UI:.4g} - 0.5 + 0.5)
    let ts = tc + 1.6n
    let i = 0
    foreach qq q0 q1 q2 q3
      let vs = -10
      meas tran vs find v($qq) at=$&ts
      if vs < -5
        let nfail = nfail + 1
      end
      let got = vs gt lvl
      let idx = kb - 3 + i + 4
      let errors = errors + abs(got - padb[idx])
      let nbits = nbits + 1
      let tb4 = tc - 0.1n
      let vb4 = -10
      meas tran vb4 find v($qq) at=$&tb4
      let was = vb4 gt lvl
      if abs(was - got) > 0.5
        let tq = -1
        meas tran tq when v($qq)=$&lvl cross=1 td=$&tb4
        let dq = tq - tc
        if dq < tq_min
          let tq_min = dq
        end
        if dq > tq_max
          let tq_max = dq
        end
      end
      let i = i + 1
    end
  end
end
let tck4_ps = sck4/nck4*1e12
let tq_min_ps = tq_min*1e12
let tq_max_ps = tq_max*1e12
let bits = nbits
let words = nck4
{echoes("errors", "bits", "words", "tck4_ps", "tq_min_ps", "tq_max_ps")}
* nominal clock-to-Q of s0 (rising ck at the pin to s0 at vddl/2), mean of 8 ck periods with a d change
let scq = 0
let ncq = 0
let k = 0
while k < 8
  let tdk = 30n + k*2.4n
  let te = -1
  let tf_ = -1
  let tq = -1
  meas tran te when v(dx)=$&lvl cross=1 td=$&tdk
  meas tran tf_ when v(ck)=$&lvl rise=1 td=$&te
  meas tran tq when v(xdut.s0)=$&lvl cross=1 td=$&tf_
  if te < 0 | tf_ < 0 | tq < 0
    let nfail = nfail + 1
  else
    let scq = scq + (tq - tf_)
    let ncq = ncq + 1
  end
  let k = k + 1
end
let tcq_nom = scq/ncq
let tcq_s0_ps = tcq_nom*1e12
echo "tcq_s0_ps = $&tcq_s0_ps"
let dmx = -1
meas tran dmx avg i(vddlx) from=20n to={20 + 32*UI*1e9:.4g}n
let ivddl_ma = -dmx*1e3
let ivcc_ma = 0
{echoes("ivddl_ma", "ivcc_ma")}
destroy all

* ---------------- part 2: sampling window ----------------
* bisection: 5 runs for the setup side, then 5 for the hold side; every d edge of every run
* updates setup_lo / hold_hi, so the figures are measured deltas, not the search's steps
let s_lo = -600p
let s_hi = -330p
let h_lo = -480p
let h_hi = -250p
let j = 0
while j < 10
  if j < 5
    let ph = (s_lo + s_hi)/2
  else
    let ph = (h_lo + h_hi)/2
  end
  alterparam dph = $&ph
  reset
  tran 20p {tsweep*1e9:.4g}n
  let lvl = mean(v(vddl_x))/2
  let runa = 1
  let runb = 1
  let m = 0
  while m < length(trk)
    let kk = trk[m]
    let nv = trv[m]
    let tdk = {T0:.4g} + kk*{UI:.4g} + ph - 0.1n
    let te = -1
    let tf_ = -1
    let vs = -10
    meas tran te when v(dx)=$&lvl cross=1 td=$&tdk
    let tdk = te - 0.4n
    meas tran tf_ when v(ck)=$&lvl rise=1 td=$&tdk
    let tsm = tf_ + 0.45n
    meas tran vs find v(xdut.s0) at=$&tsm
    if te < 0 | tf_ < 0 | vs < -5
      let nfail = nfail + 1
    else
      let dl = te - tf_
      let got = vs gt lvl
      let isa = 0
      let isb = 0
      if got = nv
        let tdk = tf_ - 0.05n
        let vb0 = -10
        meas tran vb0 find v(xdut.s0) at=$&tdk
        let wb0 = vb0 gt lvl
        if abs(wb0 - nv) > 0.5
          let tq = -1
          meas tran tq when v(xdut.s0)=$&lvl cross=1 td=$&tdk
          if tq > 0 & (tq - tf_) < 1.1*tcq_nom
            let isa = 1
          end
        end
      else
        let tg1 = tf_ + 1.1*tcq_nom
        let tg2 = tf_ + 0.45n
        let gmx = -1
        let gmn = -1
        meas tran gmx max v(xdut.s0) from=$&tg1 to=$&tg2
        meas tran gmn min v(xdut.s0) from=$&tg1 to=$&tg2
        if nv > 0.5 & gmx < 0.4*lvl & gmx > -1
          let isb = 1
        end
        if nv < 0.5 & gmn > 1.6*lvl
          let isb = 1
        end
      end
      if isa = 0
        let runa = 0
        if dl < setup_lo
          let setup_lo = dl
        end
      end
      if isb = 0
        let runb = 0
        if dl > hold_hi
          let hold_hi = dl
        end
      end
      if dl < dmin
        let dmin = dl
      end
      if dl > dmax
        let dmax = dl
      end
      let nedge = nedge + 1
    end
    let m = m + 1
  end
  if j < 5
    if runa > 0
      let s_lo = ph
    else
      let s_hi = ph
    end
  else
    if runb > 0
      let h_hi = ph
    else
      let h_lo = ph
    end
  end
  destroy all
  let j = j + 1
end
let setup_ps = -setup_lo*1e12
let hold_ps = hold_hi*1e12
let window_ps = setup_ps + hold_ps
let sweep_from_ps = dmin*1e12
let sweep_to_ps = dmax*1e12
* the window is valid only if the sweep reaches beyond it on both sides
let window_valid = (setup_lo - dmin gt 15p) * (dmax - hold_hi gt 15p)
{echoes("setup_ps", "hold_ps", "window_ps", "sweep_from_ps", "sweep_to_ps", "window_valid",
        ("sweep_edges", "nedge"), ("meas_failures", "nfail"))}
.endc
.end
"""
write(out_path(sys.argv, "benches/blocks/cmos_demux4.sp"), add_generated_line(deck, __file__))
