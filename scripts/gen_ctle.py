"""Writes the CTLE blocks blocks/ctle1.sp, blocks/ctle2.sp and blocks/ugbuf.sp.

ctle1 and ctle2 are RC-degenerated npn13G2 pairs with three switched resistor branches
(sg13_hv_pmos switches) and three switched capacitor branches (sg13_lv_nmos switches); ugbuf is
the unity-gain fT-doubler buffer. The sizes are in P below; resistor lengths come from the rppd
sheet-resistance fit in rppd_l(), cap_cmim sides from 1.5 fF/um^2, MOS areas and perimeters
from the finger geometry in mos(). Each block's header comment (HEADERS) is written as given.

usage: python3 scripts/gen_ctle.py [OUTDIR]
    run from the project's root; OUTDIR defaults to blocks/ under the project's root, found
    from this script's own location.
Each file it writes says on its second line that it is generated here: edit this file, not the
blocks.
"""
import math
import os
import sys
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from benchgen import ROOT, add_generated_line, write

# sizes: resistances in ohm, widths in um (wRL, wRE, wR0, wRb, wRd: rppd widths; Wp, Wn: switch
# widths), nx*: npn13G2 Nx, ng*: fingers, Cu: unit capacitance in F, cw: wire loads in fF
P = {'ctle1': {'RL': 100,
           'wRL': 6,
           'nxin': 1,
           'nxt': 2,
           'RE': 58,
           'wRE': 6,
           'R0': 330,
           'wR0': 2,
           'Rb': [1220, 610, 305],
           'wRb': 2,
           'Wp': [20, 40, 80],
           'ngp': [4, 8, 16],
           'Cu': 4e-14,
           'Wn': [8, 16, 32],
           'ngn': [2, 4, 8],
           'cw': {'out_p': 10, 'out_n': 10, 'ep': 4, 'en': 4}},
 'ugbuf': {'RL': 180,
           'wRL': 4,
           'Rm': 5000,
           'Rd': 85,
           'wRd': 2,
           'nxt': 1,
           'RE': 120,
           'wRE': 4,
           'cw': {'out_p': 5, 'out_n': 5, 'ta': 3, 'tb': 3}}}
# ctle2 is ctle1's form with its own load, tail, degeneration and switch sizes; the device
# counts, the rppd widths of rs0 and the branches, the finger counts and the wire loads are ctle1's
P['ctle2'] = dict(P['ctle1'], RL=125, wRL=5, RE=80, wRE=5, R0=400, Rb=[1850, 925, 463],
                  Wp=[16, 32, 64], Cu=3.2e-14, Wn=[6, 12, 24])

