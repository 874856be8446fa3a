* ugbuf: unity-gain fT-doubler buffer between ctle2 and the two dfe_sum summers.
*
* Ports: in_p in_n out_p out_n vb vcc vss
*   in_p/in_n: from ctle2, level A. out_p/out_n: level A, common mode vcc - 0.25 V at tt
*   with the os_dac's 0.15 mA per side included; they drive two dfe_sum main-pair inputs
*   and receive the os_dac's currents. Non-inverting.
*
* Topology (npn13G2 fT doubler, differential form): pair A = xq1 (base in_p) against xq2
*   (base on the input midpoint vmid), pair B = xq3 (vmid) against xq4 (in_n), each pair
*   with its own tail (base on vb, RE to vss) and Rd in each emitter. xq1 and xq3 add their
*   collector currents at out_n, xq2 and xq4 at out_p. Each pair sees half the differential
*   input, so each input drives one device's capacitance at half the signal: the input
*   capacitance halves for the same transconductance. Gain = RL / (Rd + re) = 1.
*   vmid is the midpoint of two 5 kohm rppd resistors across the input (an AC virtual
*   ground for the differential signal, at the input common mode).
*   The Darlington form of the doubler was not used: its two stacked Vbe below a level-A
*   input leave the tail under 0.1 V of Vce at ss_cold.
* Bias: 2 tails x 1.25 mA = 2.5 mA from vcc at tt (plus the os_dac's 0.3 mA through RL).
* Offset correction: RL = 180 ohm, so the os_dac's +-200 uA differential gives
*   +-35 mV differential at the output at tt (+-32 mV with the -10 % resistor corner).
* Swing: each pair stays linear to about +-(1.25 mA * (Rd + re)) = +-0.16 V, i.e. about
*   +-0.3 V differential at the input (0.8 Vppd to 1 dB compression in the block bench).
* Sizes:
*   RL = 180 ohm (rppd w=4u): +-30 mV for +-200 uA even at the -10 % resistor corner, with
*     (1.25 + 0.15) mA * 180 ohm = 0.25 V below vcc; with about 55 fF at each output
*     (two dfe_sum bases, 2 x 10 fF wire, os_dac, own collectors) the bandwidth is 16.7 GHz.
*   Rd = 85 ohm (rppd w=2u): Rd + re (42 ohm) against RL with the output load, for 0 dB.
*   RE = 120 ohm (rppd w=4u), tails Nx=1: 1.25 mA each at vb = 1.04 V.
*   Devices Nx=1 at 0.63 mA each: fT about 200 GHz, the least capacitance.
* Wire loads (estimates): 5 fF on each output inside the block, 3 fF on each tail node.
.subckt ugbuf in_p in_n out_p out_n vb vcc vss
* resistor loads to vcc (the os_dac's currents also enter out_p/out_n)
xrl_p vcc out_p vss rppd w=4u l=2.504u
xrl_n vcc out_n vss rppd w=4u l=2.504u
* input midpoint: reference base for the inner devices
xrm_p in_p vmid vss rppd w=1u l=19.075u
xrm_n in_n vmid vss rppd w=1u l=19.075u
* pair A: q1 (in_p) against q2 (midpoint); pair B: q3 (midpoint) against q4 (in_n)
* q1 and q3 add at out_n, q2 and q4 at out_p: non-inverting, each pair sees half the input
xq1 out_n in_p e1 vss npn13G2 Nx=1
xq2 out_p vmid e2 vss npn13G2 Nx=1
xq3 out_n vmid e3 vss npn13G2 Nx=1
xq4 out_p in_n e4 vss npn13G2 Nx=1
xrd1 e1 ta vss rppd w=2u l=0.400u
xrd2 e2 ta vss rppd w=2u l=0.400u
xrd3 e3 tb vss rppd w=2u l=0.400u
xrd4 e4 tb vss rppd w=2u l=0.400u
xqta ta vb eta vss npn13G2 Nx=1
xqtb tb vb etb vss npn13G2 Nx=1
xrea eta vss vss rppd w=4u l=1.579u
xreb etb vss vss rppd w=4u l=1.579u
* estimated wire loads
cw_outp out_p vss 5f
cw_outn out_n vss 5f
cw_ta ta vss 3f
cw_tb tb vss 3f
.ends ugbuf
