* tap_dac: 6-bit tap-weight DAC of the ilinkctlerx slice: an lv NMOS binary DAC, its sum filtered and
* mirrored x7 into one lv NMOS output under one npn13G2 cascode; its reference taken from vb.
*
* Ports: d0 d1 d2 d3 d4 d5 itap vb vddl vcc vss
*   d0..d5: code, CMOS 0 / vddl, LSB first (the lane drives them through 1 kohm, 30 ps edges).
*   itap: current sink from the tail node of a dfe_sum tap pair (about 1.0 to 1.25 V over the corners
*     at code 63 with the summer's feedback shifters; up to about 1.6 V at code 0, where nothing flows).
*   I(itap) = code * LSB, LSB = 12.0 to 15.2 uA over the corners (13.8 uA at tt; K = 7): 0 at code 0,
*     0.75 to 0.95 mA at code 63 (the block bench's lsb_ua and full_scale_ua).
*   vb: the bias block's tail line: the reference is a tail of the same kind (see Reference).
*   Range: h1 = I(itap) * RL at code 63 is 164 to 177 mV over the four corners in the block bench (0.15 V at
*     least on the dfe parent, where the slicers' outputs drive the tap pair: benches/dfe_loop.sp). It was
*     about 50 mV (K = 2, reference from vcc): the dfe_sum main pair's Vbc limit at the input's
*     extremes set it; dfe_sum now has the room (its header), and the DFE needs about three times the
*     range (the tap trained to code 55 of 63 at ff_cold).
*
* Topology:
*   Reference: qref (npn13G2 Nx=2, base on vb, rer to vss) carries Iref = (vb - Vbe(qref)) / rer,
*     145 uA at tt, into the diode-connected hv pmos mpd2 (from vcc, through rcr); mpo2 (the same
*     size) copies it into the diode-connected lv nmos mr (64 unit devices), 2.3 uA in each. vb is
*     Vbe(100 uA) + 100 uA * 2.5 kohm (rppd) in the bias block, and qref runs near that current
*     density (72 uA an emitter), so Iref = 100 uA * 2.5 kohm / rer plus a small Vbe term: a ratio of
*     rppd to rppd times the reference current; h1 = I(itap) * RL, RL rppd as well, so h1 follows
*     neither the sheet resistance nor vcc nor the MOS corner. The old reference, (vcc - Vgs(mr)) /
*     rref, moved h1 at code 63 by a factor of 1.45 over the corners (43 to 63 mV): with three times
*     the range that spread would have put the summer's main pair over its Vbc limit at ff_cold while
*     ss_cold sat under 150 mV.
*     The cost: the reference comes up only when vb does, and the filter below then settles with
*     about 2 ns: from power-up the output is within 1 % some 13 ns after the supplies at tt (a deck
*     of this block and the bias block, code 63, run folder); the lane's and the loop bench's windows
*     start later than that.
*   Binary cells: bit k is an lv nmos source of 2^k units (m = 2^k unit devices, gate on vbn, the
*     mirror of mr) steered by two lv nmos switches: to pf (gate dt_k = the code bit through two
*     inverters on vddl) or to the dump pz (gate db_k, its complement after one inverter). pf is
*     the diode-connected lv pmos mpd on vddl, pz its replica mpz: each cell's drain stays at
*     one level whichever way it is steered, so switching draws no charge from pf. mpd carries
*     I_dac = code * Iu. No HBT carries a small current.
*   Filter and output: mpd's gate node pf carries a MIM capacitor cpf to vss; mpo (4 x mpd)
*     copies 4 I_dac into the diode-connected lv nmos mnd (4 units), whose gate gno drives the output
*     lv nmos mno (7 units): K = 7. So the output is a low-pass copy of the binary sum: two poles,
*     cpf / gm(mpd) and C(gno) / gm(mnd), about 2 ns for a large code step at the upper codes (the
*     sign-sign LMS steps one code at a time; the lane's codes are fixed). A binary major-carry step,
*     whose cells switch within some 20 ps of each other, makes a short spike in I_dac; the poles
*     spread it to the bench's glitch figure. The transfer is monotonic by construction: the binary
*     cells add exactly and the two mirrors are monotonic.
*   Cascode: xqc, npn13G2 Nx=4, base on vcas, emitter on mno's drain (node ce), collector itap.
*     It keeps every lv MOS below vddl and holds ce near 0.3 V whatever itap does. vcas =
*     Vbe(qr) + Ir * rb from rr (rppd, vcc) into the diode-connected npn13G2 qr (Nx=1) over rb
*     (rppd), so vcas tracks Vbe: ce = vcas - Vbe(xqc) = Ir*rb - Vt*ln(I(itap)/(4 Ir)), about 0.3 V at
*     full code (0.9 mA in four emitters against the 100 uA of qr). cvas (0.2 pF MIM) holds vcas.
* Bias current (tt): Iref 145 uA twice (mpd2 and mpo2) and vcas 100 uA from vcc (0.39 mA, the block
*   bench's ivcc_dac_max_ma; 0.26 mA with the old reference); from vddl 0.14 mA at code 0 to 0.70 mA at
*   code 63 (mpd + mpz, and mpo's 4 I_dac); itap up to 0.87 mA (from the summer). Swing: none (a DC bias that steps with
*   the code); the output's own node is the summer's tap tail.
* Device voltages: every lv MOS sits between vss and vddl (ce <= vcas - 0.4 V at code 0); the hv pmos
*   see vcc - 1 V at most; the cascode sees Vce = itap - ce, about 0.6 to 0.9 V; qref's Vce is
*   vcc - Vsg(mpd2) - rcr * Iref - (vb - Vbe), about 1.1 V at tt and 1.3 V at ff_cold.
* Sizes (L = 1 um on the sources, for low lambda at a small gate area):
*   K = 7 (mno 7 units of mnd's): LSB about 7 x 2 uA, h1 at code 63 about 0.17 V; more output units rather
*     than a costlier mirror: vddl's current (4 I_dac in mpo) does not grow with K.
*   Cells wu = 0.5 um per unit at L = 1 um: Iu = 2.3 uA at about 0.2 V of overdrive.
*   Switches 4 um, L = 0.13 um, the same for every bit: one gate load, so every bit switches at
*     the same instant; bit 5's 72 uA drops a few tens of mV.
*   mpd, mpz w = 16 um L = 1 um: up to 145 uA at about 0.2 V of overdrive, pf about vddl - 0.6 V,
*     so the cells' drains sit near 0.5 V; mpo = 4 units of them.
*   mnd 4 x 8 um, mno 7 x 8 um, L = 0.25 um: mnd carries 4 I_dac (about 0.57 mA at code 63), mno 7/4 of
*     that (1 mA at most), each unit the same 0.15 mA at about 0.1 V of overdrive, saturated at
*     ce = 0.3 V; gno (about 0.2 pF) is the second pole's capacitor.
*   cpf 0.5 pF (cap_cmim 18 x 18 um): first pole 0.5 pF / gm(mpd); with 0.3 pF and no dump the
*     31 <-> 32 glitch was 5 LSB. It goes to vss, not vddl (start-up: pf starts low and mpd pulls it up).
*   xqc Nx=4: 0.9 mA at full code (0.23 mA an emitter), so ce keeps the same ln term as at 100 uA.
*   qref Nx=2 (72 uA an emitter, near the bias block's 100 uA reference density); rer = 1.80 kohm
*     (rppd w = 1 um): Iref = 0.26 V / 1.80 kohm = 145 uA at tt, sized for h1 at code 63 of 150 mV or
*     more on the dfe parent at every corner (there the slicers' outputs drive the tap pair: 0.93 to
*     0.98 times the block bench's figure) while the summer's main pair keeps its Vbc under 0.3 V at
*     ss_cold (1.76 kohm, with the summer's RE at 340 ohm, put it at 0.305 V there); rcr = 1.2 kohm (0.18 V) in its collector keeps its Vce under 1.4 V at
*     ff_cold while its Vbc stays negative at ss_cold.
*   mpd2, mpo2: sg13_hv_pmos w = 80 um (ng = 8) l = 1 um, the current density of lvl_dac's reference
*     mirror (Vsg about 1.0 V at tt); hv because mpo2's drain (vbn, 0.5 V) is 2 V below its source.
*   rb = (0.3 V + Vt*ln(1.5 mA/(4*Ir))) / Ir = 3.3 kohm, rr = (vdd - 1.12 V)/Ir = 13.8 kohm,
*     Ir = 100 uA (rppd w=0.5u).
* Inverters: lv nmos 0.5u / pmos 1u, L = 0.13 um, on vddl.
* Figures: docs/notes/tap_dac.md (the block bench at four corners, with its run).
.subckt tap_dac d0 d1 d2 d3 d4 d5 itap vb vddl vcc vss
* iu = Iref/64 = 2.3 uA, K = 7 (LSB = K*iu = 16 uA at tt)
.param wu = 0.5u
* wu: cell width per unit at L = 1 um (2 uA at ~0.2 V overdrive; small gates so that vbn comes up fast)
.param wsw = 4u
* wsw: switch width, the same for every bit (equal gate loads, so every bit switches at the same instant);
* wide enough that bit 5's 64 uA drops only a few tens of mV (a 1 um switch cost bit 5 3 %, a DNL of -1)
.param mpm = 4
* mpm: mpo = 4 x mpd, so gno is charged and held by 4 x I_dac (start-up and settling 4 times faster)
.param wo = 8u
* wo: unit of mnd (mpm units) and mno (kmir units): 7 x 8 um at L = 0.25 um carry 0.87 mA at about 0.1 V of overdrive;
* the short L keeps gno's capacitance to about 0.2 pF
.param kmir = 7
* kmir: mno units; K = (mpo/mpd) * (mno/mnd) = mpm * kmir / mpm = 7 (h1 at code 63 about 0.17 V, see Range)
.param lrer = {(1.80k - 70.1)/256.9*1u}
* lrer: rer = 1.80 kohm, rppd w=1u: Iref = (vb - Vbe(qref)) / rer = 0.26 V / 1.80 kohm = 145 uA at tt
.param lrcr = {(1.2k - 70.1)/256.9*1u}
* lrcr: rcr = 1.2 kohm, rppd w=1u: 0.17 V at 145 uA off qref's Vce
.param lrb = {(3.3k - 140.2)/507.8*1u}
* lrb: rb = 3.3 kohm (Ir*rb = 0.33 V)
.param lrr = {(13.8k - 140.2)/507.8*1u}
* lrr: rr = (vdd - 1.12)/100u = 13.8 kohm
* ---- reference ----
xqref nrc vb eref vss npn13G2 Nx=2
xrer eref vss vss rppd w=1u l={lrer}
xrcr nrc nrd vss rppd w=1u l={lrcr}
xmpd2 nrd nrd vcc vcc sg13_hv_pmos w=80u l=1u ng=8 ad=18.2p as=18.2p pd=107.2u ps=107.2u
xmpo2 vbn nrd vcc vcc sg13_hv_pmos w=80u l=1u ng=8 ad=18.2p as=18.2p pd=107.2u ps=107.2u
xmr vbn vbn vss vss sg13_lv_nmos w={wu} l=1u ng=1 m=64 ad={wu*0.34u} as={wu*0.34u} pd={2*(wu+0.34u)} ps={2*(wu+0.34u)}
* ---- code buffers (two inverters a bit) ----
xi0an db0 d0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xi0ap db0 d0 vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xi0bn dt0 db0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xi0bp dt0 db0 vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xi1an db1 d1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xi1ap db1 d1 vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xi1bn dt1 db1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xi1bp dt1 db1 vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xi2an db2 d2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xi2ap db2 d2 vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xi2bn dt2 db2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xi2bp dt2 db2 vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xi3an db3 d3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xi3ap db3 d3 vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xi3bn dt3 db3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xi3bp dt3 db3 vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xi4an db4 d4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xi4ap db4 d4 vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xi4bn dt4 db4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xi4bp dt4 db4 vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xi5an db5 d5 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xi5ap db5 d5 vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xi5bn dt5 db5 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xi5bp dt5 db5 vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
* ---- binary cells: source (2^k units on vbn) steered by two switches: to pf (gate dt_k) or to the dump pz (gate db_k) ----
xc0 sc0 vbn vss vss sg13_lv_nmos w={wu} l=1u ng=1 m=1 ad={wu*0.34u} as={wu*0.34u} pd={2*(wu+0.34u)} ps={2*(wu+0.34u)}
xs0 pf dt0 sc0 vss sg13_lv_nmos w={wsw} l=0.13u ng=1 m=1 ad={wsw*0.34u} as={wsw*0.34u} pd={2*(wsw+0.34u)} ps={2*(wsw+0.34u)}
xz0 pz db0 sc0 vss sg13_lv_nmos w={wsw} l=0.13u ng=1 m=1 ad={wsw*0.34u} as={wsw*0.34u} pd={2*(wsw+0.34u)} ps={2*(wsw+0.34u)}
xc1 sc1 vbn vss vss sg13_lv_nmos w={wu} l=1u ng=1 m=2 ad={wu*0.34u} as={wu*0.34u} pd={2*(wu+0.34u)} ps={2*(wu+0.34u)}
xs1 pf dt1 sc1 vss sg13_lv_nmos w={wsw} l=0.13u ng=1 m=1 ad={wsw*0.34u} as={wsw*0.34u} pd={2*(wsw+0.34u)} ps={2*(wsw+0.34u)}
xz1 pz db1 sc1 vss sg13_lv_nmos w={wsw} l=0.13u ng=1 m=1 ad={wsw*0.34u} as={wsw*0.34u} pd={2*(wsw+0.34u)} ps={2*(wsw+0.34u)}
xc2 sc2 vbn vss vss sg13_lv_nmos w={wu} l=1u ng=1 m=4 ad={wu*0.34u} as={wu*0.34u} pd={2*(wu+0.34u)} ps={2*(wu+0.34u)}
xs2 pf dt2 sc2 vss sg13_lv_nmos w={wsw} l=0.13u ng=1 m=1 ad={wsw*0.34u} as={wsw*0.34u} pd={2*(wsw+0.34u)} ps={2*(wsw+0.34u)}
xz2 pz db2 sc2 vss sg13_lv_nmos w={wsw} l=0.13u ng=1 m=1 ad={wsw*0.34u} as={wsw*0.34u} pd={2*(wsw+0.34u)} ps={2*(wsw+0.34u)}
xc3 sc3 vbn vss vss sg13_lv_nmos w={wu} l=1u ng=1 m=8 ad={wu*0.34u} as={wu*0.34u} pd={2*(wu+0.34u)} ps={2*(wu+0.34u)}
xs3 pf dt3 sc3 vss sg13_lv_nmos w={wsw} l=0.13u ng=1 m=1 ad={wsw*0.34u} as={wsw*0.34u} pd={2*(wsw+0.34u)} ps={2*(wsw+0.34u)}
xz3 pz db3 sc3 vss sg13_lv_nmos w={wsw} l=0.13u ng=1 m=1 ad={wsw*0.34u} as={wsw*0.34u} pd={2*(wsw+0.34u)} ps={2*(wsw+0.34u)}
xc4 sc4 vbn vss vss sg13_lv_nmos w={wu} l=1u ng=1 m=16 ad={wu*0.34u} as={wu*0.34u} pd={2*(wu+0.34u)} ps={2*(wu+0.34u)}
xs4 pf dt4 sc4 vss sg13_lv_nmos w={wsw} l=0.13u ng=1 m=1 ad={wsw*0.34u} as={wsw*0.34u} pd={2*(wsw+0.34u)} ps={2*(wsw+0.34u)}
xz4 pz db4 sc4 vss sg13_lv_nmos w={wsw} l=0.13u ng=1 m=1 ad={wsw*0.34u} as={wsw*0.34u} pd={2*(wsw+0.34u)} ps={2*(wsw+0.34u)}
xc5 sc5 vbn vss vss sg13_lv_nmos w={wu} l=1u ng=1 m=32 ad={wu*0.34u} as={wu*0.34u} pd={2*(wu+0.34u)} ps={2*(wu+0.34u)}
xs5 pf dt5 sc5 vss sg13_lv_nmos w={wsw} l=0.13u ng=1 m=1 ad={wsw*0.34u} as={wsw*0.34u} pd={2*(wsw+0.34u)} ps={2*(wsw+0.34u)}
xz5 pz db5 sc5 vss sg13_lv_nmos w={wsw} l=0.13u ng=1 m=1 ad={wsw*0.34u} as={wsw*0.34u} pd={2*(wsw+0.34u)} ps={2*(wsw+0.34u)}
* ---- filter and x2 output mirror ----
xmpd pf pf vddl vddl sg13_lv_pmos w=16u l=1u ng=1 ad=5.44p as=5.44p pd=32.68u ps=32.68u
* dump: the replica of mpd takes the cells that are off, so each cell's drain stays at one level
xmpz pz pz vddl vddl sg13_lv_pmos w=16u l=1u ng=1 ad=5.44p as=5.44p pd=32.68u ps=32.68u
xcpf pf vss cap_cmim w=18u l=18u
xmpo gno pf vddl vddl sg13_lv_pmos w=16u l=1u ng=1 m={mpm} ad=5.44p as=5.44p pd=32.68u ps=32.68u
xmnd gno gno vss vss sg13_lv_nmos w={wo} l=0.25u ng=1 m={mpm} ad={wo*0.34u} as={wo*0.34u} pd={2*(wo+0.34u)} ps={2*(wo+0.34u)}
xmno ce gno vss vss sg13_lv_nmos w={wo} l=0.25u ng=1 m={kmir} ad={wo*0.34u} as={wo*0.34u} pd={2*(wo+0.34u)} ps={2*(wo+0.34u)}
* ---- cascode and its base ----
xqc itap vcas ce vss npn13G2 Nx=4
xrr vcc vcas vss rppd w=0.5u l={lrr}
xqr vcas vcas er vss npn13G2 Nx=1
xrb er vss vss rppd w=0.5u l={lrb}
xcvas vcas vss cap_cmim w=11.5u l=11.5u
.ends tap_dac
