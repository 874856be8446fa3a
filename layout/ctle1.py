"""ctle1: the first CTLE stage of ilinkctlerx, drawn from the IHP SG13G2 kit's own PCells.

Run:  $PYTHON_EXE layout/ctle1.py   (make layout; the klayout module and the kit under $PDK_ROOT)
Writes build/layout/ctle1.gds (built, never committed) and prints the block's area in um2.

The devices are exactly those of blocks/ctle1.sp, with its sizes: npn13G2 xq1/xq2 (Nx=1) and xqt1/xqt2
(Nx=2), rppd loads RL, emitter resistors RE, rs0 and the branch halves, the sg13_hv_pmos and sg13_lv_nmos
switches, cap_cmim 2C pairs and rhigh holders. Every wire is a rectangle at its coordinates below.

Why it is drawn so:
- One vertical axis of symmetry (x = 0). The p half (in_p's device xq1, whose collector is out_n, its
  tail xqt1 and RE, the emitter node ep) is on the left, the n half is its mirror image on the right:
  both halves see the same wiring, so the pair's offset and the two emitters' loads match.
- The emitter nodes' capacitance sets the least boost (the zero at cs = 0), and a wire's fringe to the
  substrate (30 to 40 aF per um of edge in the extraction, nearly the same on every metal) makes its
  length what counts. So ep is one short Metal2 bus, 7 um from the axis, that carries no bias current: the
  pair sits right on top of its tail, its emitter's Metal2 strap (the 2.5 mA) lands on the tail's
  collector bar, and the bus leaves from there. Along the bus, one row a branch: each switched capacitor
  branch (2C, sg13_lv_nmos, 2C) with its MIM just outside the bus, the top plate (TopMetal1, the
  emitter side, as in the schematic) a 4 um stub from it and the bottom plate (Metal5, with its
  capacitance to the substrate) reaching over the bus to its switch on the axis; rs0 across the axis
  between the two buses; and the three resistor branch halves (R/2) with their outer heads on the buses.
  The hv pmos switches lie on the axis below, at the branches' differential virtual ground, reached by
  Metal3 wires from the halves' inner heads: the long wires of the arrays are all on the switch side,
  where a branch's two halves meet, mirror images of each other but for the pmos's own height (ra lands
  on its top comb, rb on its bottom comb).
- The pads are below the block, ctle2 above it: in_p and in_n enter at the bottom edge on Metal4, outside
  the arrays (no input wire runs under a MIM's bottom plate), up to the bases; out_n and out_p leave at
  the top edge on Metal3 from the collector/RL joints, crossing the vcc rail.
- vcc runs along the top, vss along the bottom, each 4 um wide in Metal1 and Metal2 strapped together.
  RE lies beside its tail, and a 2 um Metal1/Metal2 strap on each outer side takes its 2.5 mA down to the
  vss rail.
- Current density. The limits are the kit's process specification's (SG13G2 Process Specification, Rev. 1.2,
  section 2.15 "Maximum Current Densities", 11 years at 105 C): Metal1 1 mA per um of width (w > 0.36 um),
  Metal2 to Metal5 2 mA per um (w > 0.3 um), Via1 to Via4 0.4 mA a cut, Contact 0.3 mA a contact. The table
  is given at 105 C; the slice's hot corners reach 125 C, where it gives no figure, so the margins below are
  at 105 C. Each DC path of one half (the stage draws about 5.2 mA, 2.6 mA a side; the ctle bench prints
  ctle1_ivcc_ma at each corner, 4.81 mA at ss_hot), the other half its mirror image:

  | path | drawn as | current | its limit | use |
  |---|---|---|---|---|
  | vcc rail (both halves) | Metal1 4.3 um + Metal2 4 um, strapped | 5.2 mA | 4.3 + 8 mA | 42 % |
  | the collector to RL's lower head | Metal1 3 um | 2.6 mA | 3 mA | 87 % |
  | the pair's emitter strap to the tail's collector bar | Metal2 2.5 um | 2.6 mA | 5 mA | 52 % |
  | the strap into the collector bar | Via1, 2 rows of 7 cuts | 0.19 mA a cut | 0.4 mA | 46 % |
  | the tail's emitter to RE's inner head | Metal2 3 um | 2.6 mA | 6 mA | 43 % |
  | onto RE's inner head | Via1, 1 x 8 cuts | 0.33 mA a cut | 0.4 mA | 81 % |
  | RE's outer head to the outer strap | Metal1 + Metal2 3 um; Via1 2 x 6 | 2.6 mA; 0.22 mA a cut | 3 + 6 mA; 0.4 mA | 29 %; 54 % |
  | outer vss strap to the vss rail | Metal1 + Metal2 2 um, Via1 2 x 2 every 4 um | 2.6 mA | 2 + 4 mA | 43 % |
  | vss rail (both halves) | Metal1 4 um + Metal2 4 um, strapped | 5.2 mA | 4 + 8 mA | 43 % |

  The strap once landed on the bar through 4 cuts (0.65 mA a cut, over the 0.4 mA): the bar's Metal1 is now
  drawn 0.47 um higher for a second row and the strap widened over it (docs/failures.md). Not counted here:
  the devices' own contacts and wiring as the kit's PCells draw them (npn13G2, rppd heads with bar contacts),
  and the signal and bias nets (base currents of tens of uA, the branches' switches: no DC current between the
  two emitter nodes, which sit at the same DC voltage).
- Substrate ties (ptap1) beside every device, on the vss net: beside the npn13G2s and RL on the outer
  straps, under each nmos switch, and between the hv pmos switches on the axis, where a Metal2 vss spine
  down the axis joins them to the vss rail. Each hv pmos has an ntap1 in its own n-well, tied to its
  terminal ra (the schematic's body), within the latch-up distance. Each npn13G2's own substrate ring (the
  PCell's p+ Activ ring in pSD, 0.5 um wide: the device's substrate terminal) is contacted along its outer side
  (contacts every 0.36 um under Metal1) and joined to the ties beside it, so the pair and its tail are ringed
  on vss next to the pads and the logic that will sit beside the block.
- Every port is labelled on metal in the top cell and reaches the block's edge, where the parent routes it:
  in_p/in_n on Metal4 at the bottom edge, out_p/out_n on Metal3 at the top edge, vcc/vss on the rails, vb on
  the Metal3 line that joins the tails' bases, out to the left edge (the bias block's side), the codes at the
  bottom edge, rs0..rs2 on Metal3 at x = -3 to -5 um and cs0..cs2 on Metal4 at x = 3 to 5 um, each drawn on
  both sides of the axis (a cs wire crosses rs0's Metal1 to the emitter buses on its way down; on one side
  alone it put 0.3 fF more on en than on ep), and vddl, which the stage does not draw from, on a Metal1 stub
  of its own on the axis above the arrays (an unconnected port: it matches the schematic's).
- Sizes the kit's 5 nm grid can't hold (the schematic's rppd lengths 2.276, 4.436, 2.083, 0.907 um) are
  drawn at the nearest grid value (2.275, 4.435, 2.085, 0.905 um: at most 0.25% of a length); LVS
  compares within 1%.
- No PCell here draws a broken device (all fingers are 4 or 5 um, every rppd has b = 0): the kit's
  PCells are used throughout, and none of sg13g2_pr.gds's fixed cells was needed.
"""
import os
import sys

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path[:0] = [KIT, os.path.join(KIT, "pycell4klayout-api", "source", "python")]
import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  (registers the kit's PCell library SG13_dev)

OUT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "build", "layout", "ctle1.gds")

