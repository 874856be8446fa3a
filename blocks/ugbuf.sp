* ugbuf: unity-gain fT-doubler buffer between ctle2 and the two dfe_sum summers.
*
* Ports: in_p in_n out_p out_n vb vcc vss
*   in_p/in_n: from ctle2, level A. out_p/out_n: level A, common mode about vcc - 0.29 V at
*   tt with the os_dac's 0.36 mA per side at mid code included (0.35 mA steered and 12 uA of
*   bleed a side, os_dac's header; an estimate from the currents); they drive two dfe_sum main-pair inputs
*   and receive the os_dac's currents. Non-inverting.
*
* Topology (npn13G2 fT doubler, differential form): pair A = xq1 (base in_p) against xq2
*   (base on the input midpoint vmid), pair B = xq3 (vmid) against xq4 (in_n), each pair
*   with Rd in each emitter to its common node (sa, sb) and its own tail (base on vb, RE to
*   vss) whose collector (ta, tb) meets the common node through Rt. xq1 and xq3 add their
*   collector currents at out_n, xq2 and xq4 at out_p. Each pair sees half the differential
*   input, so each input drives one device's capacitance at half the signal: the input
*   capacitance halves for the same transconductance.
*   Gain: each device's current is (vid/2) / (2 (Rd + re')), both devices of one output side
*   add, so vod/vid = RL / (Rd + re'). re' is the device's whole emitter-side resistance at
*   0.63 mA, not 1/gm alone: 1/gm (41 ohm) + the kit model's emitter resistance (28.5 ohm at
*   Nx=1) + rb/beta and the high-injection term (ikf = 2.25 mA at Nx=1), about 83 ohm in the
*   bench's operating point (ugbuf_re_eff_ohm). With RL = 180 ohm and Rd = 86.8 ohm:
*   180 / (86.8 + 83) = 1.06 (+0.5 dB); the midpoint resistors take 2.5 % of the input from
*   ctle2's 125 ohm source, so the bench reads +0.37 dB at tt (ugbuf_gain_1m_db).
*   vmid is the midpoint of two 5 kohm rppd resistors across the input (an AC virtual
*   ground for the differential signal, at the input common mode).
*   Rt (100 ohm) between each common node and its tail's collector carries only the tail's
*   DC current (the tail is a current source, so Rt does not enter the gain): it takes
*   1.25 mA * 100 ohm = 0.125 V off the tail's Vce, which would otherwise reach 1.47 V at
*   ff_cold with 0.6 V differential at the input, over the 1.4 V limit of npn13G2.
*   The Darlington form of the doubler was not used: its two stacked Vbe below a level-A
*   input leave the tail under 0.1 V of Vce at ss_cold.
* Device voltages (block bench, +-0.4 V differential at the input, four corners, with the os_dac's 704 uA
*   through RL: benches/blocks/ugbuf.sp at d45b83a): at ss_hot an input device's Vbc reaches 0.428 V at
*   the sweep's peak, 16 mV over the conventions' limit there (0.412 V; 0.485 V at ss_cold against 0.62 V);
*   with the os_dac's earlier 300 uA it stayed 0.13 V under the knee (docs/notes/ugbuf.md). Not repaired.
* Bias: 2 tails x 1.25 mA = 2.5 mA from vcc at tt (plus the os_dac's 0.73 mA through RL).
* Offset correction: RL = 180 ohm, so the os_dac's +-704 uA differential (code 0 and 127, os_dac's
*   header) gives about +-127 mV differential at the output at tt (+-114 mV with the -10 %
*   resistor corner), scaled from the +-35 mV per +-200 uA that this block's bench read with an
*   earlier +-200 uA os_dac (the characterisation's os_v gives it per code and corner).
* Swing: each pair stays linear to about +-(1.25 mA * (Rd + re')) = +-0.2 V across its own
*   input (half the buffer's), 0.75 to 0.9 Vppd differential at the buffer's input to 1 dB
*   compression in the block bench.
* Sizes (resistor lengths from the kit's rppd fit at tt, R = heads + sheet * l):
*   w = 1 um: R = 70.1 + 256.9 * l[um] ohm; w = 2 um: 35.1 + 129.2 * l[um];
*   w = 4 um: 17.5 + 64.8 * l[um].
*   RL = 180 ohm (rppd w=4u): +-114 mV for +-704 uA even at the -10 % resistor corner, with
*     (1.25 + 0.36) mA * 180 ohm = 0.29 V below vcc; with about 55 fF at each output
*     (two dfe_sum bases, 2 x 10 fF wire, os_dac, own collectors) the bandwidth is 16.7 GHz.
*   Rd (rppd w=2u): the shortest allowed here, l = 0.4 um, 86.8 ohm; with re' it sets the
*     gain to about 0 dB against RL.
*   RE: (vb - Vbe(1.25 mA))/1.25 mA = (1.04 - 0.89) V / 1.25 mA = 120 ohm, tails Nx=1.
*   Rt = 0.125 V / 1.25 mA = 100 ohm (rppd w=4u).
*   Devices Nx=1 at 0.63 mA each: fT about 200 GHz, the least capacitance.
* Wire loads (estimates): 5 fF on each output inside the block, 3 fF on each tail
*   collector and 3 fF on each common node.
.subckt ugbuf in_p in_n out_p out_n vb vcc vss
* RL = 180 ohm, w = 4 um: l = (180 - 17.5)/64.8 um
.param l_rl = 2.507u
* Rm = 5 kohm, w = 1 um: l = (5000 - 70.1)/256.9 um
.param l_rm = 19.19u
* Rd: the shortest rppd of w = 2 um used here, 35.1 + 129.2 * 0.4 = 86.8 ohm
.param l_rd = 0.4u
* RE = (vb - Vbe(1.25 mA))/1.25 mA = 120 ohm, w = 4 um: l = (120 - 17.5)/64.8 um
.param l_re = 1.581u
* Rt = 0.125 V / 1.25 mA = 100 ohm, w = 4 um: l = (100 - 17.5)/64.8 um
.param l_rt = 1.273u
* resistor loads to vcc (the os_dac's currents also enter out_p/out_n)
xrl_p vcc out_p vss rppd w=4u l={l_rl}
xrl_n vcc out_n vss rppd w=4u l={l_rl}
* input midpoint: reference base for the inner devices
xrm_p in_p vmid vss rppd w=1u l={l_rm}
xrm_n in_n vmid vss rppd w=1u l={l_rm}
* pair A: q1 (in_p) against q2 (midpoint); pair B: q3 (midpoint) against q4 (in_n)
* q1 and q3 add at out_n, q2 and q4 at out_p: non-inverting, each pair sees half the input
xq1 out_n in_p e1 vss npn13G2 Nx=1
xq2 out_p vmid e2 vss npn13G2 Nx=1
xq3 out_n vmid e3 vss npn13G2 Nx=1
xq4 out_p in_n e4 vss npn13G2 Nx=1
xrd1 e1 sa vss rppd w=2u l={l_rd}
xrd2 e2 sa vss rppd w=2u l={l_rd}
xrd3 e3 sb vss rppd w=2u l={l_rd}
xrd4 e4 sb vss rppd w=2u l={l_rd}
* Rt: DC drop between each common node and its tail's collector
xrta sa ta vss rppd w=4u l={l_rt}
xrtb sb tb vss rppd w=4u l={l_rt}
xqta ta vb eta vss npn13G2 Nx=1
xqtb tb vb etb vss npn13G2 Nx=1
xrea eta vss vss rppd w=4u l={l_re}
xreb etb vss vss rppd w=4u l={l_re}
* estimated wire loads
cw_outp out_p vss 5f
cw_outn out_n vss 5f
cw_ta ta vss 3f
cw_tb tb vss 3f
cw_sa sa vss 3f
cw_sb sb vss 3f
.ends ugbuf
