* slicer: npn13G2 CML master-slave flip-flop, the DFE's data (and error) slicer at 5 GHz
*
* Ports: d_p d_n ck_p ck_n q_p q_n it_p it_n vb vcc vss
* Topology:
*   Clock: emitter followers qf_p/qf_n (Nx=2, pull-down rf_p/rf_n, rppd) shared by both
*     latches, so ck_p/ck_n are level A; the clock pairs sit one Vbe lower.
*   Master: loads rlm to vcc on nodes mp/mn. The degenerated input pair qi_p/qi_n (rdg to the
*     common node ei, own tail qti) is ALWAYS on: it tracks d at every instant. The
*     cross-coupled hold pair qh_p/qh_n gets its tail (qtm) through qm_h while ck_p > ck_n;
*     while ck_p < ck_n the clock pair's other side qm_d dumps that current into vcc through
*     the diode-connected qdd (which keeps qm_d's Vce near one Vbe). So the master tracks while
*     ck is low and regenerates/holds while ck is high, with the hold current (1.3 mA) above
*     the input pair's whole tail (0.9 mA) plus the trim.
*     Because the input pair and the trim currents are both present before and during the
*     regeneration, the threshold at speed equals the DC (tracking) threshold; with a clocked
*     input pair the trim acted alone during the clock crossing and the 5 GHz threshold was
*     1.3 to 2 times the DC one, varying with the corner.
*   Slave (transparent while ck_p > ck_n, holds while ck_p < ck_n): loads rls on q_p/q_n;
*     data pair qs_p/qs_n on mp/mn, hold pair qk_p/qk_n, clock pair qs_t/qs_h, tail qts.
*   So q takes the value of d at the rising edge of ck (ck_p rising above ck_n), a
*     clock-to-q after it, and holds it one clock period. Non-inverting: d_p > d_n gives
*     q_p > q_n.
*   Trim: it_p sinks current from mp (the master's q_p-side load node), it_n from mn.
*     q = 1 when (d_p - d_n) > Vth, Vth = +(it_p - it_n) * (rdg + re + ...), about +0.39 mV
*     per uA at tt (0.33 at ff_cold to 0.49 at ss_hot, following rppd and Vt): a positive
*     it_p - it_n raises the threshold; +-300 uA moves it about +-115 mV at tt.
*     Common-mode trim current (it_p + it_n) lowers the master's levels by 0.23 V per mA.
*   Neutralisation: qs_p's Cbc couples q_n into mp (qs_n's q_p into mn); as the slave turns
*     transparent its outputs move toward the middle and would push the master toward the
*     previous bit. The same capacitance (xcn, cap_cmim) from q_p to mp and q_n to mn
*     cancels it.
* Bias current (tt): input pair 0.9 mA, hold 1.3 mA, slave 0.9 mA, followers 2 x 0.15 mA:
*   about 3.4 mA.
* Swing: q_p/q_n from vcc down to about vcc - 0.3 V (0.6 Vppd, level A); the master's nodes
*   hold about 0.3 V differential plus the input pair's signal.
* Sizes:
*   rlm rppd w=2u l=1.52u (230 ohm): 1.3 mA * 230 ohm = 0.3 V held on the master; low enough
*       that the hold pair's Vce (Vbe less the held difference) stays above 0.3 V at ss_hot.
*   rdg rppd w=2u l=2.0u (292 ohm per side): with re (about 58 ohm at 0.45 mA) gives about
*       0.39 kohm: 150 mV moves about 0.37 mA of the 0.9 mA tail (incremental gain at
*       150 mV within 5 % of that at 0), and 300 uA of level moves the threshold ~115 mV.
*   rei, res rppd w=4u l=2.56u (182 ohm): 0.9 mA tails; rem rppd w=4u l=1.52u (115 ohm):
*       1.3 mA hold tail; all at vb = 1.04 V.
*   rls rppd w=2u l=2.32u (333 ohm): 0.9 mA * 333 ohm = 0.3 V; with about 50 fF of load (the
*       other path's feedback pair, the 1:2 tree's input and wire) the output time constant
*       is about 17 ps.
*   rf  rppd w=0.5u l=19u (9.8 kohm): 0.15 mA per follower.
*   qf, qm_h, qm_d, qs_t, qs_h npn13G2 Nx=2: lower Vbe in the clock path keeps the tails'
*       Vce above 0.3 V at ss_cold at the clock's crossing (as in cml_latch).
*   xcn cap_cmim 1.14 x 1.14 um (about 2 fF): the Cbc of one Nx=1 npn13G2 (cbco + cjc +
*       cjep, about 1.9 fF at zero bias).
*   other npn13G2 Nx=1: 0.45 to 1.3 mA per device is near the fT peak of one emitter.
.subckt slicer d_p d_n ck_p ck_n q_p q_n it_p it_n vb vcc vss
* clock followers (shared)
xqf_p vcc ck_p ckf_p vss npn13G2 Nx=2
xqf_n vcc ck_n ckf_n vss npn13G2 Nx=2
xrf_p ckf_p vss vss rppd w=0.5u l=19u
xrf_n ckf_n vss vss rppd w=0.5u l=19u
* ---- master ----
xrlm_p vcc mp vss rppd w=2u l=1.52u
xrlm_n vcc mn vss rppd w=2u l=1.52u
* trim: it_p and it_n are sinks (the trim DAC pulls current out of mp and mn)
vtp mp it_p 0
vtn mn it_n 0
* degenerated input pair, always on
xqi_p mn d_p ei_p vss npn13G2 Nx=1
xqi_n mp d_n ei_n vss npn13G2 Nx=1
xrdg_p ei_p ei vss rppd w=2u l=2.0u
xrdg_n ei_n ei vss rppd w=2u l=2.0u
xqti ei vb eri vss npn13G2 Nx=1
xrei eri vss vss rppd w=4u l=2.56u
* hold pair, switched on while ck_p > ck_n
xqh_p mn mp eh vss npn13G2 Nx=1
xqh_n mp mn eh vss npn13G2 Nx=1
xqm_h eh ckf_p etm vss npn13G2 Nx=2
xqm_d edd ckf_n etm vss npn13G2 Nx=2
xqdd vcc vcc edd vss npn13G2 Nx=1
xqtm etm vb erm vss npn13G2 Nx=1
xrem erm vss vss rppd w=4u l=1.52u
* ---- slave ----
xrls_p vcc q_p vss rppd w=2u l=2.32u
xrls_n vcc q_n vss rppd w=2u l=2.32u
xqs_p q_n mp es vss npn13G2 Nx=1
xqs_n q_p mn es vss npn13G2 Nx=1
xqk_p q_n q_p ek vss npn13G2 Nx=1
xqk_n q_p q_n ek vss npn13G2 Nx=1
xqs_t es ckf_p ets vss npn13G2 Nx=2
xqs_h ek ckf_n ets vss npn13G2 Nx=2
xqts ets vb ers vss npn13G2 Nx=1
xres ers vss vss rppd w=4u l=2.56u
xcn_p q_p mp cap_cmim w=1.14u l=1.14u
xcn_n q_n mn cap_cmim w=1.14u l=1.14u
.ends slicer
