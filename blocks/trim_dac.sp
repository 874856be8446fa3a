* trim_dac: 6-bit binary-weighted HBT current-sink DAC of the ilinkctlerx slice.
*
* Ports: d0 d1 d2 d3 d4 d5 it_p it_n vb vddl vcc vss
*   d0..d5: code, CMOS 0 / vddl, LSB first.
*   it_p, it_n: current sinks from level-A load nodes (vcc - 0.15 to vcc - 0.35 V).
*   Offset binary: I(it_p) - I(it_n) = (code - 32) * LSB, LSB = 1.875 uA
*   differential at tt (full scale +-60 uA: -32 LSB at code 0, +31 LSB at code 63).
*   A higher code sinks more from it_p.
*
* Topology: every bit k has two sinks, one for each output, of 2^k units of
*   Iu = 0.9375 uA (Iu = LSB/2). A sink is an npn13G2 with its base on a bit driver
*   and an rppd emitter resistor to vss. The code switches the bases, not the collector
*   current: the driver of the selected side is an inverter powered from vb (its pmos
*   passes vb to the base, its nmos pulls the base to vss), so the selected sink runs
*   exactly as a tail on vb and the other is off; each bit's current goes to one output
*   or the other and the total, 60 uA, is constant. No MOS carries the DAC current,
*   so no switch resistance or headroom enters the LSB.
*   Mid-code zero: the steering alone gives +Iu (half an LSB) at code 32; a fixed sink of
*   one Iu (a copy of bit 0's sink with its driver held on) on it_n cancels it.
*   Cascodes: the sinks of each side join at the emitter of one npn13G2 (Nx=1) cascode
*   whose collector is the output. Its base, vcas = 0.70 * vcc (1.75 V at tt), comes from
*   an rppd divider (7.5 k / 17.5 k, 100 uA; both rppd, so the ratio holds at every corner)
*   decoupled by a 0.25 pF MIM capacitor: 5.25 kohm into 0.25 pF, 1.3 ns, so vcas is up
*   within 1 % about 6 ns after power-up (the bench's vcas_settle_ns; a 75 k / 175 k divider
*   into 1 pF took 52 ns a time constant and left the sinks saturated for the whole lane run).
*   A kick from an output through a cascode's Cbc (a few fF) reaches vcas divided by the
*   0.25 pF, about 2 % of the output's swing. The
*   summing node sits near 0.8 to 1.0 V, so the sinks see 0.4 to 0.6 V of Vce and the
*   cascodes 1.0 to 1.5 V over the level-A load range, at every corner. One small
*   cascode per output also keeps the load node's added capacitance small.
* Units: bits below 2 are single npn13G2 Nx=1 at lower current density (their own
*   rppd resistors, sized at tt); bit k >= 2 is npn13G2 of Nx = 2^(k-2) in all (one
*   device up to Nx=8, parallel Nx=8 devices above) on 2^(k-2) identical cell resistors
*   in parallel from their common emitter, so the upper bits have exactly the
*   cell's current density (3.75 uA per Nx) and ratio. Cell RE = 90.42 kohm (rppd w=0.5u);
*   RE = (vb - Vbe(I)) / I with vb = Vbe(100 uA) + 0.25 V; RE is rppd like the bias block's
*   reference resistor, so the currents do not follow the sheet-resistance corner; the
*   lower bits run at 1/4 to 1/2 of the cell's density; the PTAT part of that Vbe
*   difference moves their weight by a few % of a bit from -40 to 125 C (a cell density
*   ratio of 8 gave 0.15 LSB of DNL at -40 C; this one gives the bench's figures).
* Drivers: pmos w = 0.3u per cell (base current times on-resistance equal for every
*   bit, so it scales all bits alike), nmos 0.3u, l = 0.13u, bulk of the pmos on vddl
*   (vddl >= vb at every corner). Code inverters: sg13_lv nmos 0.5u / pmos 1u on vddl.
*   No lv MOS sees more than vddl.
* Current: 60 uA constant from the outputs + 100 uA divider from vcc; vddl: leakage only (budget 0.1 mA).
* Resistor fits (kit rppd, tt): w=0.5u R = 140.2 + 507.8*l[um]; w=1u R = 70.1 + 256.9*l[um];
*   rhigh w=0.5u R = 321 + 3238*l[um].
.subckt trim_dac d0 d1 d2 d3 d4 d5 it_p it_n vb vddl vcc vss
* cascode base divider
xrca vcc vcas vss rppd w=0.5u l=14.49u
xrcb vcas vss vss rppd w=0.5u l=34.19u
xccas vcas vss cap_cmim w=13u l=13u
xqcp it_p vcas sp vss npn13G2 Nx=1
xqcn it_n vcas sn vss npn13G2 Nx=1
* bit 0
xinv0n db0 d0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xinv0p db0 d0 vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xdrvp0p bp0 db0 vb vddl sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xdrvp0n bp0 db0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xqp0 sp bp0 ep0 vss npn13G2 Nx=1
xrep0 ep0 vss vss rppd w=0.5u l=789.130u
xdrvn0p bn0 d0 vb vddl sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xdrvn0n bn0 d0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xqn0 sn bn0 en0 vss npn13G2 Nx=1
xren0 en0 vss vss rppd w=0.5u l=789.130u
* bit 1
xinv1n db1 d1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xinv1p db1 d1 vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xdrvp1p bp1 db1 vb vddl sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xdrvp1n bp1 db1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xqp1 sp bp1 ep1 vss npn13G2 Nx=1
xrep1 ep1 vss vss rppd w=0.5u l=375.155u
xdrvn1p bn1 d1 vb vddl sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xdrvn1n bn1 d1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xqn1 sn bn1 en1 vss npn13G2 Nx=1
xren1 en1 vss vss rppd w=0.5u l=375.155u
* bit 2
xinv2n db2 d2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xinv2p db2 d2 vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xdrvp2p bp2 db2 vb vddl sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xdrvp2n bp2 db2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xqp2 sp bp2 ep2 vss npn13G2 Nx=1
xrep2_0 ep2 vss vss rppd w=0.5u l=177.788u
xdrvn2p bn2 d2 vb vddl sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xdrvn2n bn2 d2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xqn2 sn bn2 en2 vss npn13G2 Nx=1
xren2_0 en2 vss vss rppd w=0.5u l=177.788u
* bit 3
xinv3n db3 d3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xinv3p db3 d3 vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xdrvp3p bp3 db3 vb vddl sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xdrvp3n bp3 db3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xqp3 sp bp3 ep3 vss npn13G2 Nx=2
xrep3_0 ep3 vss vss rppd w=0.5u l=177.788u
xrep3_1 ep3 vss vss rppd w=0.5u l=177.788u
xdrvn3p bn3 d3 vb vddl sg13_lv_pmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xdrvn3n bn3 d3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xqn3 sn bn3 en3 vss npn13G2 Nx=2
xren3_0 en3 vss vss rppd w=0.5u l=177.788u
xren3_1 en3 vss vss rppd w=0.5u l=177.788u
* bit 4
xinv4n db4 d4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xinv4p db4 d4 vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xdrvp4p bp4 db4 vb vddl sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
xdrvp4n bp4 db4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xqp4 sp bp4 ep4 vss npn13G2 Nx=4
xrep4_0 ep4 vss vss rppd w=0.5u l=177.788u
xrep4_1 ep4 vss vss rppd w=0.5u l=177.788u
xrep4_2 ep4 vss vss rppd w=0.5u l=177.788u
xrep4_3 ep4 vss vss rppd w=0.5u l=177.788u
xdrvn4p bn4 d4 vb vddl sg13_lv_pmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u
xdrvn4n bn4 d4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xqn4 sn bn4 en4 vss npn13G2 Nx=4
xren4_0 en4 vss vss rppd w=0.5u l=177.788u
xren4_1 en4 vss vss rppd w=0.5u l=177.788u
xren4_2 en4 vss vss rppd w=0.5u l=177.788u
xren4_3 en4 vss vss rppd w=0.5u l=177.788u
* bit 5
xinv5n db5 d5 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xinv5p db5 d5 vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xdrvp5p bp5 db5 vb vddl sg13_lv_pmos w=2.4u l=0.13u ng=1 ad=0.816p as=0.816p pd=5.48u ps=5.48u
xdrvp5n bp5 db5 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xqp5 sp bp5 ep5 vss npn13G2 Nx=8
xrep5_0 ep5 vss vss rppd w=0.5u l=177.788u
xrep5_1 ep5 vss vss rppd w=0.5u l=177.788u
xrep5_2 ep5 vss vss rppd w=0.5u l=177.788u
xrep5_3 ep5 vss vss rppd w=0.5u l=177.788u
xrep5_4 ep5 vss vss rppd w=0.5u l=177.788u
xrep5_5 ep5 vss vss rppd w=0.5u l=177.788u
xrep5_6 ep5 vss vss rppd w=0.5u l=177.788u
xrep5_7 ep5 vss vss rppd w=0.5u l=177.788u
xdrvn5p bn5 d5 vb vddl sg13_lv_pmos w=2.4u l=0.13u ng=1 ad=0.816p as=0.816p pd=5.48u ps=5.48u
xdrvn5n bn5 d5 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xqn5 sn bn5 en5 vss npn13G2 Nx=8
xren5_0 en5 vss vss rppd w=0.5u l=177.788u
xren5_1 en5 vss vss rppd w=0.5u l=177.788u
xren5_2 en5 vss vss rppd w=0.5u l=177.788u
xren5_3 en5 vss vss rppd w=0.5u l=177.788u
xren5_4 en5 vss vss rppd w=0.5u l=177.788u
xren5_5 en5 vss vss rppd w=0.5u l=177.788u
xren5_6 en5 vss vss rppd w=0.5u l=177.788u
xren5_7 en5 vss vss rppd w=0.5u l=177.788u
* fixed half-LSB sink (one Iu) on the n side: copy of bit 0, driver held on
xdrvhp bh vss vb vddl sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xdrvhn bh vss vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xqh0 sn bh eh0 vss npn13G2 Nx=1
xreh0 eh0 vss vss rppd w=0.5u l=789.130u
.ends trim_dac
