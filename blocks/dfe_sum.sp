* dfe_sum: half-rate DFE summer, one per path (even, odd).
*
* Topology: two npn13G2 pairs share one pair of resistor loads to vcc.
*   Main pair (qm1, qm2): split tails (one npn13G2 source per side, base on vb,
*   emitter resistor) with a degeneration resistor rdeg between the emitters, so
*   the pair stays linear for the buffer's full swing. in_p drives the device
*   whose collector is out_n, so out = +A * in (non-inverting overall).
*   Feedback shifters (one a side): fb_p/fb_n come straight from the OTHER path's slicer
*   (level A, vcc to vcc - 0.3 V; no retiming in the loop). Each drives an emitter follower
*   qe (collector vcc) over a tail qse on vb; from its emitter fe a divider rd / ru to vcc
*   gives the tap base node t = vcc - k * (vcc - fe), k = ru / (ru + rd) = 0.6: at fb high
*   t sits k * Vbe(qe) below vcc (0.47 V at 125 C to 0.56 V at -40 C), and the 0.3 V swing
*   of fb becomes 0.18 V at t (DC; cff across rd passes the edge). The level follows
*   Vbe, as the two limits on it do: the tap pair must stay out of saturation where the
*   summer's output is lowest (full tap plus the signal), and its off device's Vce (out
*   minus the tail) must stay under 1.4 V at ff_cold; a whole Vbe of shift breaks the
*   second at ff_cold and leaves the tap_dac no headroom at ss_cold.
*   Why k = 0.6 and not 0.5: the slicer's output dips by 30 to 45 mV when its slave closes at the
*   other clock edge, 100 ps after its decision, which is the other slicer's sampling instant.
*   With 0.15 V at t (k = 0.5) that dip moved the tap pair's steering by 4 % at 125 C and the
*   summer's output by 4 to 5 mV while the other slicer resolved a 10 mV decision (and the loop
*   bench's settling figure by 20 ps); with 0.18 V the pair sits deeper in its limiting range.
*   Tap pair (qt1, qt2): bases on t_p/t_n, emitters joined at itap, whose current the
*   tap_dac sinks. fb_p's device has its collector on out_p: a previous 1 pulls
*   out_p down by itap * RL, so the summer subtracts h1 * d(n-1) with
*   h1 = itap * RL (differential, per side of the decision). With 0.18 V at t the pair
*   steers 98.9 % (125 C) to 99.8 % (27 C) of itap; the tap_dac bench prints h1 per code.
* Bias: main pair 2 x 1.0 mA at tt (vb = 1.04 V, RE = 160 ohm); followers 2 x 0.75 mA
*   (rd and ru carry 0.3 to 0.4 mA of it); tap 0..0.27 mA from tap_dac at tt (0.21 to 0.32 mA at
*   code 63 over the corners; not in this file). vcc current 3.5 mA + itap at tt.
* Swing: gain 1.2 to 1.3 in the benches (2 RL / (rdeg + 2 re) = 1.5, less the next stage's and the
*   tap pair's loading); linear to +-0.2 V differential at the input; tap range +-0.99 * itap * RL:
*   +-53 mV at tt with the tap_dac at code 63 (+-45 mV at ss_hot; the tap_dac bench's h1_fs_mv).
*   Output common mode vcc - (1.0 mA + itap/2) * RL: vcc - 0.2 V at zero tap,
*   vcc - 0.23 V at full tap at tt (level A, linear path).
* Device limits at the extremes (the bench's DC check: input +-0.2 V x tap code 0, 32, 63 x
*   feedback +-1): the main pair's conducting device has its base at the input's top (vcc - 0.15 V)
*   and its collector at the output's bottom, vcc - RL * (1 mA + 0.74 mA + itap), so its internal
*   Vbc is 0.34 to 0.39 V with no tap and rises by about 1.2 V per V of h1. At ss_hot the rule
*   (knee - 0.1 V = 0.41 V) leaves room for about 50 mV of h1: that, not this block, sets the
*   tap_dac's range (its header). With it: Vbc at most 0.39 to 0.43 V (every corner under its
*   limit, 0.41 / 0.54 / 0.62 / 0.62 V at ss_hot / tt / ss_cold / ff_cold), Vce 0.41 to 1.34 V.
*   RL is not the lever: the main pair's share RL * (I + dI) is gain * linear range / 2 whatever RL
*   and I are, and a 0.3 V tap range would need 0.25 V more of it.
* Sizes:
*   RL = 200 ohm (rppd 2 um x 1.3 um): sets the gain with rdeg, keeps the output
*     pole (about 45 fF of collectors, slicer input and wire) near 18 GHz, and the
*     common mode within 0.35 V of vcc at full tap.
*   rdeg = 200 ohm (rppd 2 um x 1.3 um): linear range +-(1 mA * 200 ohm).
*   RE = 160 ohm (rppd 2 um x 1.0 um): 1 mA per side at vb = 1.04 V.
*   rd = 0.96 kohm, ru = 1.44 kohm (rppd 1 um: l = (R - 70.1)/256.9 um): k = 0.6; their current
*     Vbe / 2.4 kohm = 0.33 to 0.39 mA, so t's DC source is 0.58 kohm, and cff carries the edge.
*   rse: the follower tail, (vb - Vbe) / 0.75 mA = 223 ohm (rppd 2 um: l = (223 - 26.7)/133.3 um):
*     0.75 mA leaves the follower 0.25 to 0.4 mA above the divider's current.
*   rcs = 330 ohm (rppd 2 um) in the follower tail's collector: takes 0.25 V off its Vce
*     (fe - 0.17 V would be 1.5 V at ff_cold; with rcs 1.33 V). 560 ohm (0.42 V) put the tail
*     into saturation at ss_cold with fb low (Vbc 0.44 to 0.48 V); 330 ohm leaves 0.25 V.
*   cff 40 fF (cap_cmim 5.2 x 5.2 um): rd * cff = ru * C(t), cff = 1.5 C(t), with C(t) = the
*     tap device's base (about 25 fF on at 0.75 mA) plus wire: about compensated, so t moves
*     as fast as fe without a slow tail.
*   npn13G2 Nx=1 everywhere: 1 mA is near the fT peak region of one emitter
*     (about 300 GHz); a larger emitter would only add capacitance. Followers Nx=1 at
*     0.25 to 0.4 mA load the slicer output with a few fF instead of the tap device's base.
*   Tap devices Nx=1: up to 2.0 mA in the on device at full tap (ff_cold).
* Wire loads (estimates): 12 fF on each output (to the slicer(s) next to it),
*   4 fF on each emitter node, 3 fF on each tap base node.
.subckt dfe_sum in_p in_n fb_p fb_n out_p out_n itap vb vcc vss
.param lrd = {(960 - 70.1)/256.9*1u}
* lrd: rd = 0.96 kohm, rppd w=1u
.param lru = {(1440 - 70.1)/256.9*1u}
* lru: ru = 1.44 kohm = 1.5 rd, rppd w=1u: k = ru / (ru + rd) = 0.6
.param lrse = {(223 - 26.7)/133.3*1u}
* lrse: follower tail RE = (vb - Vbe)/0.75 mA = 223 ohm, rppd w=2u
.param lrcs = {(330 - 26.7)/133.3*1u}
* lrcs: 330 ohm in the follower tail's collector, 0.25 V at 0.75 mA (tail Vce under 1.4 V at ff_cold,
* Vbc under 0.3 V at ss_cold)
* loads
xrl_p vcc out_p vss rppd w=2u l=1.3u
xrl_n vcc out_n vss rppd w=2u l=1.3u
* main pair, split tails, degenerated
xqm1 out_n in_p em1 vss npn13G2 Nx=1
xqm2 out_p in_n em2 vss npn13G2 Nx=1
xrdeg em1 em2 vss rppd w=2u l=1.3u
xqs1 em1 vb es1 vss npn13G2 Nx=1
xqs2 em2 vb es2 vss npn13G2 Nx=1
xre1 es1 vss vss rppd w=2u l=1.0u
xre2 es2 vss vss rppd w=2u l=1.0u
* feedback shifters: follower, divider to vcc, feed-forward capacitor
xqe_p vcc fb_p fe_p vss npn13G2 Nx=1
xqe_n vcc fb_n fe_n vss npn13G2 Nx=1
xrcs_p fe_p cse_p vss rppd w=2u l={lrcs}
xrcs_n fe_n cse_n vss rppd w=2u l={lrcs}
xqse_p cse_p vb ese_p vss npn13G2 Nx=1
xqse_n cse_n vb ese_n vss npn13G2 Nx=1
xrse_p ese_p vss vss rppd w=2u l={lrse}
xrse_n ese_n vss vss rppd w=2u l={lrse}
xrd_p t_p fe_p vss rppd w=1u l={lrd}
xrd_n t_n fe_n vss rppd w=1u l={lrd}
xru_p vcc t_p vss rppd w=1u l={lru}
xru_n vcc t_n vss rppd w=1u l={lru}
xcff_p t_p fe_p cap_cmim w=5.2u l=5.2u
xcff_n t_n fe_n cap_cmim w=5.2u l=5.2u
* tap pair: feedback from the other path's slicer, shifted
xqt1 out_p t_p itap vss npn13G2 Nx=1
xqt2 out_n t_n itap vss npn13G2 Nx=1
* estimated wire loads
cw_outp out_p vss 12f
cw_outn out_n vss 12f
cw_em1 em1 vss 4f
cw_em2 em2 vss 4f
cw_itap itap vss 4f
cw_tp t_p vss 3f
cw_tn t_n vss 3f
.ends dfe_sum
