* cml_latch: npn13G2 CML D latch for the dividers and the 1:2 tree
*
* Ports: d_p d_n ck_p ck_n q_p q_n vb vcc vss
* Topology: resistor loads rl_p/rl_n (rppd) to vcc; on top the data pair (qd_p, qd_n) and
*   the cross-coupled hold pair (qh_p, qh_n) share the load nodes q_p/q_n; below them the
*   clock pair (qc_p feeds the data pair, qc_n the hold pair); below that the tail qt (base on
*   vb, emitter resistor re to vss). The clock pair is driven through the latch's own emitter
*   followers qf_p/qf_n (pull-down rf_p/rf_n, rppd), so ck_p/ck_n are level A like every port.
* Polarity: transparent while ck_p > ck_n (q follows d, non-inverting: d_p high gives q_p
*   high); holds while ck_p < ck_n.
* Levels: all ports level A. q_p/q_n swing from vcc down to about vcc - 0.3 V (0.6 Vppd).
* Bias current (tt): tail 0.45 mA, each follower about 0.15 mA: 0.75 mA in all.
* Sizes:
*   re  rppd w=1u l=1.56u, about 470 ohm: vb (about 1.04 V) less Vbe at 0.45 mA leaves about
*       0.21 V across it, 0.45 mA; rppd like the loads so the swing (I*RL) tracks RL/RE.
*   rl  rppd w=1u l=2.26u, about 667 ohm: 0.45 mA * 667 ohm = 0.3 V swing per side.
*   rf  rppd w=0.5u l=19u, about 9.8 kohm: 0.15 mA at an emitter near 1.5 V, enough to pull
*       the clock pair's bases down within about 20 ps.
*   qf, qc npn13G2 Nx=2: the followers' and the clock pair's Vbe drop by Vt*ln2 each, which
*       keeps the tail's Vce above 0.3 V at ss_cold (vcc 2.375 V, Vbe 0.94 V) even at the
*       clock's crossing (Nx=1 gave 0.27 V there).
*   qd, qh, qt npn13G2 Nx=1: 0.45 mA sits well above the 0.3 mA where fT is 120 GHz.
.subckt cml_latch d_p d_n ck_p ck_n q_p q_n vb vcc vss
xrl_p vcc q_p vss rppd w=1u l=2.26u
xrl_n vcc q_n vss rppd w=1u l=2.26u
* data pair: d_p's collector on q_n, so q_p rises with d_p
xqd_p q_n d_p ed vss npn13G2 Nx=1
xqd_n q_p d_n ed vss npn13G2 Nx=1
* cross-coupled hold pair
xqh_p q_n q_p eh vss npn13G2 Nx=1
xqh_n q_p q_n eh vss npn13G2 Nx=1
* clock pair: ck_p side feeds the data pair (transparent while ck_p > ck_n)
xqc_p ed ckf_p et vss npn13G2 Nx=2
xqc_n eh ckf_n et vss npn13G2 Nx=2
* tail
xqt et vb er vss npn13G2 Nx=1
xre er vss vss rppd w=1u l=1.56u
* clock emitter followers, one Vbe down
xqf_p vcc ck_p ckf_p vss npn13G2 Nx=2
xqf_n vcc ck_n ckf_n vss npn13G2 Nx=2
xrf_p ckf_p vss vss rppd w=0.5u l=19u
xrf_n ckf_n vss vss rppd w=0.5u l=19u
.ends cml_latch