ly = pya.Layout()
ly.dbu = 0.001
top = ly.create_cell("ctle1")
LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "pSD": (14, 0), "NWell": (31, 0),
          "TGO": (44, 0), "M1": (8, 0), "V1": (19, 0), "M2": (10, 0), "V2": (29, 0), "M3": (30, 0),
          "V3": (49, 0), "M4": (50, 0), "V4": (66, 0), "M5": (67, 0), "TV1": (125, 0), "TM1": (126, 0)}
L = {name: ly.layer(*pair) for name, pair in LAYERS.items()}
METALS = ["M1", "M2", "M3", "M4", "M5", "TM1"]
CUTS = ["V1", "V2", "V3", "V4", "TV1"]


def g(v):
    """Snap to the kit's 5 nm grid."""
    return round(v / 0.005) * 0.005


def rect(layer, x1, y1, x2, y2, mirror=False):
    """A rectangle; with mirror, also its image about the axis."""
    for s in ([1, -1] if mirror else [1]):
        a, b = sorted((g(s * x1), g(s * x2)))
        top.shapes(L[layer]).insert(pya.DBox(a, g(min(y1, y2)), b, g(max(y1, y2))))


def label(layer, text, x, y):
    top.shapes(ly.layer(LAYERS[layer][0], 25)).insert(pya.DText(text, g(x), g(y)))


