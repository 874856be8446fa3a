* clkbuf: npn13G2 CML clock buffer, level A in and out, non-inverting
*
* Ports: in_p in_n out_p out_n vb vcc vss (all CML level A; out_p high while in_p > in_n)
* Use: between a clock pin (the bench's 5 GHz sources, a divider's outputs) and its loads, so
*   that a source sees one pair's bases and the loads (clock followers of latches and slicers,
*   a converter, the wire between them) hang on this stage's collectors.
* Topology: one differential pair qi_p/qi_n, bases straight on the level-A inputs (no
*   followers: a follower plus the pair would put the pair's off device at vcc - 2 Vbe, 1.8 V
*   Vce at ff_cold); collector loads rl_p/rl_n (rppd) to vcc; qi_p's collector on out_n.
*   Tail qt (npn13G2, base on vb, emitter resistor re to vss) feeds the pair's emitter e
*   through rh: rh drops rh*I = 0.3 V so that the tail's Vce (e - rh*I - er) stays under
*   1.4 V at ff_cold (without rh: e = vcc - Vbe = 1.7 V, Vce 1.55 V); a resistor in series
*   with a current source leaves the current unchanged.
* Bias current (tt): tail 1.0 mA (vb less Vbe at 1 mA, 0.16 V, across re = 160 ohm).
* Swing: 1.0 mA * 300 ohm = 0.3 V per side: each output from vcc down to vcc - 0.3 V,
*   0.6 Vppd, common mode vcc - 0.15 V (level A).
* Sizes (rppd from the kit's fit at tt: w = 2 um: R = 35 + 128.5*l[um] ohm, the w = 1 um fit
*   R = 70.1 + 256.9*l[um] scaled by the width):
*   rl 300 ohm: swing 0.3 V at 1 mA. The largest load a buffer drives is c125q's: 22 latch
*       clock inputs (Nx=2 follower bases), a cml2cmos's two follower bases and 20 fF of wire,
*       about 130 fF: 300 ohm * 130 fF = 39 ps, 36 to 55 ps 20-80 % at 1.25 GHz over the four
*       corners (block bench with that load); three slicers at 5 GHz are about 50 fF (15 ps).
*   re 160 ohm: (vb - Vbe(1 mA)) / 1 mA, the conventions' tail rule.
*   rh 300 ohm: 0.3 V at 1 mA (see above); tail Vce at ss_cold about 0.8 V.
*   qi Nx=2: 0.5 mA each at the crossing, near the fT peak density of Nx=1 at 1 mA; smaller
*       Vbe swing for the input's 0.3 V. qt Nx=1 at 1 mA.
* Wire loads: internal nets are local and carry none; the nets it drives carry their
*   estimated wire load in the parent.
.subckt clkbuf in_p in_n out_p out_n vb vcc vss
* load: rl = 300 ohm, l = (rl - 35)/128.5 um at w = 2 um
.param rl_r = 300
.param rl_l = {(rl_r - 35)/128.5*1e-6}
* tail emitter resistor: re = 0.16 V / 1 mA = 160 ohm, l = (re - 35)/128.5 um at w = 2 um
.param re_r = 160
.param re_l = {(re_r - 35)/128.5*1e-6}
* headroom resistor: rh = 0.3 V / 1 mA = 300 ohm
.param rh_r = 300
.param rh_l = {(rh_r - 35)/128.5*1e-6}
xrl_p vcc out_p vss rppd w=2u l={rl_l}
xrl_n vcc out_n vss rppd w=2u l={rl_l}
xqi_p out_n in_p e vss npn13G2 Nx=2
xqi_n out_p in_n e vss npn13G2 Nx=2
xrh e t vss rppd w=2u l={rh_l}
xqt t vb er vss npn13G2 Nx=1
xre er vss vss rppd w=2u l={re_l}
.ends clkbuf