HEADERS = {
"ctle1": """* ctle1: first CTLE stage of the ilinkctlerx input, an RC-degenerated npn13G2 pair.
*
* Ports: in_p in_n out_p out_n rs0 rs1 rs2 cs0 cs1 cs2 vb vcc vddl vss
*   in_p/in_n: from the pads (rx_term), common mode vcm = vcc - 0.35 V.
*   out_p/out_n: level A (resistor loads to vcc), common mode vcc - 0.25 V at tt.
*   Non-inverting: in_p's device has its collector on out_n.
*   rs2..rs0, cs2..cs0: CMOS codes (0 or vddl), LSB first. A higher code gives more
*   boost in both arrays: rs = 7 leaves only the fixed degeneration resistor (largest Rs,
*   lowest DC gain), rs = 0 closes all three resistor branches; cs = 7 adds all three
*   capacitor branches (lowest zero), cs = 0 leaves only the switches' parasitics.
*   vddl is not drawn from (the codes drive the switch gates directly).
*
* Topology: npn13G2 pair xq1/xq2, one tail per side (xqt1/xqt2, base on vb, emitter
*   resistor RE to vss). Between the emitters ep/en: a fixed resistor rs0 in parallel with
*   three switched resistor branches (R/2, sg13_hv_pmos, R/2; the switch sits at the
*   branch's differential virtual ground) and three switched capacitor branches
*   (cap_cmim 2C, sg13_lv_nmos, cap_cmim 2C). Resistor loads RL to vcc.
*   Stage gain A(s) = RL / (re + Z(s)/2), Z = Rs || 1/(s Cs): zero at 1/(2 pi Rs Cs),
*   pole at the zero times (1 + Rs/(2 re)), output pole RL * C(out).
* Switches:
*   The emitters sit at vcm - Vbe, 1.2 V at tt and up to about 1.35 V at ff_cold, above
*   the 1.32 V limit of sg13_lv, and an NMOS with its gate at vddl can't pass that level;
*   the resistor switches are therefore sg13_hv_pmos, gate on the code (0 = on), n-well
*   tied to one of its own terminals, about 12 kohm*um of on-resistance at Vgs = -1.3 V.
*   Each branch counts its switch (a third of the branch) in its resistance.
*   The capacitor branches are DC-isolated by their capacitors: their switch nodes are held
*   at vss by rhigh resistors (about 20 kohm), so the switches are sg13_lv_nmos with the
*   gate on the code (vddl = on), whose terminals stay within +-0.2 V of vss.
* Bias: 2 x 2.5 mA from vcc at tt (about 5.2 mA with the bias block's vb = 1.04 V).
* Swing: with ctle2 and ugbuf behind it, 1 dB compression at 0.95 Vppd differential at the
*   pads at code 0 (tt; 0.77 Vppd at ff_cold) and 1.3 Vppd or more at codes 37 and 63;
*   output common mode vcc - 2.5 mA * RL.
* Sizes:
*   xq1/xq2 Nx=1: 2.5 mA is at the fT peak of one emitter; the smallest device keeps the
*     input capacitance (Cbc plus Cbe bootstrapped by the degeneration) low for the return
*     loss with the 200 fF pad and the ESD.
*   RL = 100 ohm (rppd w=6u): 2.5 mA * 100 ohm = 0.25 V below vcc; RL/re sets the largest
*     high-frequency gain (about 19 dB before degeneration).
*   RE = 58 ohm (rppd w=6u), tails Nx=2: 2.5 mA per side at vb = 1.04 V.
*   rs0 = 330 ohm: rs = 7, DC gain of the stage about -6.5 dB.
*   Resistor branches 1.9k, 0.96k, 0.48k ohm total (rppd 1220/610/305 ohm plus hv PMOS of
*     20/40/80 um): binary conductance steps, Rs about 150 ohm at rs = 0 (about -2 dB).
*   Capacitor branches Cu = 40, 80, 160 fF differential (two cmim of 2C in series each):
*     at rs = 7 the zero moves from above 10 GHz (cs = 0) to about 1.6 GHz (cs = 7).
*   Capacitor switches sg13_lv_nmos 8/16/32 um: Ron*C corner above 40 GHz.
* Wire loads (estimates): 10 fF on each output (to ctle2), 4 fF on each emitter node.
""",
"ctle2": """* ctle2: second CTLE stage of the ilinkctlerx input; the same form as ctle1, own sizes.
*
* Ports: in_p in_n out_p out_n rs0 rs1 rs2 cs0 cs1 cs2 vb vcc vddl vss
*   in_p/in_n: from ctle1, level A (vcc - 0.25 V). out_p/out_n: to ugbuf, level A,
*   common mode vcc - 0.25 V at tt. Non-inverting (in_p's device drives out_n).
*   Codes as in ctle1: a higher rs or cs code gives more boost; rs = 7 is the fixed
*   resistor alone, cs = 0 the switches' parasitics alone. vddl is not drawn from.
*
* Topology: npn13G2 pair, one tail per side (base on vb, RE to vss), between the
*   emitters a fixed resistor, three switched resistor branches (R/2, sg13_hv_pmos, R/2)
*   and three switched capacitor branches (cap_cmim 2C, sg13_lv_nmos, cap_cmim 2C, switch
*   nodes held at vss by rhigh); resistor loads to vcc.
*   A(s) = RL / (re + Z(s)/2), Z = Rs || 1/(s Cs).
* Switches: the emitters sit at about 1.32 V at tt (input at vcc - 0.25 V) and 1.45 V at
*   ff_cold, so the resistor switches are sg13_hv_pmos (gate on the code, 0 = on, n-well
*   on one of its terminals). The capacitor switches are sg13_lv_nmos at vss level.
* Bias: 2 x 2.0 mA from vcc at tt (about 4.1 mA with vb = 1.04 V).
* Swing: its input is ctle1's output (DC gain below 0 dB), so the stage sees less than
*   0.8 Vppd; output common mode vcc - 2.0 mA * RL.
* Sizes:
*   Pair Nx=1 (2 mA, near the fT peak); RL = 125 ohm (rppd w=5u): 0.25 V drop.
*   RE = 80 ohm (rppd w=5u), tails Nx=2: 2.0 mA per side.
*   Fixed rs0 = 400 ohm (rs = 7: DC gain about -6.5 dB); branches 2.5k, 1.27k, 0.63k ohm
*     total (rppd 1850/925/463 ohm plus hv PMOS of 16/32/64 um): Rs about 190 ohm at rs = 0.
*   Capacitor branches Cu = 32, 64, 128 fF differential; lv NMOS switches 6/12/24 um.
*   The same zero range as ctle1 (Rs Cs products match), so both stages share one code map.
* Wire loads (estimates): 10 fF on each output (to ugbuf), 4 fF on each emitter node.
""",
"ugbuf": """* ugbuf: unity-gain fT-doubler buffer between ctle2 and the two dfe_sum summers.
*
* Ports: in_p in_n out_p out_n vb vcc vss
*   in_p/in_n: from ctle2, level A. out_p/out_n: level A, common mode vcc - 0.25 V at tt
*   with the os_dac's 0.15 mA per side included; they drive two dfe_sum main-pair inputs
*   and receive the os_dac's currents. Non-inverting.
*
* Topology (npn13G2 fT doubler, differential form): pair A = xq1 (base in_p) against xq2
*   (base on the input midpoint vmid), pair B = xq3 (vmid) against xq4 (in_n), each pair
*   with its own tail (base on vb, RE to vss) and Rd in each emitter. xq1 and xq3 add their
*   collector currents at out_n, xq2 and xq4 at out_p. Each pair sees half the differential
*   input, so each input drives one device's capacitance at half the signal: the input
*   capacitance halves for the same transconductance. Gain = RL / (Rd + re) = 1.
*   vmid is the midpoint of two 5 kohm rppd resistors across the input (an AC virtual
*   ground for the differential signal, at the input common mode).
*   The Darlington form of the doubler was not used: its two stacked Vbe below a level-A
*   input leave the tail under 0.1 V of Vce at ss_cold.
* Bias: 2 tails x 1.25 mA = 2.5 mA from vcc at tt (plus the os_dac's 0.3 mA through RL).
* Offset correction: RL = 180 ohm, so the os_dac's +-200 uA differential gives
*   +-35 mV differential at the output at tt (+-32 mV with the -10 % resistor corner).
* Swing: each pair stays linear to about +-(1.25 mA * (Rd + re)) = +-0.16 V, i.e. about
*   +-0.3 V differential at the input (0.8 Vppd to 1 dB compression in the block bench).
* Sizes:
*   RL = 180 ohm (rppd w=4u): +-30 mV for +-200 uA even at the -10 % resistor corner, with
*     (1.25 + 0.15) mA * 180 ohm = 0.25 V below vcc; with about 55 fF at each output
*     (two dfe_sum bases, 2 x 10 fF wire, os_dac, own collectors) the bandwidth is 16.7 GHz.
*   Rd = 85 ohm (rppd w=2u): Rd + re (42 ohm) against RL with the output load, for 0 dB.
*   RE = 120 ohm (rppd w=4u), tails Nx=1: 1.25 mA each at vb = 1.04 V.
*   Devices Nx=1 at 0.63 mA each: fT about 200 GHz, the least capacitance.
* Wire loads (estimates): 5 fF on each output inside the block, 3 fF on each tail node.
""",
}