def stack(x, y, lo, hi, nx=1, ny=1, mirror=False):
    """Vias from metal lo up to metal hi at (x, y), nx by ny cuts each, with their metal pads."""
    for k in range(METALS.index(lo), METALS.index(hi)):
        cut = CUTS[k]
        size, pitch, encl = (0.42, 0.84, 0.1) if cut == "TV1" else (0.19, 0.48, 0.06)
        w, h = size + (nx - 1) * pitch, size + (ny - 1) * pitch
        for i in range(nx):
            for j in range(ny):
                cx, cy = x - w / 2 + size / 2 + i * pitch, y - h / 2 + size / 2 + j * pitch
                rect(cut, cx - size / 2, cy - size / 2, cx + size / 2, cy + size / 2, mirror)
        for metal, e in ((METALS[k], encl), (METALS[k + 1], 0.42 if cut == "TV1" else encl)):
            half_w, half_h = max(w / 2 + e, 0.25), max(h / 2 + e, 0.25)
            if metal == "TM1":
                half_w, half_h = max(half_w, 0.82), max(half_h, 0.82)
            rect(metal, x - half_w, y - half_h, x + half_w, y + half_h, mirror)


def device(name, params, x, y, rot=0, mirror=False):
    """Place a kit PCell at (x, y) (rotation in degrees; mirror: also its image about the axis, as M90)."""
    cell = ly.create_cell(name, "SG13_dev", params)
    if cell is None:
        raise SystemExit(f"the kit has no PCell {name}")
    placed = []
    for s in ([1, -1] if mirror else [1]):
        t = pya.DCplxTrans(1, rot, False, g(x), g(y))
        if s < 0:
            t = pya.DCplxTrans(1, 0, True, 0, 0) * pya.DCplxTrans(1, 180, False, 0, 0) * t
        top.insert(pya.DCellInstArray(cell.cell_index(), t))
        placed.append(t)
    return cell, placed


def boxes(cell, t, layer):
    """The merged shapes of a placed cell on a layer, in the top cell's um."""
    region = pya.Region(cell.begin_shapes_rec(L[layer])).merged()
    return sorted((p.bbox().to_dtype(ly.dbu).transformed(t) for p in region.each()), key=lambda b: (b.bottom, b.left))


# ---- sizes: the schematic's (blocks/ctle1.sp), rppd lengths on the 5 nm grid ----
L_RL, L_RE, L_RS0 = "2.04u", "1.07u", "2.275u"
L_RB = ["4.435u", "2.085u", "0.905u"]
PMOS_W, PMOS_NG = [20, 40, 80], [4, 8, 16]
NMOS_W, NMOS_NG = [8, 16, 32], [2, 4, 8]
S_CB = [7.30, 10.33, 14.61]

XB = -7.0           # the ep bus (Metal2, carries no bias current); en's at +7.0
BUS_W = 0.5
XT = -12.5          # centre of the tail (Nx=2) and of the pair above it
XRISE = -27.5       # in_p's Metal4 riser from the bottom edge
XSTRAP = -30.0      # outer vss strap (Metal1 and Metal2, 2 um)
XW = 31.0           # the rails' half length
PTAP = {"w": "0.78u", "l": "0.78u"}


