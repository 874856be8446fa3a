* tap_dac: 6-bit tap-weight DAC of the ilinkctlerx slice: an lv NMOS binary DAC at 1/2 scale,
* its sum filtered and mirrored x2 into one lv NMOS output under one npn13G2 cascode.
*
* Ports: d0 d1 d2 d3 d4 d5 itap vb vddl vcc vss
*   d0..d5: code, CMOS 0 / vddl, LSB first (the lane drives them through 1 kohm, 30 ps edges).
*   itap: current sink from the tail node of a dfe_sum tap pair (0.9 to 1.2 V over the corners
*     with the summer's feedback shifters; up to about 1.6 V at code 0, where nothing flows).
*   I(itap) = code * LSB, LSB = K * Iu = 4.2 uA at tt: 0 at code 0, about 0.26 mA at code 63.
*   Range: h1 = I(itap) * RL is about 50 mV at code 63 (the bench prints it per corner). It was
*     0.3 V (K = 12, LSB 25 uA) until the summer's device check at the extremes (dfe_sum's
*     bench: input +-0.2 V with a full tap) put its main pair 0.2 V into saturation at ss_hot:
*     the main pair alone at +-0.2 V uses all but about 60 mV of the knee rule there (Vbc 0.35
*     of 0.41 V), so the tap may lower the output by at most about 50 mV; and the DFE loop at
*     ss_hot did not close at 0.25 V of h1 (the slicer's dip reaches the summer in proportion to
*     h1, docs/notes/dfe_sum.md). The lane's training chose 10 to 23 mV of h1 (codes 2 to 4 of
*     the 25 uA LSB), now codes of about 12 to 28.
*   vb: not used (the port list is the blocks table's; the reference is ratiometric to the
*     summer's load instead, see Reference).
*
* Topology:
*   Reference: rref (rppd) from vcc into the diode-connected lv nmos mr (64 unit devices):
*     Iref = (vcc - Vgs)/rref = 159 uA at tt (an op run: vbn 0.42 V, vcc draws 259 uA with vcas's
*     100 uA), 2.5 uA in each of mr's units; the cells' units deliver Iu = 2.1 uA at itap through
*     the output mirror's bow (1.58 mA at code 63 with the x12 output this block had; K = 2
*     now). It charges the 127 unit gates on vbn (about 0.6 pF) from 0 to Vth in
*     about 2 ns after power-up (with 32 uA into 1.4 pF of L = 2 um gates it took some 17 ns).
*     rref is rppd like the summer's load RL, so h1 = I(itap) * RL does not follow the
*     sheet-resistance corner; it follows vcc - Vgs(mr) and the output mirror's bow: h1 per LSB
*     0.69 to 1.0 mV over the corners (the LSB itself 3.2 to 5.4 uA; the bench prints both).
*   Binary cells: bit k is an lv nmos source of 2^k units (m = 2^k unit devices, gate on vbn, the
*     mirror of mr) steered by two lv nmos switches: to pf (gate dt_k = the code bit through two
*     inverters on vddl) or to the dump pz (gate db_k, its complement after one inverter). pf is
*     the diode-connected lv pmos mpd on vddl, pz its replica mpz: each cell's drain stays at
*     one level whichever way it is steered, so switching draws no charge from pf. mpd carries
*     I_dac = code * Iu. No HBT carries a small current.
*   Filter and output: mpd's gate node pf carries a MIM capacitor cpf to vss; mpo (4 x mpd)
*     copies 4 I_dac into the diode-connected lv nmos mnd, whose gate gno drives the output lv
*     nmos mno (half of mnd): K = 2. So the output is a low-pass copy of the binary sum: two
*     poles, cpf / gm(mpd) and C(gno) / gm(mnd), near 0.3 to 1 ns at the upper codes (slower at
*     the lowest codes, where the diodes' gm is small). A binary major-carry step, whose cells
*     switch within some 20 ps of each other, makes a short spike of up to 31 LSB in I_dac;
*     the poles spread it to the bench's glitch figure. The transfer is monotonic by
*     construction: the binary cells add exactly and the two mirrors are monotonic.
*   Cascode: xqc, npn13G2 Nx=1, base on vcas, emitter on mno's drain (node ce), collector itap.
*     It keeps every lv MOS below vddl and holds ce near 0.3 V whatever itap does. vcas =
*     Vbe(qr) + Ir * rb from rr (rppd, vcc) into the diode-connected npn13G2 qr (Nx=1) over rb
*     (rppd), so vcas tracks Vbe: ce = vcas - Vbe(xqc) = Ir*rb - Vt*ln(I(itap)/Ir), about
*     0.3 V at full code (0.26 mA against the 100 uA of qr, the same emitter size). cvas (0.2 pF MIM) holds vcas: rr || (rb + 1/gm) is about 2.7 kohm,
*     0.55 ns, so vcas is up within a few ns of power-up.
* Bias current (tt): Iref 159 uA and vcas 100 uA from vcc (259 uA, op run); from vddl 126 uA (mpd + mpz, constant)
*   plus 4 I_dac (mpo, up to 0.55 mA); itap up to 0.26 mA (from the summer). Swing: none (a DC bias
*   that steps with the code); the output's own node is the summer's tap tail.
* Device voltages: every lv MOS sits between vss and vddl (ce <= vcas - 0.4 V at code 0);
*   the cascode sees Vce = itap - ce, about 0.6 to 0.9 V.
* Sizes (L = 1 um on the sources, for low lambda at a small gate area):
*   iu = 2.1 uA, K = 2: LSB = 4.2 uA, full scale 63 * 4.2 uA = 0.26 mA (the summer's about
*     +-50 mV at tt; see Range above).
*   Cells wu = 0.5 um per unit at L = 1 um: Iu = 2.1 uA at about 0.2 V of overdrive.
*   Switches 4 um, L = 0.13 um, the same for every bit: one gate load, so every bit switches at
*     the same instant; bit 5's 64 uA drops a few tens of mV.
*   mpd, mpz w = 16 um L = 1 um: 126 uA at about 0.2 V of overdrive, pf about vddl - 0.6 V,
*     so the cells' drains sit near 0.5 V; mpo = 4 units of them.
*   mnd 4 x 8 um, mno 2 x 8 um, L = 0.25 um: mnd carries 4 I_dac (0.53 mA at code 63), mno half of
*     that, at about 0.1 V of overdrive, saturated at ce = 0.3 V; gno (about 0.1 pF) is the second
*     pole's capacitor. mpo stays 4 mpd (0.53 mA from vddl at code 63) for the start-up below; an
*     output of 12 units carried the 1.6 mA of the earlier range. With L = 0.5 um and a
*     1:1 mpo, gno (1 pF) charged by I_dac alone took over 15 ns to come up at code 8 after
*     power-up; mpo = 4 mpd and the short L make it about 16 times faster.
*   cpf 0.5 pF (cap_cmim 18 x 18 um): first pole 0.5 pF / gm(mpd); with 0.3 pF and no dump the
*     31 <-> 32 glitch was 5 LSB. It goes to vss, not vddl: tied to vddl it rose with vddl at
*     power-up, held mpd off, and pf came down only by I_dac (some 17 ns at code 8); from vss
*     pf starts low and mpd pulls it up at once.
*   xqc Nx=1: 0.26 mA at full code, the least capacitance on the summer's tap tail (Nx=4 carried
*     the earlier 1.6 mA).
*   rref = 13.1 kohm (rppd w=0.5u: R = 140.2 + 507.8*l[um]): (vdd - 0.45 V)/(64 iu) = 16 kohm
*     scaled by 259/300 (for h1 = 0.3 V at code 63 at tt with K = 12, 13.8 kohm), then by 0.95
*     (13.8 kohm left 0.228 V at ss_hot); kept with K = 2, which sets the range now.
*   rb = (0.3 V + Vt*ln(1.5 mA/(4*Ir))) / Ir = 3.3 kohm (sized for the earlier Nx=4 at 1.5 mA;
*     the same ln term as Nx=1 at 0.375 mA, so ce stays near 0.3 V at the new full code), rr = (vdd - 1.12 V)/Ir = 13.8 kohm,
*     Ir = 100 uA (rppd w=0.5u).
* Inverters: lv nmos 0.5u / pmos 1u, L = 0.13 um, on vddl.
.subckt tap_dac d0 d1 d2 d3 d4 d5 itap vb vddl vcc vss
* iu = 2.1 uA, K = 2 (LSB = K*iu = 4.2 uA)
.param wu = 0.5u
* wu: cell width per unit at L = 1 um (2 uA at ~0.2 V overdrive; small gates so that vbn comes up fast)
.param wsw = 4u
* wsw: switch width, the same for every bit (equal gate loads, so every bit switches at the same instant);
* wide enough that bit 5's 64 uA drops only a few tens of mV (a 1 um switch cost bit 5 3 %, a DNL of -1)
.param mpm = 4
* mpm: mpo = 4 x mpd, so gno is charged and held by 4 x I_dac (start-up and settling 4 times faster)
.param wo = 8u
* wo: unit of mnd (mpm units) and mno (kmir units): 2 x 8 um at L = 0.25 um carry 0.26 mA; 12 of them carried 1.5 mA at ~0.15 V
* overdrive; the short L keeps gno's capacitance to about 0.25 pF
.param kmir = 2
* kmir: mno units; K = (mpo/mpd) * (mno/mnd) = mpm * kmir / mpm = 2 (12 gave h1 = 0.3 V at code 63:
* more than the summer's main pair tolerates at the input's extremes, see Range)
.param lref = {(13.1k - 140.2)/507.8*1u}
* lref: rref = 13.1 kohm, rppd w=0.5u: (vdd - 0.45)/(64*iu) = 16 kohm gave h1 = 259 mV at code 63 (tt,
* the bow of the output mirror and 96 % steering in the summer), so 16 k * 259/300 = 13.8 k for 0.3 V;
* times 0.95 for h1 at code 63 of at least 0.23 V at ss_hot (0.228 V with 13.8 k), all with K = 12; kept
* with K = 2 (h1 at code 63 about 53 mV at tt, 45 mV at ss_hot)
.param lrb = {(3.3k - 140.2)/507.8*1u}
* lrb: rb = 3.3 kohm (Ir*rb = 0.33 V)
.param lrr = {(13.8k - 140.2)/507.8*1u}
* lrr: rr = (vdd - 1.12)/100u = 13.8 kohm
* ---- reference ----
xrref vcc vbn vss rppd w=0.5u l={lref}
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
xqc itap vcas ce vss npn13G2 Nx=1
xrr vcc vcas vss rppd w=0.5u l={lrr}
xqr vcas vcas er vss npn13G2 Nx=1
xrb er vss vss rppd w=0.5u l={lrb}
xcvas vcas vss cap_cmim w=11.5u l=11.5u
.ends tap_dac