def rppd_l(R, w):
    # R = 260*l/weff + 2*35/w  (um); weff = w + 0.006
    return max(0.4, (R - 70.0 / w) * (w + 0.006) / 260.0)

def rhigh_l(R, w):
    return (R - 2*0.0/w) * (w + 0.0) / 1360.0

def res(name, a, b, R, w):
    l = rppd_l(R, w)
    return f"x{name} {a} {b} vss rppd w={w:g}u l={l:.3f}u"

def cmim(name, a, b, C):
    s = math.sqrt(C / 1.5e-15)  # um, 1.5 fF/um^2
    return f"x{name} {a} {b} cap_cmim w={s:.2f}u l={s:.2f}u"

def mos(name, d, g, s, b, typ, W, L, ng):
    wf = W / ng
    z1, z2 = 0.34, 0.38
    a = wf * (z1 + (ng - 1) / 2 * z2)
    p = 2 * (wf * ((ng - 1) / 2 + 1) + z1 + (ng - 1) / 2 * z2)
    return (f"x{name} {d} {g} {s} {b} {typ} w={W:g}u l={L:g}u ng={ng} "
            f"ad={a:.3f}p as={a:.3f}p pd={p:.2f}u ps={p:.2f}u")

def ctle(name, P, header):
    L = [add_generated_line(header.rstrip(), __file__), f".subckt {name} in_p in_n out_p out_n rs0 rs1 rs2 cs0 cs1 cs2 vb vcc vddl vss"]
    L.append("* resistor loads to vcc")
    L.append(res('rl_p', 'vcc', 'out_p', P['RL'], P['wRL']))
    L.append(res('rl_n', 'vcc', 'out_n', P['RL'], P['wRL']))
    L.append("* input pair: in_p's device drives out_n (non-inverting stage)")
    L.append(f"xq1 out_n in_p ep vss npn13G2 Nx={P['nxin']}")
    L.append(f"xq2 out_p in_n en vss npn13G2 Nx={P['nxin']}")
    L.append("* one tail per side")
    L.append(f"xqt1 ep vb et1 vss npn13G2 Nx={P['nxt']}")
    L.append(f"xqt2 en vb et2 vss npn13G2 Nx={P['nxt']}")
    L.append(res('re1', 'et1', 'vss', P['RE'], P['wRE']))
    L.append(res('re2', 'et2', 'vss', P['RE'], P['wRE']))
    L.append("* fixed degeneration resistor (all rs branches off: rs = 7)")
    L.append(res('rs0', 'ep', 'en', P['R0'], P['wR0']))
    L.append("* switched resistor branches: R/2 - sg13_hv_pmos - R/2, the switch at the branch's")
    L.append("* differential virtual ground; rs_k = 0 (gate low) closes branch k")
    for k in range(3):
        Rb = P['Rb'][k]; W = P['Wp'][k]
        L.append(res(f'rb{k}p', 'ep', f'ra{k}', Rb / 2, P['wRb']))
        L.append(mos(f'mr{k}', f'ra{k}', f'rs{k}', f'rb{k}', f'ra{k}', 'sg13_hv_pmos', W, 0.4, P['ngp'][k]))
        L.append(res(f'rb{k}n', f'rb{k}', 'en', Rb / 2, P['wRb']))
    L.append("* switched capacitor branches: 2C - sg13_lv_nmos - 2C; switch nodes held at vss")
    L.append("* by rhigh resistors (DC-isolated by the capacitors); cs_k = vddl adds branch k")
    for k in range(3):
        C = P['Cu'] * 2 ** k; W = P['Wn'][k]
        L.append(cmim(f'cb{k}p', 'ep', f'ca{k}', 2 * C))
        L.append(mos(f'mc{k}', f'ca{k}', f'cs{k}', f'cc{k}', 'vss', 'sg13_lv_nmos', W, 0.13, P['ngn'][k]))
        L.append(cmim(f'cb{k}n', 'en', f'cc{k}', 2 * C))
        L.append(f"xrh{k}a ca{k} vss vss rhigh w=0.5u l=8u")
        L.append(f"xrh{k}c cc{k} vss vss rhigh w=0.5u l=8u")
    L.append("* estimated wire loads")
    for n, c in P['cw'].items():
        L.append(f"cw_{n.replace('_','')} {n} vss {c}f")
    L.append(f".ends {name}")
    return "\n".join(L) + "\n"