def mos_wiring(cell, t, h, gate_label):
    """Combs of a switch on the axis: even S/D strips to a top comb, odd ones to a bottom comb, and the
    gate fingers joined by a poly bar below, with its contacts and Metal1 (labelled with the gate's port);
    returns (top comb y, bottom comb y, the top comb's left end, the bottom comb's right end, the gate bar's y)."""
    strips = sorted(boxes(cell, t, "M1"), key=lambda b: b.left)
    fingers = sorted(boxes(cell, t, "GatPoly"), key=lambda b: b.left)
    y0 = strips[0].bottom
    yt, yb = y0 + h + 0.6, y0 - 0.6
    for k, s in enumerate(strips):
        if k % 2 == 0:
            rect("M1", s.left, s.top - 0.1, s.right, yt + 0.15)
        else:
            rect("M1", s.left, yb - 0.15, s.right, s.bottom + 0.1)
    rect("M1", strips[0].left, yt - 0.15, strips[-1].right, yt + 0.15)
    rect("M1", strips[1].left, yb - 0.15, strips[-2].right, yb + 0.15)
    for f in fingers:
        rect("GatPoly", f.left, y0 - 1.2, f.right, f.bottom + 0.05)
    yg = y0 - 1.4
    rect("GatPoly", fingers[0].left, yg - 0.2, fingers[-1].right, yg + 0.2)
    n = max(1, int((fingers[-1].right - fingers[0].left - 0.3) / 0.36) + 1)
    x_first = (fingers[0].left + fingers[-1].right) / 2 - (n - 1) * 0.36 / 2
    for i in range(n):
        rect("Cont", x_first + i * 0.36 - 0.08, yg - 0.08, x_first + i * 0.36 + 0.08, yg + 0.08)
    rect("M1", min(x_first - 0.13, fingers[0].left), yg - 0.13, max(x_first + (n - 1) * 0.36 + 0.13, fingers[-1].right), yg + 0.13)
    label("M1", gate_label, (fingers[0].left + fingers[-1].right) / 2, yg)
    return yt, yb, strips[0].left, strips[-2].right, yg


spine_taps = []     # heights of the vss ties on the axis, which the Metal2 spine joins to the vss rail

# ---- vss rail ----
rect("M1", -XW, 0, XW, 4.0)
rect("M2", -XW, 0, XW, 4.0)
for i in range(13):
    stack(-XW + 1.0 + i * 2.4, 2.0, "M1", "M2", 2, 6, mirror=True)
label("M1", "vss", 0, 2.0)

# ---- the resistor branches' hv pmos switches, on the axis at the bottom (R2, R1, R0 upward) ----
# Their switch-side nodes carry no emitter signal at the branch's centre: their long wires are here.
y = 5.6
device("ptap1", PTAP, -0.39, y - 0.39)
spine_taps.append(y)
y += 1.4
landing = {}
for k in (2, 1, 0):
    ng = PMOS_NG[k]
    wa = 0.78 * ng + 0.3
    y_mos = y + 2.0                        # Activ's bottom (Activ 5 um tall); the n-well starts at y
    p_cell, p_t = device("pmosHV", {"w": f"{PMOS_W[k]}u", "l": "0.4u", "ng": str(ng)}, -wa / 2, y_mos)
    yt, yb, xl, xr, yg = mos_wiring(p_cell, p_t[0], 5.0, f"rs{k}")
    # the code out to the bottom edge: from the gate bar up to Metal3, down at x = -(3 + k) (left of the axis)
    rect("M1", -(3.0 + k) - 0.25, yg - 0.13, 0.0, yg + 0.13)
    stack(-(3.0 + k), yg, "M1", "M3")
    rect("M3", -(3.0 + k) - 0.2, 0.0, -(3.0 + k) + 0.2, yg)
    label("M3", f"rs{k}", -(3.0 + k), 0.3)
    # its n-well tie (ntap1) above the top comb, on ra; n-well and thick oxide 0.62 um round it (NW.e1)
    device("ntap1", {"w": "1u", "l": "1u"}, -0.5, yt + 0.6)
    rect("M1", -0.42, yt, 0.42, yt + 1.0)
    rect("NWell", -wa / 2 - 0.62, y, wa / 2 + 0.62, yt + 2.3)
    rect("TGO", -wa / 2 - 0.62, y, wa / 2 + 0.62, yt + 2.3)
    # ra (top comb) out to the left landing, rb (bottom comb) out to the right one, 8 + k um off the axis
    xland = 8.0 + k
    rect("M1", -xland - 0.25, yt - 0.15, xl + 0.16, yt + 0.15)
    rect("M1", xr - 0.16, yb - 0.15, xland + 0.25, yb + 0.15)
    stack(-xland, yt, "M1", "M3")
    stack(xland, yb, "M1", "M3")
    landing[k] = (yt, yb)
    y_ptap = yt + 2.3 + 1.4
    device("ptap1", PTAP, -0.39, y_ptap - 0.39)
    spine_taps.append(y_ptap)
    y = y_ptap + 1.4

