* tap_dac: 6-bit binary-weighted HBT current-sink DAC of the ilinkctlerx slice.
*
* Ports: d0 d1 d2 d3 d4 d5 itap vb vddl vcc vss
*   d0..d5: code, CMOS 0 / vddl, LSB first.
*   itap: current sink from the tail node of a dfe_sum tap pair (about 1.4 to 1.6 V).
*   I(itap) = code * LSB, LSB = 23.81 uA at tt, 0 at code 0, 1.5 mA at code 63.
*
* Topology: bit k is a sink of 2^k units of Iu: an npn13G2 with its base on a bit
*   driver and an rppd emitter resistor to vss; its collector is itap. The code switches
*   the bases: the driver is an inverter powered from vb (its pmos passes vb to the
*   base, its nmos pulls the base to vss). Unused current is switched off, not steered
*   to vcc: the block draws code * LSB and nothing else (settling after a code step is
*   measured by the bench). No MOS carries the DAC current. No cascode: the sinks' Vce
*   is itap - 0.29 V, 1.1 to 1.35 V on the 1.4 to 1.6 V tap tail node.
* Units: bits below 2 are single npn13G2 Nx=1 at lower current density (their own
*   rppd resistors, sized at tt); bit k >= 2 is npn13G2 of Nx = 2^(k-2) in all (one
*   device up to Nx=8, parallel Nx=8 devices above) on 2^(k-2) identical cell resistors
*   in parallel from their common emitter, so the upper bits have exactly the
*   cell's current density (95.24 uA per Nx) and ratio. Cell RE = 2.633 kohm (rppd w=1.0u);
*   RE = (vb - Vbe(I)) / I with vb = Vbe(100 uA) + 0.25 V; RE is rppd like the bias block's
*   reference resistor, so the currents do not follow the sheet-resistance corner; the
*   lower bits run at 1/4 to 1/2 of the cell's density; the PTAT part of that Vbe
*   difference moves their weight by a few % of a bit from -40 to 125 C (the cell density
*   ratio of 4 gives the bench's figures).
* Drivers: pmos w = 1.0u per cell (base current times on-resistance equal for every
*   bit, so it scales all bits alike), nmos 0.3u, l = 0.13u, bulk of the pmos on vddl
*   (vddl >= vb at every corner). Code inverters: sg13_lv nmos 0.5u / pmos 1u on vddl.
*   No lv MOS sees more than vddl.
* Current: 1500 uA at full code from the outputs; vddl: leakage only (full scale 1.5 mA).
* vcc: not used by this block (the port list is the blocks table's).
* Resistor fits (kit rppd, tt): w=0.5u R = 140.2 + 507.8*l[um]; w=1u R = 70.1 + 256.9*l[um];
*   rhigh w=0.5u R = 321 + 3238*l[um].
.subckt tap_dac d0 d1 d2 d3 d4 d5 itap vb vddl vcc vss
* bit 0
xinv0n db0 d0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xinv0p db0 d0 vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xdrvp0p bp0 db0 vb vddl sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xdrvp0n bp0 db0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xqp0 itap bp0 ep0 vss npn13G2 Nx=1
xrep0 ep0 vss vss rppd w=1.0u l=47.074u
* bit 1
xinv1n db1 d1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xinv1p db1 d1 vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xdrvp1p bp1 db1 vb vddl sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xdrvp1n bp1 db1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xqp1 itap bp1 ep1 vss npn13G2 Nx=1
xrep1 ep1 vss vss rppd w=1.0u l=21.843u
* bit 2
xinv2n db2 d2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xinv2p db2 d2 vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xdrvp2p bp2 db2 vb vddl sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xdrvp2n bp2 db2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xqp2 itap bp2 ep2 vss npn13G2 Nx=1
xrep2_0 ep2 vss vss rppd w=1.0u l=9.976u
* bit 3
xinv3n db3 d3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xinv3p db3 d3 vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xdrvp3p bp3 db3 vb vddl sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xdrvp3n bp3 db3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xqp3 itap bp3 ep3 vss npn13G2 Nx=2
xrep3_0 ep3 vss vss rppd w=1.0u l=9.976u
xrep3_1 ep3 vss vss rppd w=1.0u l=9.976u
* bit 4
xinv4n db4 d4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xinv4p db4 d4 vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xdrvp4p bp4 db4 vb vddl sg13_lv_pmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xdrvp4n bp4 db4 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xqp4 itap bp4 ep4 vss npn13G2 Nx=4
xrep4_0 ep4 vss vss rppd w=1.0u l=9.976u
xrep4_1 ep4 vss vss rppd w=1.0u l=9.976u
xrep4_2 ep4 vss vss rppd w=1.0u l=9.976u
xrep4_3 ep4 vss vss rppd w=1.0u l=9.976u
* bit 5
xinv5n db5 d5 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xinv5p db5 d5 vddl vddl sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xdrvp5p bp5 db5 vb vddl sg13_lv_pmos w=8u l=0.13u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
xdrvp5n bp5 db5 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xqp5 itap bp5 ep5 vss npn13G2 Nx=8
xrep5_0 ep5 vss vss rppd w=1.0u l=9.976u
xrep5_1 ep5 vss vss rppd w=1.0u l=9.976u
xrep5_2 ep5 vss vss rppd w=1.0u l=9.976u
xrep5_3 ep5 vss vss rppd w=1.0u l=9.976u
xrep5_4 ep5 vss vss rppd w=1.0u l=9.976u
xrep5_5 ep5 vss vss rppd w=1.0u l=9.976u
xrep5_6 ep5 vss vss rppd w=1.0u l=9.976u
xrep5_7 ep5 vss vss rppd w=1.0u l=9.976u
.ends tap_dac
