* dfe_sum: half-rate DFE summer, one per path (even, odd).
*
* Topology: two npn13G2 pairs share one pair of resistor loads to vcc.
*   Main pair (qm1, qm2): split tails (one npn13G2 source per side, base on vb,
*   emitter resistor) with a degeneration resistor rdeg between the emitters, so
*   the pair stays linear for the buffer's full swing. in_p drives the device
*   whose collector is out_n, so out = +A * in (non-inverting overall).
*   Tap pair (qt1, qt2): bases on fb_p/fb_n straight from the OTHER path's slicer
*   output (no retiming in the loop), emitters joined at itap, whose current the
*   tap_dac sinks. fb_p's device has its collector on out_p: a previous 1 pulls
*   out_p down by itap * RL, so the summer subtracts h1 * d(n-1) with
*   h1 = itap * RL (differential, per side of the decision).
* Bias: main pair 2 x 1.0 mA at tt (vb = 1.04 V, RE = 160 ohm); tap 0..1.5 mA
*   from tap_dac (not in this file).
* Swing: gain about 1.5 (2 RL / (rdeg + 2 re)); linear to +-0.2 V differential
*   at the input; tap range +-itap * RL = +-0.3 V differential at 1.5 mA.
*   Output common mode vcc - (1.0 mA + itap/2) * RL: vcc - 0.2 V at zero tap,
*   vcc - 0.35 V at full tap (level A, linear path).
* Sizes:
*   RL = 200 ohm (rppd 2 um x 1.3 um): sets the gain with rdeg, keeps the output
*     pole (about 45 fF of collectors, slicer input and wire) near 18 GHz, and the
*     common mode within 0.35 V of vcc at full tap.
*   rdeg = 200 ohm (rppd 2 um x 1.3 um): linear range +-(1 mA * 200 ohm).
*   RE = 160 ohm (rppd 2 um x 1.0 um): 1 mA per side at vb = 1.04 V.
*   npn13G2 Nx=1 everywhere: 1 mA is near the fT peak region of one emitter
*     (about 300 GHz); a larger emitter would only add capacitance.
*   Tap devices Nx=1: up to 0.75 mA each side at full tap, fully switched by the
*     slicer's 0.6 Vppd output.
* Wire loads (estimates): 12 fF on each output (to the slicer(s) next to it),
*   4 fF on each emitter node.
.subckt dfe_sum in_p in_n fb_p fb_n out_p out_n itap vb vcc vss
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
* tap pair: direct feedback from the other path's slicer
xqt1 out_p fb_p itap vss npn13G2 Nx=1
xqt2 out_n fb_n itap vss npn13G2 Nx=1
* estimated wire loads
cw_outp out_p vss 12f
cw_outn out_n vss 12f
cw_em1 em1 vss 4f
cw_em2 em2 vss 4f
cw_itap itap vss 4f
.ends dfe_sum