# ---- the branch halves next to the emitter buses (rows R0, R1, R2 upward), their switch-side wires down ----
y += 1.2
y_bus_lo = y - 1.0
for k in (0, 1, 2):
    lb = float(L_RB[k][:-1])
    xland = 8.0 + k
    for side in (-1, 1):
        xs = XB + lb + 0.28 if side < 0 else -XB - 0.28
        r_cell, r_t = device("rppd", {"w": "2u", "l": L_RB[k]}, xs, y - 1.0, rot=90)
        hb = sorted(boxes(r_cell, r_t[0], "M1"), key=lambda b: b.left)
        outer, inner = (hb[0], hb[-1]) if side < 0 else (hb[-1], hb[0])
        stack(side * -XB, y, "M1", "M2", 1, 3)                       # the outer head on its bus
        stack(inner.center().x, y, "M1", "M3", 1, 3)                 # the inner head down to its switch
        if side < 0:
            rect("M3", -xland - 0.25, y - 0.25, inner.center().x, y + 0.25)
            rect("M3", -xland - 0.25, landing[k][0], -xland + 0.25, y + 0.25)
        else:
            rect("M3", inner.center().x, y - 0.25, xland + 0.25, y + 0.25)
            rect("M3", xland - 0.25, landing[k][1], xland + 0.25, y + 0.25)
    y += 3.0

# ---- rs0 across the axis, its short wires to both buses ----
y += 0.3
rs_len = float(L_RS0[:-1])
rs_cell, rs_t = device("rppd", {"w": "2u", "l": L_RS0}, rs_len / 2, y - 1.0, rot=90)
heads = sorted(boxes(rs_cell, rs_t[0], "M1"), key=lambda b: b.left)
rect("M1", XB - 0.25, y - 0.25, heads[0].right, y + 0.25)
rect("M1", heads[-1].left, y - 0.25, -XB + 0.25, y + 0.25)
stack(XB, y, "M1", "M2", 1, 1, mirror=True)
y += 1.2 + 1.5

# ---- the capacitor branches (C0, C1, C2 upward): nmos switch and rhigh holders on the axis, the MIMs
# outside the buses with their top plates (the emitter side) a TopMetal1 stub from the bus ----
for k in (0, 1, 2):
    s = S_CB[k]
    ng = NMOS_NG[k]
    wa = 0.51 * ng + 0.3
    height = max(s + 1.2, 9.3)
    yc = y + height / 2
    y_mos = yc - 0.3                       # the nmos Activ's bottom (Activ 4 um tall)
    n_cell, n_t = device("nmos", {"w": f"{NMOS_W[k]}u", "l": "0.13u", "ng": str(ng)}, -wa / 2, y_mos)
    yt, yb, xl, xr, yg = mos_wiring(n_cell, n_t[0], 4.0, f"cs{k}")
    # the code out to the bottom edge: from the gate bar up to Metal4 at x = +-(3 + k), down both sides of the
    # axis (mirror images: on its way down the wire crosses rs0's Metal1 to the emitter bus, and on one side
    # alone that put 0.3 fF more on en than on ep in the extraction); upward, x = 3 + k meets the switch-side
    # stacks of the rows above
    rect("M1", -(3.0 + k) - 0.25, yg - 0.13, 3.0 + k + 0.25, yg + 0.13)
    stack(3.0 + k, yg, "M1", "M4", mirror=True)
    rect("M4", 3.0 + k - 0.2, 0.0, 3.0 + k + 0.2, yg, mirror=True)
    label("M4", f"cs{k}", 3.0 + k, 0.3)
    x_stack, x_rh = wa / 2 + 1.0, wa / 2 + 2.1
    # rhigh holders: upper heads at the top comb's height, lower heads on the row's vss strip
    device("rhigh", {"w": "0.5u", "l": "8u"}, -x_rh - 0.5, yt - 8.28)
    device("rhigh", {"w": "0.5u", "l": "8u"}, x_rh, yt - 8.28)
    y_vss = yt - 8.56
    rect("M1", -x_rh - 0.5, y_vss - 0.25, x_rh + 0.5, y_vss + 0.25)
    # ca (top comb) to the left rhigh and its stack up to Metal5; cc (bottom comb) to the right ones
    rect("M1", -x_rh - 0.48, yt - 0.15, xl + 0.16, yt + 0.15)
    stack(-x_stack, yt, "M1", "M5")
    rect("M1", xr - 0.16, yb - 0.15, x_stack + 0.25, yb + 0.15)
    stack(x_stack, yb, "M1", "M5")
    rect("M1", x_stack - 0.25, yb - 0.15, x_stack + 0.25, yt + 0.15)
    rect("M1", x_stack - 0.25, yt - 0.15, x_rh + 0.48, yt + 0.15)
    # the nmos's substrate tie under its gate bar, onto the vss strip
    device("ptap1", PTAP, -0.39, y_mos - 2.6)
    rect("M1", -0.25, y_vss, 0.25, y_mos - 2.1)
    spine_taps.append(y_vss)
    # the MIMs: inner edge 3.1 um outside the bus; top plate to the bus by a TopMetal1 stub above the
    # row's centre, bottom plate (Metal5) by a tab over the bus to the switch-side stack
    x_mim = XB - 3.1 - s                   # the left MIM's outer edge
    device("cmim", {"w": f"{s:.2f}u", "l": f"{s:.2f}u"}, x_mim, yc - s / 2, mirror=True)
    y_tm = yc + 2.0
    rect("TM1", XB - 0.82, y_tm - 0.82, XB - 4.0, y_tm + 0.82, mirror=True)
    stack(XB, y_tm, "M2", "TM1", 1, 1, mirror=True)
    rect("M5", XB - 2.6, yt - 0.5, -x_stack + 0.25, yt + 0.5)
    rect("M5", x_stack - 0.25, yb - 0.5, -XB + 2.6, yb + 0.5)
    y_top_c = yc + s / 2 + 0.6
    y += height + 1.0

