* cml_latch_r: npn13G2 CML D latch with an active-low CMOS reset, for the clock dividers
*
* Ports: d_p d_n ck_p ck_n q_p q_n rst_n vb vcc vss
*   rst_n: CMOS level (0 .. vddl), active low. While rst_n is low the latch is forced to
*   q_p high, q_n low (q = 1) whatever d and ck do; with rst_n high it is cml_latch.
* Topology: cml_latch (loads rl, data pair qd, hold pair qh, clock pair qc, tail qt on vb with
*   re, clock followers qf with rf) plus
*   - a reset branch at the clock pair's level: qr (npn13G2 Nx=2, emitter on the clock pair's
*     common emitter et) under a cascode qrc (base on vcc, collector on q_n). When qr's base rb
*     is above the high clock follower output it takes the tail current, which flows through
*     qrc into q_n's load: q_n = vcc - I*RL, q_p = vcc. The cascode keeps qr's Vce near one
*     Vbe (qr on q_n directly would see vcc less two Vbe, 1.7 V at ff_cold, over BVCEO).
*     rx (rhigh) from qrc's emitter xr to vss keeps a small current in qrc while qr is off, so
*     xr stays one Vbe under vcc and qr's Vce stays near 1 V (xr would float up to vcc).
*   - the level shifter that makes rb from rst_n: a divider rlc (vcc to rb) / rld (rb to vss)
*     sets rb's reset level; rsw in series with an hv NMOS mr (gate rst_n) in parallel with rld
*     pulls rb down to its run level while rst_n is high. Both levels are resistor ratios of
*     vcc (one resistor type), so they track the clock followers' levels, which also hang from
*     vcc; mr is sg13_hv because its drain sees rb's reset level (about 1.9 V).
* Levels (ratios of vcc):
*   reset: rb = vcc*rld/(rlc + rld) = 0.78 vcc = vcc - 0.55 V (tt), above the high follower
*     output (vcc - 0.67 V at 125 C .. vcc - 0.88 V at -40 C), so qr takes the tail; qr's
*     base-collector junction is then forward by rb - xr, about 0.3 V (not saturated: Vce 0.5 V).
*   run: rb = vcc*p/(rlc + p), p = rld || rsw = 0.40 vcc = vcc - 1.5 V (tt), at least 0.3 V under
*     the low follower output (vcc - 0.3 V - Vbe): qr carries nothing.
* Bias current (tt): as cml_latch (0.74 mA), plus rx about 8 uA, plus the shifter: vcc/(rlc+rld)
*   = 13 uA in reset, vcc/(rlc + p) = 31 uA in run.
* Swing: q_p/q_n from vcc to vcc - 0.29 V, as cml_latch; in reset q_n sits at vcc - 0.29 V.
* Sizes (rppd as in cml_latch: w = 1 um: R = 70.1 + 256.9*l[um]; w = 0.5 um: R = 140.2 +
*   507.8*l[um]; rhigh at w = 0.5 um: R = 320 + 3238*l[um] ohm, from op runs of the kit's
*   resistors at tt):
*   rl, re, rf, qd, qh, qc, qt, qf: as cml_latch (651 ohm loads, 471 ohm tail, 0.45 mA).
*   qr Nx=2: as the clock pair, so at equal base voltages it takes as much as one clock device.
*   qrc Nx=1: carries the tail (0.45 mA) in reset, 8 uA in run.
*   rx 300 kohm rhigh: (vcc - Vbe) / rx = 5 .. 6 uA, under 2 % of the tail: q_n's load carries
*       3.5 mV more than q_p's in run (a 1 % offset of the 0.29 V swing).
*   rlc 44 kohm, rld 156 kohm: rld/(rlc + rld) = 0.78. rhigh for a short resistor at 13 uA.
*   rsw 35.1 kohm plus mr's on-resistance (taken as 1 kohm): p = rld || (rsw + ron) = 29.3 kohm,
*       p/(rlc + p) = 0.40; rb's run level moves by under 10 mV for ron 0.5 .. 2 kohm.
*   mr sg13_hv_nmos 2/0.45 um: a switch in series with rsw; its on-resistance is small beside rsw.
* rb's time constant is (rlc || p) * C(rb), about 17 kohm * 15 fF, a few hundred ps: the latch
*   starts from q = 1 at the first clock edge after rb has fallen below the clock followers' low
*   level, about 0.25 ns after rst_n rises (cml_latch bench, tt).
* Measured (scratch op and transient of one cml_div2, four corners): rb 1.81 .. 2.04 V in reset,
*   0.91 .. 1.01 V in run; the forced output 0.26 .. 0.29 V; in reset qr's Vce 0.52 .. 0.56 V and
*   Vbc 0.19 .. 0.36 V forward (the block's notes).
.subckt cml_latch_r d_p d_n ck_p ck_n q_p q_n rst_n vb vcc vss
* load: rl = 651 ohm, l = (rl - 70.1)/256.9 um at w = 1 um
.param rl_r = 651
.param rl_l = {(rl_r - 70.1)/256.9*1e-6}
* tail resistor: re = 471 ohm, l = (re - 70.1)/256.9 um at w = 1 um
.param re_r = 471
.param re_l = {(re_r - 70.1)/256.9*1e-6}
* follower pull-down: rf = 9.79 kohm, l = (rf - 140.2)/507.8 um at w = 0.5 um
.param rf_r = 9789
.param rf_l = {(rf_r - 140.2)/507.8*1e-6}
* cascode keep-alive: rx = 300 kohm rhigh, l = (rx - 320)/3238 um at w = 0.5 um
.param rx_r = 300k
.param rx_l = {(rx_r - 320)/3238*1e-6}
* shifter: reset ratio krst = rld/(rlc + rld) = 0.78; rlc = 44 kohm, rld = rlc*krst/(1 - krst)
.param krst = 0.78
.param rlc_r = 44k
.param rld_r = {rlc_r*krst/(1 - krst)}
* run ratio krun = p/(rlc + p) = 0.40: p = rlc*krun/(1 - krun); rsw + ron = p*rld/(rld - p)
.param krun = 0.40
.param p_r = {rlc_r*krun/(1 - krun)}
.param ron_r = 1k
.param rsw_r = {p_r*rld_r/(rld_r - p_r) - ron_r}
.param rlc_l = {(rlc_r - 320)/3238*1e-6}
.param rld_l = {(rld_r - 320)/3238*1e-6}
.param rsw_l = {(rsw_r - 320)/3238*1e-6}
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
* reset branch: qr steals the tail while rb is high; its current pulls q_n down through qrc
xqr xr rb et vss npn13G2 Nx=2
xqrc q_n vcc xr vss npn13G2 Nx=1
xrx xr vss vss rhigh w=0.5u l={rx_l}
* tail
xqt et vb er vss npn13G2 Nx=1
xre er vss vss rppd w=1u l={re_l}
* clock emitter followers, one Vbe down
xqf_p vcc ck_p ckf_p vss npn13G2 Nx=2
xqf_n vcc ck_n ckf_n vss npn13G2 Nx=2
xrf_p ckf_p vss vss rppd w=0.5u l={rf_l}
xrf_n ckf_n vss vss rppd w=0.5u l={rf_l}
* reset level shifter: rb = 0.78 vcc while rst_n is low, 0.40 vcc while it is high
xrlc vcc rb vss rhigh w=0.5u l={rlc_l}
xrld rb vss vss rhigh w=0.5u l={rld_l}
xrsw rb nsw vss rhigh w=0.5u l={rsw_l}
xmr nsw rst_n vss vss sg13_hv_nmos w=2u l=0.45u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
.ends cml_latch_r
