* slicer: npn13G2 CML master-slave flip-flop with a trimmed preamplifier, the DFE's data (and error)
* slicer at 5 GHz
*
* Ports: d_p d_n ck_p ck_n q_p q_n it_p it_n vb vcc vss
* Instance parameters: rdg, rlp, rep, ntp, wlp (the preamplifier; defaults: the data slicers' sizes;
*   wlp is the load resistors' width in um)
* Topology:
*   Preamplifier (always on): the degenerated pair qp_p/qp_n (rdg to the common node ep, tail
*     qtp) with loads rlp to vcc on its two output nodes, which are the ports it_p and it_n
*     themselves (it_p rises with d_p). The trim and level DACs sink their currents there, so
*     the threshold is set in this stage and the master never sees the trim.
*   Master: loads rlm on mp/mn; an undegenerated input pair qi_p/qi_n on it_p/it_n, always on,
*     with its own small tail qti; a cross-coupled hold pair qh_p/qh_n whose tail (qtm) a clock
*     pair switches in (qm_h) while ck_p > ck_n, and dumps into vcc (qm_d, through the
*     diode-connected qdd, which keeps qm_d's Vce near one Vbe) while ck_p < ck_n. So the
*     master tracks while ck is low and regenerates/holds while ck is high.
*   Why a limiting stage ahead of the master, not only a larger hold tail: in the half-rate DFE
*     the next 10 Gb/s bit reaches d half-way through the hold, and everything that feeds the
*     master's nodes then pulls against the held state. With the trim in the master's loads that
*     was the whole input tail plus up to 0.37 mA of trim and level, and the held difference has
*     to stay under about 0.3 V (it is the hold pair's forward base-collector voltage), so a hold
*     tail of twice that (about 2.6 mA) left the hold pair too little difference to stay switched
*     at 125 C (a DC hold test at ss_hot: it held only 0.2 mA beyond the opposing input). Here the
*     preamplifier takes the trim, and the master's input pair is a limiter: fully switched by a
*     few tens of mV, it can never pull more than its own 0.25 mA against the hold, whatever the
*     input or the trim; the 2.0 mA hold tail is eight times that (the rule ih >= 2 * (opposing
*     current) with a wide margin, because the hold pair's usable strength at ss_hot is only
*     about 0.3 * ih). The preamplifier adds about 5 ps (200 ohm into about 25 fF) to the
*     DFE loop; its linear range covers the summer's output (+-0.2 V of signal and a tap of at
*     most about 60 mV, tap_dac's header) and the trim.
*     The input stages are always on, so the threshold at speed equals the DC (tracking)
*     threshold; with a clocked input pair the trim acted alone during the clock crossing and
*     the 5 GHz threshold was 1.3 to 2 times the DC one.
*   Slave (transparent while ck_p > ck_n, holds while ck_p < ck_n): loads rls on q_p/q_n;
*     data pair qs_p/qs_n on mp/mn, hold pair qk_p/qk_n, clock pair qs_t/qs_h, tail qts.
*   So q takes the value of d at the rising edge of ck (ck_p rising above ck_n), a
*     clock-to-q after it, and holds it one clock period. Non-inverting: d_p > d_n gives
*     q_p > q_n.
*   Trim: I(it_p) lowers it_p, I(it_n) lowers it_n. q = 1 when (d_p - d_n) > Vth, with
*     Vth = (I(it_p) - I(it_n)) * (rdg + 2 Vt / ipre) near zero (292 + 58 ohm at tt); at
*     300 uA, Vth = 300 uA * rdg + Vt ln((ipre + 300 uA)/(ipre - 300 uA)), about 116 mV at tt,
*     as before this stage existed: about 0.39 mV per uA at tt over +-300 uA (the bench prints
*     it per corner). A positive I(it_p) - I(it_n) raises the
*     threshold. The bench prints it at +-300 uA, +60 uA and +-360 uA, and the slope.
*     Common-mode trim current (I(it_p) + I(it_n)) lowers it_p/it_n by rlp per mA (0.2 V/mA).
*   Neutralisation: qs_p's Cbc couples q_n into mp (qs_n's q_p into mn); as the slave turns
*     transparent its outputs move toward the middle and would push the master toward the
*     previous bit. The same capacitance (xcn, cap_cmim) from q_p to mp and q_n to mn cancels it.
* Error slicer (the dfe's xslx: instance parameters rdg=300 rlp=120 rep=108 ntp=2 wlp=8; everything
*   after the preamplifier is the data slicer's):
*   Why: the level DAC steers 0.70 mA and the error slicer's trim (90 uA when this stage was
*   sized: up to about 0.82 mA of difference, 0.87 mA on one side, at ff_cold with both at their
*   end codes; its own trim DAC now carries 320 uA, trim_dac ifs=320u in parents/dfe.sp, about
*   0.16 mA more at its end codes) into the preamplifier's loads. The data slicer's 0.9 mA preamplifier can balance that only with one
*   side of its pair nearly off: its threshold grew fast near the ends (0.35 to 0.45 mV/uA),
*   reached +0.35 V of the summer's range at ss_hot and had no threshold at all once the level
*   plus trim passed the tail, and its gain near the threshold, where the sign-sign LMS puts the
*   level (about 0.2 V), was compressed. So the error slicer's preamplifier carries 1.6 mA, about
*   twice the largest one-sided level-plus-trim current, and stays in its linear range (its weak
*   side keeps at least (1.6 - 0.82)/2 = 0.39 mA): the threshold is rdg * I plus a small Vt term,
*   nearly linear in the code, 55 to 58 mV per 7 codes at tt.
*   ipre 1.6 mA: qtp Nx=2 (0.8 mA an emitter, Vbe about 0.867 V at tt), rep = (1.04 - 0.867) /
*       1.6 mA = 108 ohm (w=4u). The input pair stays Nx=1 (0.4 to 1.2 mA a device), so its input
*       capacitance stays small (the bench: 3.6 fF a leg against 4.1 fF for the data slicer).
*   rdg 300 ohm a side: the level's range. Vth = rdg * I + Vt ln((ipre + I)/(ipre - I)): 0.68 mA
*       gives about 0.25 V at tt (the data level found at tt, 0.18 V, lies near code 55), and the
*       ends with the trim at its end code the same way reach -0.38 / +0.37 V at tt and -0.40 / +0.39 V
*       at ss_hot with the 320 uA trim (the lvl_dac bench at d45b83a; +-0.32 V with the 90 uA trim),
*       beyond the summer's swing of +-0.35 V: levels and trims together at their ends give thresholds
*       no data reaches (342 ohm reached 0.337 V at ss_hot with the 90 uA trim). Trim: rdg + 2 Vt/ipre
*       = 332 ohm at tt, so a +-90 uA trim would move this slicer's threshold by about +-30 mV
*       (+-35 mV on a data slicer): short of the error slicer's own offset in two of 30 offset
*       samples, so its trim DAC carries 160 uA (-61 / +57 mV at its input at tt, the trim DAC's
*       block bench: docs/notes/trim_dac.md).
*   rlp 120 ohm: the loads carry ipre plus the DACs' 0.8 mA; at the data's extremes one side
*       takes the whole tail plus both DACs (about 2.6 mA), 0.31 V below vcc, which keeps the
*       input pair's Vbc under 0.3 V with d at vcc - 0.075 V. With rlp/(rdg + re) the
*       preamplifier's gain is about 0.33 (0.52 for the data slicer) and the tracking gain to the
*       master about 0.16 at tt, flat over the level range (0.160 at code 56, 0.162 at mid).
*   wlp 8 um (l 3.46 um) for those 120 ohm: at the data slicer's 2 um the resistor was 0.66 um long
*       (1.3 um2), and the kit's mismatch of so small an rppd, times the 1 to 1.5 mA that each load
*       carries here, reached the pads divided by this slicer's small gain to its preamplifier's
*       output (0.11 at ss_hot): with the loads' mismatch alone, 1 to 74 mV at the pads over four
*       ss_hot samples (scripts/offset_by_block.py). 21 times the area is about 4.6 times less sigma;
*       the larger resistor's capacitance sits on the error slicer's own output nodes, outside the
*       DFE loop.
*   Current: 0.7 mA more than a data slicer from vcc (about 5.1 mA at tt, the DACs' currents on top).
* Bias current (tt, vb = 1.04 V): preamplifier 0.9 mA, master input 0.25 mA, hold 2.0 mA,
*   slave 0.9 mA, followers 2 x 0.15 mA: about 4.35 mA (the DACs' currents come on top,
*   through rlp).
* Swing: q_p/q_n from vcc down to about vcc - 0.3 V (0.6 Vppd, level A). it_p/it_n: up to
*   ipre * rlp = 0.18 V of differential, level A, common mode lowered by the trim. Master:
*   (ih + iin) * rlm = 0.28 V held with the input, (ih - iin) * rlm = 0.22 V against it.
* Sizes (rppd from the kit's fit at tt: w = 1 um: R = 70.1 + 256.9*l[um] ohm; w = 2 um:
*   R = 35.05 + 128.45*l[um] ohm; w = 4 um: R = 17.5 + 64.2*l[um] ohm):
*   ipre 0.9 mA, rdg 292 ohm per side (w=2u l=2.0u): Vth per uA = rdg + 2 Vt/ipre. A data
*       slicer's preamplifier carries only its trim DAC (90 uA steered, all of it on one side at
*       code 0 or 63): ipre is ten times that, so the pair stays in its steering range (the
*       error slicer's instance, sized for the level DAC as well, is described above).
*   rep 182 ohm (w=4u l=2.56u): (vb - Vbe(0.9 mA)) / ipre = (1.04 - 0.876) / 0.9 mA.
*   rlp 200 ohm: up to (ipre + 0.09 mA) * rlp = 0.2 V below vcc, which keeps qp's Vbc under
*       0.3 V with d at vcc - 0.25 V +- 0.175 V; output pole with about 25 fF near 30 GHz.
*   iin 0.25 mA, rei = (vb - Vbe(0.25 mA)) / iin = (1.04 - 0.814) / 0.25 mA = 904 ohm:
*       the master's input tail, the only current that can oppose the hold.
*   rci 1.2 kohm in the master input tail's collector: 0.3 V at 0.25 mA. The pair's emitters
*       sit one Vbe under level A, so without it the tail saw 1.46 V of Vce at tt (over the
*       1.4 V limit); with it about 1.2 V at ff_cold and still 0.7 V at ss_cold.
*   ih 2.0 mA, rem = (vb - Vbe(0.5 mA per emitter)) / ih = (1.04 - 0.862) / 2.0 mA = 89 ohm,
*       qtm Nx=4 (a low current density keeps vb - Vbe, and ih, up at 125 C).
*   rlm 124 ohm = 0.28 V / (ih + iin): the hold pair's Vbc stays under 0.3 V (0.3 V / 2.25 mA
*       gave 0.315 V at tt); held against the input the difference is still
*       (ih - iin) * rlm = 0.22 V.
*   qh Nx=4: 1 to 2 mA per device (0.25 to 0.5 mA an emitter). Two emitters halved the series
*       resistance that weakens the hold (Nx=1 held 30 % less against an opposing current in the
*       DC hold test); four are for the self-heating: the held device carries the hold tail every
*       hold phase and the other nothing, so after a run of one bit the pair is hotter on the held
*       side, and its Vbe difference (about 1.5 to 2 mV/K) pulls the regeneration toward that bit.
*       Referred to the input it is divided by the tracking gain (0.17 at ss_hot), so it was the
*       largest part of the clocked threshold's shift after a run of one bit (Nx=2: the pair 3.0 K
*       apart and the threshold 19 mV toward the held bit after 20 ns of it at ss_hot; Nx=4: 1.5 K
*       and 14 mV, the rest mostly the preamplifier's and the master input pair's own, 7 mV). The
*       kit's thermal resistance falls as Nx^-0.9 (rth 3.26 kK/W at Nx=4 against 6.08 kK/W at
*       Nx=2); the cost is the larger capacitance on mp/mn: clock-to-q 0.2 to 2.3 ps longer and
*       the DFE loop 0.7 to 3.7 ps longer over the four corners (docs/notes/slicer.md), no current.
*   rls 320 ohm = 0.29 V / 0.9 mA: the swing that is also the slave pairs' Vbc (333 ohm gave
*       0.312 V at tt); with about 55 fF of load (the
*       other path's feedback input, the 1:2 tree's input and 15 fF of wire) the output time
*       constant is about 18 ps.
*   res 182 ohm (w=4u l=2.56u): 0.9 mA slave tail.
*   rf  9.8 kohm (w=0.5u l=19u): 0.15 mA per follower.
*   qm_h, qm_d Nx=4 (0.5 mA per emitter), qdd Nx=2; qf, qs_t, qs_h Nx=2: a lower Vbe in the
*       clock path keeps the tails' Vce up at ss_cold at the clock's crossing (as in cml_latch).
*   xcn cap_cmim 1.14 x 1.14 um (about 2 fF): the Cbc of one Nx=1 npn13G2 (cbco + cjc +
*       cjep, about 1.9 fF at zero bias).
*   other npn13G2 Nx=1: 0.25 to 0.9 mA per device.
.subckt slicer d_p d_n ck_p ck_n q_p q_n it_p it_n vb vcc vss params: rdg=291.95 rlp=200 rep=181.85 ntp=1 wlp=2
* preamplifier (instance parameters; the defaults are the data slicers' sizes, the error slicer's
* instance sets its own, see Error slicer): load rlp at w = wlp um, l = (rlp * wlp - 70.1)/256.9 um
* (the kit's fit R = (70.1 + 256.9 * l[um]) / w[um]; at w = 2 um that is (rlp - 35.05)/128.45 um);
* degeneration rdg a side, l = (rdg - 35.05)/128.45 um at w = 2 um (291.95 ohm: l = 2.0 um);
* tail emitter resistor rep, l = (rep - 17.5)/64.2 um at w = 4 um (181.85 ohm: l = 2.56 um)
.param rlp_l = {(rlp*wlp - 70.1)/256.9*1e-6}
.param rdg_l = {(rdg - 35.05)/128.45*1e-6}
.param rep_l = {(rep - 17.5)/64.2*1e-6}
* master input tail: rei = (1.04 - 0.814)/0.25 mA; l = (rei - 70.1)/256.9 um at w = 1 um
.param rei_r = {(1.04 - 0.814)/0.25e-3}
.param rei_l = {(rei_r - 70.1)/256.9*1e-6}
* master input tail's collector resistor: rci = 0.3 V / 0.25 mA = 1.2 kohm; l = (rci - 70.1)/256.9 um at w = 1 um
.param rci_l = {(0.3/0.25e-3 - 70.1)/256.9*1e-6}
* hold tail: rem = (1.04 - 0.862)/2.0 mA; l = (rem - 17.5)/64.2 um at w = 4 um
.param rem_r = {(1.04 - 0.862)/2.0e-3}
.param rem_l = {(rem_r - 17.5)/64.2*1e-6}
* master load: rlm = 0.28 V/(ih + iin) = 0.28/2.25 mA; l = (rlm - 35.05)/128.45 um at w = 2 um
.param rlm_r = {0.28/2.25e-3}
.param rlm_l = {(rlm_r - 35.05)/128.45*1e-6}
* slave load: rls = 0.29 V / 0.9 mA = 320 ohm; l = (rls - 35.05)/128.45 um at w = 2 um
.param rls_l = {(0.29/0.9e-3 - 35.05)/128.45*1e-6}
* clock followers (shared)
xqf_p vcc ck_p ckf_p vss npn13G2 Nx=2
xqf_n vcc ck_n ckf_n vss npn13G2 Nx=2
xrf_p ckf_p vss vss rppd w=0.5u l=19u
xrf_n ckf_n vss vss rppd w=0.5u l=19u
* ---- preamplifier: its output nodes are it_p and it_n, where the trim DACs sink ----
xrlp_p vcc it_p vss rppd w={wlp*1e-6} l={rlp_l}
xrlp_n vcc it_n vss rppd w={wlp*1e-6} l={rlp_l}
xqp_p it_n d_p ep_p vss npn13G2 Nx=1
xqp_n it_p d_n ep_n vss npn13G2 Nx=1
xrdg_p ep_p ep vss rppd w=2u l={rdg_l}
xrdg_n ep_n ep vss rppd w=2u l={rdg_l}
xqtp ep vb erp vss npn13G2 Nx={ntp}
xrep erp vss vss rppd w=4u l={rep_l}
* ---- master ----
xrlm_p vcc mp vss rppd w=2u l={rlm_l}
xrlm_n vcc mn vss rppd w=2u l={rlm_l}
* input pair, always on, undegenerated (a limiter: at most iin against the hold)
xqi_p mn it_p ei vss npn13G2 Nx=1
xqi_n mp it_n ei vss npn13G2 Nx=1
xrci ei eci vss rppd w=1u l={rci_l}
xqti eci vb eri vss npn13G2 Nx=1
xrei eri vss vss rppd w=1u l={rei_l}
* hold pair, switched on while ck_p > ck_n
xqh_p mn mp eh vss npn13G2 Nx=4
xqh_n mp mn eh vss npn13G2 Nx=4
xqm_h eh ckf_p etm vss npn13G2 Nx=4
xqm_d edd ckf_n etm vss npn13G2 Nx=4
xqdd vcc vcc edd vss npn13G2 Nx=2
xqtm etm vb erm vss npn13G2 Nx=4
xrem erm vss vss rppd w=4u l={rem_l}
* ---- slave ----
xrls_p vcc q_p vss rppd w=2u l={rls_l}
xrls_n vcc q_n vss rppd w=2u l={rls_l}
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