# ---- the tails, the input pair above them, their loads and the vcc rail ----
yn = y_top_c + 0.6 + 3.33 + 0.4
qt_cell, qt_t = device("npn13G2", {"Nx": 2}, XT - 0.925, yn, mirror=True)
qt_m1 = boxes(qt_cell, qt_t[0], "M1")      # base bar, emitter strips, collector bar (bottom to top)
qt_base, qt_coll = qt_m1[0], qt_m1[-1]
qt_em = boxes(qt_cell, qt_t[0], "M2")[0]
qt_ring = boxes(qt_cell, qt_t[0], "pSD")[0]
# the tail's emitter (Metal2) out to RE beside it, RE's outer head to the outer vss strap
re_x = qt_ring.left - 1.2 - 0.43           # the inner end of RE's body: its head ends 1.2 um from the tail
re_cell, re_t = device("rppd", {"w": "6u", "l": L_RE}, re_x, yn - 3.0, rot=90, mirror=True)
re_heads = sorted(boxes(re_cell, re_t[0], "M1"), key=lambda b: b.left)
re_out, re_in = re_heads[0], re_heads[-1]
rect("M2", re_in.left, qt_em.bottom, qt_em.left + 0.3, qt_em.top, mirror=True)
rect("M2", re_in.left, yn - 1.5, qt_em.left, yn + 1.5, mirror=True)     # 3 um for its 2.5 mA
stack(re_in.center().x, yn, "M1", "M2", 1, 8, mirror=True)
rect("M1", XSTRAP, yn - 1.5, re_out.right, yn + 1.5, mirror=True)
rect("M2", XSTRAP, yn - 1.5, re_out.right, yn + 1.5, mirror=True)
stack(re_out.center().x - 1.5, yn, "M1", "M2", 2, 6, mirror=True)
# the tail's base bar inward to vb's Metal3 line, which crosses the block above the arrays
x_vb = XB - 0.9
rect("M1", qt_base.left, qt_base.bottom, x_vb + 0.25, qt_base.top, mirror=True)
stack(x_vb, qt_base.center().y, "M1", "M3", 1, 1, mirror=True)
rect("M3", x_vb - 0.4, qt_base.center().y - 0.3, -x_vb + 0.4, qt_base.center().y + 0.3)
label("M3", "vb", 0, qt_base.center().y)
# vb out to the left edge on the same Metal3 (the bias block's wire comes in from that side)
rect("M3", -XW, qt_base.center().y - 0.3, x_vb, qt_base.center().y + 0.3)
label("M3", "vb", -XW + 0.3, qt_base.center().y)
# the tail's collector bar inward to the emitter bus, which runs down to the branch halves
rect("M1", qt_coll.left, qt_coll.bottom, XB + 0.25, qt_coll.top, mirror=True)
stack(XB, qt_coll.center().y, "M1", "M2", 1, 1, mirror=True)
rect("M2", XB - BUS_W / 2, y_bus_lo, XB + BUS_W / 2, qt_coll.center().y + 0.25, mirror=True)
# inner nets that benches probe (v(x.ep), v(x.et1)): labelled too, so a layout fault keeps their names
label("M2", "ep", XB, y_bus_lo + 0.5)
label("M2", "en", -XB, y_bus_lo + 0.5)
label("M2", "et1", re_in.center().x, yn)
label("M2", "et2", -re_in.center().x, yn)

