* dfe_sum: half-rate DFE summer, one per path (even, odd).
*
* Topology: two npn13G2 pairs share one pair of resistor loads to vcc.
*   Main pair (qm1, qm2, Nx=2): split tails (one npn13G2 source per side, base on vb, emitter
*   resistor) with a degeneration resistor rdeg between the emitters, so the pair stays linear for
*   the buffer's full swing. in_p drives the device whose collector is out_n, so out = +A * in
*   (non-inverting overall).
*   Feedback shifters (one a side): fb_p/fb_n come straight from the OTHER path's slicer
*   (level A, vcc to vcc - 0.3 V; no retiming in the loop). Each drives an emitter follower
*   qe (collector vcc) over a tail qse on vb; from its emitter fe a divider rd / ru to vcc
*   gives the tap base node t = vcc - k * (vcc - fe), k = ru / (ru + rd) = 0.5: at fb high
*   t sits k * Vbe(qe) below vcc (0.39 V at 125 C to 0.47 V at -40 C), and the 0.3 V swing
*   of fb becomes 0.15 V at t (DC; cff across rd passes the edge). The level follows Vbe, as the
*   two limits on it do: the tap pair must stay out of saturation where the summer's output is
*   lowest (full tap plus the signal), and its off device's Vce (out minus the tail) must stay
*   under 1.4 V at ff_cold; a whole Vbe of shift breaks the second at ff_cold and leaves the
*   tap_dac no headroom at ss_cold.
*   Why k = 0.5 (it was 0.6): with h1 three times larger (up to 0.18 V at code 63) the tap pair's
*   off device sees Vce = out_top - (t_high - Vbe(tap)) with Vbe(tap) at 0.9 mA; 0.6 put it at 1.39 to
*   1.40 V at ff_cold and ss_cold in the block bench's extremes, and 0.55 at 1.375 V there and 1.408 V
*   at ss_cold in the loop bench's transient; 0.5 raises t by 0.1 Vbe against 0.6 (block bench: 1.33 to
*   1.34 V). The smaller swing at t (0.15 V) costs about 2 % of h1 at 125 C (the tap_dac bench).
*   Tap pair (qt1, qt2, Nx=2): bases on t_p/t_n, emitters joined at itap, whose current the
*   tap_dac sinks. fb_p's device has its collector on out_p: a previous 1 pulls out_p down by
*   itap * RL, so the summer subtracts h1 * d(n-1) with h1 = itap * RL (differential, per side of
*   the decision).
* Bias (tt, vb = 1.04 V): main pair 2 x 0.51 mA (RE = 350 ohm; it was 2 x 1.0 mA); followers about
*   2 x 0.8 mA (rd and ru carry 0.3 to 0.4 mA of it); tap 0 .. 0.9 mA from the tap_dac (code 63; not in this
*   file). vcc current 2.9 mA + itap at tt (the block bench's i_vcc_sum_ma less its tap; 3.6 mA + itap
*   before).
* Swing: gain about 1 (-1.1 to +0.1 dB over the corners in the block bench; 2 RL / (rdeg + 2 re') with
*   re' the emitter side of each half); the main pair compresses gently at +-0.2 V at the input (its
*   tails are 1.1 to 1.2 times the signal current there); tap range +-h1 with h1 = 0.16 to 0.18 V at
*   code 63 (the tap_dac bench, per corner). Output common mode vcc - (0.51 mA + itap/2) * RL.
* Why this bias (the device limits at the extremes, the block bench's DC check: input +-0.2 V x tap
*   code 0, 32, 63 x feedback +-1): the main pair's conducting device has its base at the input's top
*   (vcc - 0.15 V) and its collector at the output's bottom, vcc - RL * (I + dI) - h1, and its internal
*   Vbc adds (rcx + rci) * (I + dI) (103 ohm at Nx=1, 52 ohm at Nx=2). With 2 x 1 mA, Nx=1 and
*   h1 = 0.15 V it would be 0.49 to 0.53 V; the limit is 0.3 V. Three changes together bring it under:
*   Nx=2 halves the collector resistance's part (0.07 V less at code 0); the main pair's share
*   RL * (I + dI) is at least gain * (linear range) = 0.2 V * gain, so the gain comes down from 1.25
*   (+1.6 dB) to about 1 (tails 0.51 mA, rdeg 280 ohm: 0.1 V less); and the tap_dac's h1 no longer
*   follows vcc and the MOS corner (its reference is taken from vb: h1 at code 63 within 0.16 to 0.18 V
*   at the four corners instead of a spread of 1.45), so the corner with the largest h1 (ff_cold)
*   does not set the limit alone. The lower gain also lowers the main cursor at the error slicer by
*   the same factor (the level DAC's range at ff_cold, docs/notes/dfe_sum.md), and the eye in mV at
*   the slicers, which had 186 mV or more against the 40 mV row.
*   RL is not the lever: the main pair's share RL * (I + dI) is gain * linear range / 2 whatever RL
*   and I are; RL = 200 ohm keeps the output pole (about 55 fF) near 15 GHz.
* Sizes:
*   RL = 200 ohm (rppd 2 um x 1.3 um): sets the gain with rdeg, keeps the output pole near 15 GHz
*     and the common mode within 0.3 V of vcc at full tap.
*   rdeg = 280 ohm (rppd 2 um x 1.907 um): gain about 1 with RL and re'.
*   RE = 350 ohm (rppd 2 um x 2.452 um): about 0.51 mA per side at vb = 1.04 V, a little more than the
*     signal current at +-0.2 V, so the pair stays out of cut-off there (340 ohm left its Vbc at 0.305 V
*     at ss_cold with the tap_dac's h1 2 % larger).
*   rd = ru = 1.2 kohm (rppd 1 um: l = (R - 70.1)/256.9 um): k = 0.5; their current
*     Vbe / 2.4 kohm = 0.33 to 0.39 mA, so t's DC source is 0.6 kohm, and cff carries the edge.
*   rse: the follower tail, (vb - Vbe) / 0.75 mA = 223 ohm (rppd 2 um: l = (223 - 26.7)/133.3 um):
*     0.75 mA leaves the follower 0.25 to 0.4 mA above the divider's current.
*   rcs = 230 ohm (rppd 2 um) in the follower tail's collector: takes 0.19 V off its Vce at 0.83 mA
*     (fe - 0.17 V would be 1.5 V at ff_cold; with rcs 1.36 V there). 330 ohm left the tail (then
*     Nx=1) 0.33 V of internal Vbc at ss_cold with fb low (0.38 V in the loop bench's transient), 270
*     ohm with Nx=2 0.33 V in the loop bench's transient.
*   cff 40 fF (cap_cmim 5.2 x 5.2 um): rd * cff = ru * C(t) for C(t) about 40 fF (the Nx=2 tap
*     device's base, on at 0.9 mA, plus wire): about compensated, so t moves as fast as fe.
*   Main pair Nx=2: 0.27 mA an emitter at rest, up to 0.5 mA at the input's top; two emitters halve
*     the collector resistance (rcx + rci, 103 ohm at Nx=1) that adds to the internal Vbc at the
*     extremes. The input capacitance it adds to the buffer's output is in the block bench's bw_ghz.
*   Tap devices Nx=2: up to 0.9 mA in the on device at code 63 (0.45 mA an emitter): less Vbe and
*     emitter resistance, so the itap node sits higher and the off device's Vce lower at ff_cold.
*   Followers Nx=1 (0.25 to 0.45 mA): they load the slicer output with a few fF. Follower tails qse
*     Nx=2 (0.83 mA at tt with RE 223 ohm): half the collector resistance's part of the internal Vbc
*     at ss_cold.
* Wire loads (estimates): 12 fF on each output (to the slicer(s) next to it),
*   4 fF on each emitter node, 3 fF on each tap base node.
* Figures: docs/notes/dfe_sum.md (the block bench at four corners, and the dfe parent's loop bench,
*   benches/dfe_loop.sp, with their runs).
.subckt dfe_sum in_p in_n fb_p fb_n out_p out_n itap vb vcc vss
.param lrd = {(1200 - 70.1)/256.9*1u}
* lrd: rd = 1.2 kohm, rppd w=1u
.param lru = {(1200 - 70.1)/256.9*1u}
* lru: ru = 1.2 kohm, rppd w=1u: k = ru / (ru + rd) = 0.5
.param lrse = {(223 - 26.7)/133.3*1u}
* lrse: follower tail RE = (vb - Vbe)/0.75 mA = 223 ohm, rppd w=2u
.param lrcs = {(230 - 26.7)/133.3*1u}
* lrcs: 230 ohm in the follower tail's collector, 0.19 V at 0.83 mA (tail Vce under 1.4 V at ff_cold,
* Vbc under 0.3 V at ss_cold)
* loads
xrl_p vcc out_p vss rppd w=2u l=1.3u
xrl_n vcc out_n vss rppd w=2u l=1.3u
* main pair, split tails, degenerated
xqm1 out_n in_p em1 vss npn13G2 Nx=2
xqm2 out_p in_n em2 vss npn13G2 Nx=2
xrdeg em1 em2 vss rppd w=2u l=1.907u
xqs1 em1 vb es1 vss npn13G2 Nx=1
xqs2 em2 vb es2 vss npn13G2 Nx=1
xre1 es1 vss vss rppd w=2u l=2.452u
xre2 es2 vss vss rppd w=2u l=2.452u
* feedback shifters: follower, divider to vcc, feed-forward capacitor
xqe_p vcc fb_p fe_p vss npn13G2 Nx=1
xqe_n vcc fb_n fe_n vss npn13G2 Nx=1
xrcs_p fe_p cse_p vss rppd w=2u l={lrcs}
xrcs_n fe_n cse_n vss rppd w=2u l={lrcs}
xqse_p cse_p vb ese_p vss npn13G2 Nx=2
xqse_n cse_n vb ese_n vss npn13G2 Nx=2
xrse_p ese_p vss vss rppd w=2u l={lrse}
xrse_n ese_n vss vss rppd w=2u l={lrse}
xrd_p t_p fe_p vss rppd w=1u l={lrd}
xrd_n t_n fe_n vss rppd w=1u l={lrd}
xru_p vcc t_p vss rppd w=1u l={lru}
xru_n vcc t_n vss rppd w=1u l={lru}
xcff_p t_p fe_p cap_cmim w=5.2u l=5.2u
xcff_n t_n fe_n cap_cmim w=5.2u l=5.2u
* tap pair: feedback from the other path's slicer, shifted
xqt1 out_p t_p itap vss npn13G2 Nx=2
xqt2 out_n t_n itap vss npn13G2 Nx=2
* estimated wire loads
cw_outp out_p vss 12f
cw_outn out_n vss 12f
cw_em1 em1 vss 4f
cw_em2 em2 vss 4f
cw_itap itap vss 4f
cw_tp t_p vss 3f
cw_tn t_n vss 3f
.ends dfe_sum