def ugbuf(P, header):
    L = [add_generated_line(header.rstrip(), __file__), ".subckt ugbuf in_p in_n out_p out_n vb vcc vss"]
    L.append("* resistor loads to vcc (the os_dac's currents also enter out_p/out_n)")
    L.append(res('rl_p', 'vcc', 'out_p', P['RL'], P['wRL']))
    L.append(res('rl_n', 'vcc', 'out_n', P['RL'], P['wRL']))
    L.append("* input midpoint: reference base for the inner devices")
    L.append(res('rm_p', 'in_p', 'vmid', P['Rm'], 1))
    L.append(res('rm_n', 'in_n', 'vmid', P['Rm'], 1))
    L.append("* pair A: q1 (in_p) against q2 (midpoint); pair B: q3 (midpoint) against q4 (in_n)")
    L.append("* q1 and q3 add at out_n, q2 and q4 at out_p: non-inverting, each pair sees half the input")
    L.append(f"xq1 out_n in_p e1 vss npn13G2 Nx=1")
    L.append(f"xq2 out_p vmid e2 vss npn13G2 Nx=1")
    L.append(f"xq3 out_n vmid e3 vss npn13G2 Nx=1")
    L.append(f"xq4 out_p in_n e4 vss npn13G2 Nx=1")
    for i, (e, t) in enumerate([('e1', 'ta'), ('e2', 'ta'), ('e3', 'tb'), ('e4', 'tb')]):
        L.append(res(f'rd{i+1}', e, t, P['Rd'], P['wRd']))
    L.append(f"xqta ta vb eta vss npn13G2 Nx={P['nxt']}")
    L.append(f"xqtb tb vb etb vss npn13G2 Nx={P['nxt']}")
    L.append(res('rea', 'eta', 'vss', P['RE'], P['wRE']))
    L.append(res('reb', 'etb', 'vss', P['RE'], P['wRE']))
    L.append("* estimated wire loads")
    for n, c in P['cw'].items():
        L.append(f"cw_{n.replace('_','')} {n} vss {c}f")
    L.append(".ends ugbuf")
    return "\n".join(L) + "\n"

if __name__ == '__main__':
    OUT = sys.argv[1] if len(sys.argv) > 1 else os.path.join(ROOT, 'blocks')
    write(os.path.join(OUT, "ctle1.sp"), ctle('ctle1', P['ctle1'], HEADERS['ctle1']))
    write(os.path.join(OUT, "ctle2.sp"), ctle('ctle2', P['ctle2'], HEADERS['ctle2']))
    write(os.path.join(OUT, "ugbuf.sp"), ugbuf(P['ugbuf'], HEADERS['ugbuf']))