# the pair right above its tail: the emitter's Metal2 strap (2.5 mA) down onto the tail's collector bar
yp = yn + 7.5
q_cell, q_t = device("npn13G2", {"Nx": 1}, XT, yp, mirror=True)
q_m1 = boxes(q_cell, q_t[0], "M1")
q_base, q_coll = q_m1[0], q_m1[-1]
q_em = boxes(q_cell, q_t[0], "M2")[0]
rect("M2", XT - 1.25, qt_coll.bottom + 0.03, XT + 1.25, q_em.bottom + 0.3, mirror=True)
# its 2.5 mA into the bar through 14 Via1 cuts (0.18 mA a cut; the table's 0.4 mA, see the header): the bar's Metal1
# drawn 0.47 um higher for a second row, the strap widened over it to 0.3 um from RE's Metal2
y_cut = qt_coll.center().y
rect("M1", qt_coll.left, qt_coll.bottom, qt_coll.right, y_cut + 0.48 + 0.095 + 0.115, mirror=True)
rect("M2", qt_em.left + 0.3, qt_coll.bottom + 0.03, qt_coll.right, y_cut + 0.48 + 0.095 + 0.115, mirror=True)
for i in range(7):
    cx = XT - 1.44 + i * 0.48
    for cy in (y_cut, y_cut + 0.48):
        rect("V1", cx - 0.095, cy - 0.095, cx + 0.095, cy + 0.095, mirror=True)
# the base bar outward to the input's Metal4 riser, which runs down to the bottom edge
rect("M1", XRISE - 0.25, q_base.bottom, q_base.right, q_base.top, mirror=True)
stack(XRISE, q_base.center().y, "M1", "M4", mirror=True)
rect("M4", XRISE - 0.4, 0.0, XRISE + 0.4, q_base.center().y + 0.3, mirror=True)
label("M4", "in_p", XRISE, 0.3)
label("M4", "in_n", -XRISE, 0.3)
# RL above: its lower head on the collector, its upper head in the vcc rail; the output leaves upward
yr = yp + 4.8
rl_cell, rl_t = device("rppd", {"w": "6u", "l": L_RL}, XT - 3.0, yr, mirror=True)
rl_lo, rl_hi = boxes(rl_cell, rl_t[0], "M1")[0], boxes(rl_cell, rl_t[0], "M1")[-1]
rect("M1", q_coll.left, q_coll.bottom, q_coll.right, rl_lo.top, mirror=True)
rect("M1", XT - 1.5, q_coll.top, XT + 1.5, rl_lo.top, mirror=True)     # 3 um for its 2.5 mA
y_out = q_coll.top + 1.0
stack(XT, y_out, "M1", "M3", 2, 1, mirror=True)
y_vcc = rl_hi.top
rect("M1", -XW, y_vcc - 0.3, XW, y_vcc + 4.0)
rect("M2", -XW, y_vcc, XW, y_vcc + 4.0)
for i in range(13):
    stack(-XW + 1.0 + i * 2.4, y_vcc + 2.0, "M1", "M2", 2, 6, mirror=True)
