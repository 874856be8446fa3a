* epre_dummy: a dummy load with the error slicer's input stage, for the odd summer's outputs
*
* Ports: d_p d_n vb vcc vss
*   d_p, d_n: the odd summer's outputs (level A, common mode about vcc - 0.25 V), the nodes that
*     the error slicer loads on the even summer. Nothing leaves the block: its outputs o_p and o_n
*     are internal nodes on their own loads.
*   vb: the bias block's tail line.
* Why: the error slicer (the slicer block with its error instance parameters, see blocks/slicer.sp)
*   sits on the even summer's outputs beside the even data slicer, so without a dummy the even
*   summer carries one input stage more than the odd one: a slower output, a different settling
*   into the DFE loop and a different delay from the summer to its data slicer on the two paths.
*   This block puts the same input load on the odd summer.
* Topology: the error slicer's preamplifier, device for device: the degenerated pair qp_p/qp_n
*   (rdg to the common node ep), the tail qtp (Nx=2, rep to vss) from vb, loads rlp to vcc on
*   the collectors o_n/o_p. The loads are kept (not collectors straight to vcc) so that the
*   collectors swing as the error slicer's do and the base-collector (Miller) part of the
*   input capacitance is the same; the level and trim DACs' currents, which lower the error
*   slicer's preamplifier outputs by about 0.1 V more, are not copied (they change Cbc by a
*   few per cent and would cost 0.8 mA).
* Bias current: 1.6 mA at tt (the tail), from vcc through the loads; nothing from vddl.
* Swing: o_p/o_n up to ipre * rlp = 0.19 V below vcc; not used.
* Sizes (rppd from the kit's fit at tt: R = (70.1 + 256.9*l[um]) / w[um] ohm, so at w = 2 um
*   R = 35.05 + 128.45*l[um] and at w = 4 um R = 17.5 + 64.2*l[um]), the error slicer's (the slicer's
*   header gives the reasons): qp Nx=1, rdg 300 ohm a side, rlp 120 ohm at w = 8 um (the error
*   slicer's wlp), qtp Nx=2 with rep = (1.04 - 0.867)/1.6 mA = 108 ohm.
.subckt epre_dummy d_p d_n vb vcc vss
* load rlp = 120 ohm, l = (rlp * 8 - 70.1)/256.9 um at w = 8 um
.param rlp_l = {(120*8 - 70.1)/256.9*1e-6}
* degeneration rdg = 300 ohm, l = (rdg - 35.05)/128.45 um at w = 2 um
.param rdg_l = {(300 - 35.05)/128.45*1e-6}
* tail emitter resistor rep = 108 ohm, l = (rep - 17.5)/64.2 um at w = 4 um
.param rep_l = {(108 - 17.5)/64.2*1e-6}
xrlp_p vcc o_p vss rppd w=8u l={rlp_l}
xrlp_n vcc o_n vss rppd w=8u l={rlp_l}
xqp_p o_n d_p ep_p vss npn13G2 Nx=1
xqp_n o_p d_n ep_n vss npn13G2 Nx=1
xrdg_p ep_p ep vss rppd w=2u l={rdg_l}
xrdg_n ep_n ep vss rppd w=2u l={rdg_l}
xqtp ep vb erp vss npn13G2 Nx=2
xrep erp vss vss rppd w=4u l={rep_l}
.ends epre_dummy
