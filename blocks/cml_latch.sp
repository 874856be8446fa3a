* cml_latch: npn13G2 CML D latch for the 1:2 tree and the error path's retiming
*
* Ports: d_p d_n ck_p ck_n q_p q_n vb vcc vss
* Topology: resistor loads rl_p/rl_n (rppd) to vcc; on top the data pair (qd_p, qd_n) and
*   the cross-coupled hold pair (qh_p, qh_n) share the load nodes q_p/q_n; below them the
*   clock pair (qc_p feeds the data pair, qc_n the hold pair); below that the tail qt (base on
*   vb, emitter resistor re to vss). The clock pair is driven through the latch's own emitter
*   followers qf_p/qf_n (pull-down rf_p/rf_n, rppd), so ck_p/ck_n are level A like every port.
*   The dividers use cml_latch_r, this latch with a reset branch; this one has none.
* Polarity: transparent while ck_p > ck_n (q follows d, non-inverting: d_p high gives q_p
*   high); holds while ck_p < ck_n.
* Levels: all ports level A. q_p/q_n swing from vcc down to about vcc - 0.29 V (0.58 Vppd);
*   vcc - 0.28 V in the low-current setting.
* Parameters (instance): itail (tail current), ifol (each follower's current), vsw (swing per side,
*   itail * rl). Two settings are used:
*   - full speed (the defaults: itail 0.45 mA, ifol 0.15 mA, vsw 0.293 V): the 1:2 tree's first
*     stage (5 Gb/s data, 2.5 GHz clock) and the error path's first flip-flop;
*   - low current (itail 0.2 mA, ifol 0.1 mA, vsw 0.28 V): the 1:2 tree's second stage and the
*     error path's second flip-flop (2.5 Gb/s data, 1.25 GHz clock: 400 ps bits, so a load time
*     constant of 1.4 kohm * about 25 fF = 35 ps is still a tenth of a bit).
* Bias current (tt): full speed: tail 0.45 mA, each follower about 0.15 mA: 0.74 mA in all;
*   low current: tail 0.2 mA, followers 0.1 mA each: 0.4 mA in all.
* Sizes (rppd resistances from the kit's fit at tt: w = 1 um: R = 70.1 + 256.9*l[um] ohm;
*   w = 0.5 um: R = 140.2 + 507.8*l[um] ohm; an op run of the kit's rppd gives 650.7 ohm at
*   w = 1 um, l = 2.26 um and 470.9 ohm at l = 1.56 um):
*   re  (0.212 V + Vt*ln(0.45 mA/itail))/itail: vb (about 1.04 V) less Vbe at 0.45 mA leaves
*       about 0.21 V across it; Vbe falls by Vt*ln(0.45 mA/itail) at a smaller current, so the
*       drop grows by as much: 471 ohm at 0.45 mA, 1165 ohm at 0.2 mA. rppd like the loads so
*       the swing (I*RL) tracks RL/RE.
*   rl  vsw/itail: 0.45 mA * 651 ohm = 0.29 V swing per side. 667 ohm (0.3 V) was the first
*       value; 651 ohm keeps a conducting data or hold device above 0.3 V Vce at ss_hot
*       (Vbe 0.7 V less the swing). At 0.2 mA Vbe is 21 mV lower, so vsw is 0.28 V: 1400 ohm.
*   rf  1.4683 V/ifol: 9.79 kohm, 0.15 mA at an emitter near 1.47 V, enough to pull the clock
*       pair's bases down within about 20 ps at 5 GHz; 14.7 kohm (0.1 mA) for the 1.25 GHz
*       clock, whose edges are about 40 ps from its buffer anyway.
*   qf, qc npn13G2 Nx=2: the followers' and the clock pair's Vbe drop by Vt*ln2 each, which
*       keeps the tail's Vce above 0.3 V at ss_cold (vcc 2.375 V, Vbe 0.94 V) even at the
*       clock's crossing (Nx=1 gave 0.27 V there).
*   qd, qh, qt npn13G2 Nx=1: 0.45 mA sits well above the 0.3 mA where fT is 120 GHz; at 0.2 mA
*       fT is below the 120 GHz of 0.3 mA, still far above what 2.5 Gb/s needs.
* Wire loads: the latch's internal nets are a few um long and carry none here; its outputs
*   carry their estimated wire load in the parent.
.subckt cml_latch d_p d_n ck_p ck_n q_p q_n vb vcc vss params: itail=0.45m ifol=0.15m vsw=0.293
* load: rl = vsw/itail (651 ohm at 0.45 mA, 1400 ohm at 0.2 mA), l = (rl - 70.1)/256.9 um at w = 1 um
.param rl_r = {vsw/itail}
.param rl_l = {(rl_r - 70.1)/256.9*1e-6}
* tail resistor: re = (0.212 V + Vt*ln(0.45 mA/itail))/itail (471 ohm at 0.45 mA, 1165 ohm at 0.2 mA),
* l = (re - 70.1)/256.9 um at w = 1 um
.param re_r = {(0.212 + 0.02585*ln(0.45m/itail))/itail}
.param re_l = {(re_r - 70.1)/256.9*1e-6}
* follower pull-down: rf = 1.4683 V/ifol (9.79 kohm at 0.15 mA, 14.7 kohm at 0.1 mA),
* l = (rf - 140.2)/507.8 um at w = 0.5 um
.param rf_r = {1.4683/ifol}
.param rf_l = {(rf_r - 140.2)/507.8*1e-6}
xrl_p vcc q_p vss rppd w=1u l={rl_l}
xrl_n vcc q_n vss rppd w=1u l={rl_l}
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
xre er vss vss rppd w=1u l={re_l}
* clock emitter followers, one Vbe down
xqf_p vcc ck_p ckf_p vss npn13G2 Nx=2
xqf_n vcc ck_n ckf_n vss npn13G2 Nx=2
xrf_p ckf_p vss vss rppd w=0.5u l={rf_l}
xrf_n ckf_n vss vss rppd w=0.5u l={rf_l}
.ends cml_latch