label("M1", "vcc", 0, y_vcc + 2.0)
y_top = y_vcc + 4.0
rect("M3", XT - 0.4, y_out, XT + 0.4, y_top, mirror=True)
label("M3", "out_n", XT, y_top - 0.3)
label("M3", "out_p", -XT, y_top - 0.3)
# vddl: not drawn from; a Metal1 stub of its own on the axis above the arrays
rect("M1", -1.0, yn + 2.0, 1.0, yn + 2.5)
label("M1", "vddl", 0, yn + 2.25)

# ---- outer vss straps, the vss spine and the substrate ties beside the column's devices ----
rect("M1", XSTRAP - 1.0, 0.0, XSTRAP + 1.0, y_vcc - 1.5, mirror=True)
rect("M2", XSTRAP - 1.0, 0.0, XSTRAP + 1.0, y_vcc - 1.5, mirror=True)
for yv in range(6, int(y_vcc - 3), 4):
    stack(XSTRAP, yv, "M1", "M2", 2, 2, mirror=True)
rect("M2", -0.3, 0.0, 0.3, max(spine_taps) + 0.3)
for yv in spine_taps:
    stack(0, yv, "M1", "M2")
for yv, xdev in ((yn + 4.2, qt_ring.left), (yp, q_base.left - 2.4), (yr + 0.6, XT - 3.2)):
    device("ptap1", PTAP, xdev - 1.2 - 0.78, yv - 0.39, mirror=True)
    rect("M1", XSTRAP, yv - 0.25, xdev - 1.2 - 0.39, yv + 0.25, mirror=True)
# the HBTs' own substrate rings (the PCells' p+ Activ rings in pSD, each device's substrate terminal, on vss):
# contacted along their outer side, every 0.36 um, under Metal1 joined to the ties beside them; the pair's ring
# in two pieces, round its base bar, which leaves across that side
def ring_contacts(x_left, y_lo, y_hi):
    """Contacts along a ring side of 0.5 um from x_left, from y_lo to y_hi (both inside the side), under Metal1."""
    rect("M1", x_left, y_lo - 0.1, x_left + 0.5, y_hi + 0.1, mirror=True)
    n = int((y_hi - y_lo - 0.16) / 0.36) + 1
    for i in range(n):
        cy = y_lo + 0.08 + i * 0.36
        rect("Cont", x_left + 0.17, cy - 0.08, x_left + 0.33, cy + 0.08, mirror=True)


qt_act = max(boxes(qt_cell, qt_t[0], "Activ"), key=lambda b: b.area())
q_act = max(boxes(q_cell, q_t[0], "Activ"), key=lambda b: b.area())
ring_contacts(qt_act.left, qt_act.bottom + 0.17, qt_act.top - 0.17)
ring_contacts(q_act.left, q_act.bottom + 0.17, q_base.bottom - 0.37)
ring_contacts(q_act.left, q_base.top + 0.37, q_act.top - 0.17)
# joined: the tail's ring up to the tie beside it (yn + 4.2), that tie's Metal1 and the pair's lower piece; the
# pair's upper piece to the tie beside the pair (yp)
rect("M1", qt_act.left, qt_act.top - 0.2, qt_act.left + 0.5, yn + 4.2 + 0.25, mirror=True)
rect("M1", qt_ring.left - 1.2 - 0.39 - 0.1, yn + 4.2 - 0.25, q_act.left + 0.5, yn + 4.2 + 0.25, mirror=True)
rect("M1", q_act.left, yn + 4.2 - 0.25, q_act.left + 0.5, q_act.bottom + 0.3, mirror=True)
rect("M1", q_base.left - 2.4 - 1.2 - 0.39 - 0.1, yp - 0.25, q_act.left + 0.5, yp + 0.25, mirror=True)
for yv in (y_bus_lo + 3.0, y_bus_lo + 25.0):
    device("ptap1", PTAP, XSTRAP + 1.6, yv - 0.39, mirror=True)
    rect("M1", XSTRAP, yv - 0.25, XSTRAP + 2.0, yv + 0.25, mirror=True)

os.makedirs(os.path.dirname(OUT), exist_ok=True)
ly.write(OUT)
box = top.dbbox()
print(f"ctle1: {box.width():.2f} um x {box.height():.2f} um, area {box.width() * box.height():.0f} um2 -> build/layout/ctle1.gds")
