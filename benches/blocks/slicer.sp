slicer bench: three slicers at 5 GHz on PRBS7 data, trim and level, clock-to-q, loads
* Clock: 5 GHz CML from a 50 ohm differential source (25 ohm each leg), level A: each leg from
*   vcc down to vcc - 0.3 V, 20 ps edges; rising crossings (ck_p going above ck_n) at
*   10 ps + k * 200 ps.
* Data: PRBS7 (x^7 + x^6 + 1, seed all ones), 5 Gb/s (one bit a clock period: each slicer of
*   the half-rate DFE sees every other 10 Gb/s bit), inline PWL through 300 ohm per leg with
*   25 ps edges, common mode vcc - 0.25 V (the dfe_sum's output), each bit centred on a rising
*   clock crossing.
*   xs1: +-100 mV differential (+-50 mV per leg), trim at zero.
*   xs2: 10 mV differential (sensitivity), trim at zero.
*   xs3: the error slicer's level: it_p - it_n = +300 uA (threshold about +115 mV); data at
*   +90 mV (0) and +200 mV (1), a window that holds the threshold at every corner.
* Trim: ideal sinks stand in for trim_dac (30 uA each side at mid code) and lvl_dac.
* Loads, each slicer: the other path's real dfe_sum (its feedback pair, tail 1.5 mA from an
*   ideal sink standing in for tap_dac) and a real cml_demux2 (on a 2.5 GHz clock whose
*   crossings sit at the middle of q's bits), with 10 fF of wire on each q net.
* DC: a fourth slicer xdc with its clock held low (master tracking) gives the input-referred
*   threshold against it_p - it_n and the input pair's linearity.
* vb: 100 uA into a diode-connected npn13G2 plus 0.25 V (the conventions' 1.04 V at tt), through
*   1 kohm with 10 pF; the loads (dfe_sum, cml_demux2) have their own 1 kohm / 10 pF copy, vbl.
* The DC sweeps run before the transient (a DC sweep after it converged to a wrong state).
* Models and standard cells: signoff's header and netlist (they replace a deck's own .lib and .include
* lines); a stand-alone run includes the corner's .lib lines from $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models
* and $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice first.
.param vdd=2.5
.param vddl=1.2
.include ../../blocks/slicer.sp
.include ../../blocks/cml_latch.sp
.include ../../blocks/dfe_sum.sp
.include ../../parents/cml_demux2.sp

vcc1 vcc1 0 {vdd}
vcc2 vcc2 0 {vdd}
vcc3 vcc3 0 {vdd}
vccl vccl 0 {vdd}

ibr 0 nbr 100u
xqbr nbr nbr 0 0 npn13G2 Nx=1
vbo nvb0 nbr 0.25
rvb nvb0 vb 1k
cvb vb 0 10p
* each slicer has its own 1 kohm / 10 pF bias line
rvb1 nvb0 vb1 1k
cvb1 vb1 0 10p
rvb2 nvb0 vb2 1k
cvb2 vb2 0 10p
rvb3 nvb0 vb3 1k
cvb3 vb3 0 10p
rvb4 nvb0 vb4 1k
cvb4 vb4 0 10p
* the loads' own copy of the bias line
rvbl nvb0 vbl 1k
cvbl vbl 0 10p

* 5 GHz clock
vckp sckp 0 pulse({vdd-0.3} {vdd} 0 20p 20p 80p 200p)
vckn sckn 0 pulse({vdd} {vdd-0.3} 0 20p 20p 80p 200p)
rckp sckp ck_p 25
rckn sckn ck_n 25
cw_ck_p ck_p 0 10f
cw_ck_n ck_n 0 10f
* 2.5 GHz clock of the 1:2 loads, crossings at 140 ps + k * 200 ps
vc2p sc2p 0 pulse({vdd-0.3} {vdd} 130p 20p 20p 180p 400p)
vc2n sc2n 0 pulse({vdd} {vdd-0.3} 130p 20p 20p 180p 400p)
rc2p sc2p c2_p 25
rc2n sc2n c2_n 25

* data
vd1p sd1p 0 pwl(
+ 0.0p {vdd-0.25+0.0500} 1297.5p {vdd-0.25+0.0500} 1322.5p {vdd-0.25+-0.0500} 2497.5p {vdd-0.25+-0.0500} 2522.5p {vdd-0.25+0.0500} 2697.5p {vdd-0.25+0.0500}
+ 2722.5p {vdd-0.25+-0.0500} 3697.5p {vdd-0.25+-0.0500} 3722.5p {vdd-0.25+0.0500} 4097.5p {vdd-0.25+0.0500} 4122.5p {vdd-0.25+-0.0500} 4897.5p {vdd-0.25+-0.0500}
+ 4922.5p {vdd-0.25+0.0500} 5097.5p {vdd-0.25+0.0500} 5122.5p {vdd-0.25+-0.0500} 5297.5p {vdd-0.25+-0.0500} 5322.5p {vdd-0.25+0.0500} 5497.5p {vdd-0.25+0.0500}
+ 5522.5p {vdd-0.25+-0.0500} 6097.5p {vdd-0.25+-0.0500} 6122.5p {vdd-0.25+0.0500} 6897.5p {vdd-0.25+0.0500} 6922.5p {vdd-0.25+-0.0500} 7297.5p {vdd-0.25+-0.0500}
+ 7322.5p {vdd-0.25+0.0500} 7497.5p {vdd-0.25+0.0500} 7522.5p {vdd-0.25+-0.0500} 8097.5p {vdd-0.25+-0.0500} 8122.5p {vdd-0.25+0.0500} 8297.5p {vdd-0.25+0.0500}
+ 8322.5p {vdd-0.25+-0.0500} 8497.5p {vdd-0.25+-0.0500} 8522.5p {vdd-0.25+0.0500} 8897.5p {vdd-0.25+0.0500} 8922.5p {vdd-0.25+-0.0500} 9297.5p {vdd-0.25+-0.0500}
+ 9322.5p {vdd-0.25+0.0500} 9897.5p {vdd-0.25+0.0500} 9922.5p {vdd-0.25+-0.0500} 10097.5p {vdd-0.25+-0.0500} 10122.5p {vdd-0.25+0.0500} 10297.5p {vdd-0.25+0.0500}
+ 10322.5p {vdd-0.25+-0.0500} 10497.5p {vdd-0.25+-0.0500} 10522.5p {vdd-0.25+0.0500} 10697.5p {vdd-0.25+0.0500} 10722.5p {vdd-0.25+-0.0500} 11097.5p {vdd-0.25+-0.0500}
+ 11122.5p {vdd-0.25+0.0500} 12097.5p {vdd-0.25+0.0500} 12122.5p {vdd-0.25+-0.0500} 12297.5p {vdd-0.25+-0.0500} 12322.5p {vdd-0.25+0.0500} 12497.5p {vdd-0.25+0.0500}
+ 12522.5p {vdd-0.25+-0.0500} 13297.5p {vdd-0.25+-0.0500} 13322.5p {vdd-0.25+0.0500} 13897.5p {vdd-0.25+0.0500} 13922.5p {vdd-0.25+-0.0500} 14497.5p {vdd-0.25+-0.0500}
+ 14522.5p {vdd-0.25+0.0500} 14697.5p {vdd-0.25+0.0500} 14722.5p {vdd-0.25+-0.0500} 15097.5p {vdd-0.25+-0.0500} 15122.5p {vdd-0.25+0.0500} 15297.5p {vdd-0.25+0.0500}
+ 15322.5p {vdd-0.25+-0.0500} 15697.5p {vdd-0.25+-0.0500} 15722.5p {vdd-0.25+0.0500} 16097.5p {vdd-0.25+0.0500} 16122.5p {vdd-0.25+-0.0500} 16297.5p {vdd-0.25+-0.0500}
+ 16322.5p {vdd-0.25+0.0500} 16697.5p {vdd-0.25+0.0500} 16722.5p {vdd-0.25+-0.0500} 16897.5p {vdd-0.25+-0.0500} 16922.5p {vdd-0.25+0.0500} 17097.5p {vdd-0.25+0.0500}
+ 17122.5p {vdd-0.25+-0.0500} 17297.5p {vdd-0.25+-0.0500} 17322.5p {vdd-0.25+0.0500} 17697.5p {vdd-0.25+0.0500} 17722.5p {vdd-0.25+-0.0500} 17897.5p {vdd-0.25+-0.0500}
+ 17922.5p {vdd-0.25+0.0500} 18697.5p {vdd-0.25+0.0500} 18722.5p {vdd-0.25+-0.0500} 18897.5p {vdd-0.25+-0.0500} 18922.5p {vdd-0.25+0.0500} 19297.5p {vdd-0.25+0.0500}
+ 19322.5p {vdd-0.25+-0.0500} 19897.5p {vdd-0.25+-0.0500} 19922.5p {vdd-0.25+0.0500} 20297.5p {vdd-0.25+0.0500} 20322.5p {vdd-0.25+-0.0500} 20497.5p {vdd-0.25+-0.0500}
+ 20522.5p {vdd-0.25+0.0500} 20697.5p {vdd-0.25+0.0500} 20722.5p {vdd-0.25+-0.0500} 21097.5p {vdd-0.25+-0.0500} 21122.5p {vdd-0.25+0.0500} 21297.5p {vdd-0.25+0.0500}
+ 21322.5p {vdd-0.25+-0.0500} 21497.5p {vdd-0.25+-0.0500} 21522.5p {vdd-0.25+0.0500} 22097.5p {vdd-0.25+0.0500} 22122.5p {vdd-0.25+-0.0500} 22297.5p {vdd-0.25+-0.0500}
+ 22322.5p {vdd-0.25+0.0500} 22897.5p {vdd-0.25+0.0500} 22922.5p {vdd-0.25+-0.0500} 23297.5p {vdd-0.25+-0.0500} 23322.5p {vdd-0.25+0.0500} 23697.5p {vdd-0.25+0.0500}
+ 23722.5p {vdd-0.25+-0.0500} 24097.5p {vdd-0.25+-0.0500} 24122.5p {vdd-0.25+0.0500} 24297.5p {vdd-0.25+0.0500} 24322.5p {vdd-0.25+-0.0500} 24497.5p {vdd-0.25+-0.0500}
+ 24522.5p {vdd-0.25+0.0500} 24697.5p {vdd-0.25+0.0500} 24722.5p {vdd-0.25+-0.0500} 24897.5p {vdd-0.25+-0.0500} 24922.5p {vdd-0.25+0.0500} 25097.5p {vdd-0.25+0.0500}
+ 25122.5p {vdd-0.25+-0.0500} 25297.5p {vdd-0.25+-0.0500} 25322.5p {vdd-0.25+0.0500} )
vd1n sd1n 0 pwl(
+ 0.0p {vdd-0.25-0.0500} 1297.5p {vdd-0.25-0.0500} 1322.5p {vdd-0.25--0.0500} 2497.5p {vdd-0.25--0.0500} 2522.5p {vdd-0.25-0.0500} 2697.5p {vdd-0.25-0.0500}
+ 2722.5p {vdd-0.25--0.0500} 3697.5p {vdd-0.25--0.0500} 3722.5p {vdd-0.25-0.0500} 4097.5p {vdd-0.25-0.0500} 4122.5p {vdd-0.25--0.0500} 4897.5p {vdd-0.25--0.0500}
+ 4922.5p {vdd-0.25-0.0500} 5097.5p {vdd-0.25-0.0500} 5122.5p {vdd-0.25--0.0500} 5297.5p {vdd-0.25--0.0500} 5322.5p {vdd-0.25-0.0500} 5497.5p {vdd-0.25-0.0500}
+ 5522.5p {vdd-0.25--0.0500} 6097.5p {vdd-0.25--0.0500} 6122.5p {vdd-0.25-0.0500} 6897.5p {vdd-0.25-0.0500} 6922.5p {vdd-0.25--0.0500} 7297.5p {vdd-0.25--0.0500}
+ 7322.5p {vdd-0.25-0.0500} 7497.5p {vdd-0.25-0.0500} 7522.5p {vdd-0.25--0.0500} 8097.5p {vdd-0.25--0.0500} 8122.5p {vdd-0.25-0.0500} 8297.5p {vdd-0.25-0.0500}
+ 8322.5p {vdd-0.25--0.0500} 8497.5p {vdd-0.25--0.0500} 8522.5p {vdd-0.25-0.0500} 8897.5p {vdd-0.25-0.0500} 8922.5p {vdd-0.25--0.0500} 9297.5p {vdd-0.25--0.0500}
+ 9322.5p {vdd-0.25-0.0500} 9897.5p {vdd-0.25-0.0500} 9922.5p {vdd-0.25--0.0500} 10097.5p {vdd-0.25--0.0500} 10122.5p {vdd-0.25-0.0500} 10297.5p {vdd-0.25-0.0500}
+ 10322.5p {vdd-0.25--0.0500} 10497.5p {vdd-0.25--0.0500} 10522.5p {vdd-0.25-0.0500} 10697.5p {vdd-0.25-0.0500} 10722.5p {vdd-0.25--0.0500} 11097.5p {vdd-0.25--0.0500}
+ 11122.5p {vdd-0.25-0.0500} 12097.5p {vdd-0.25-0.0500} 12122.5p {vdd-0.25--0.0500} 12297.5p {vdd-0.25--0.0500} 12322.5p {vdd-0.25-0.0500} 12497.5p {vdd-0.25-0.0500}
+ 12522.5p {vdd-0.25--0.0500} 13297.5p {vdd-0.25--0.0500} 13322.5p {vdd-0.25-0.0500} 13897.5p {vdd-0.25-0.0500} 13922.5p {vdd-0.25--0.0500} 14497.5p {vdd-0.25--0.0500}
+ 14522.5p {vdd-0.25-0.0500} 14697.5p {vdd-0.25-0.0500} 14722.5p {vdd-0.25--0.0500} 15097.5p {vdd-0.25--0.0500} 15122.5p {vdd-0.25-0.0500} 15297.5p {vdd-0.25-0.0500}
+ 15322.5p {vdd-0.25--0.0500} 15697.5p {vdd-0.25--0.0500} 15722.5p {vdd-0.25-0.0500} 16097.5p {vdd-0.25-0.0500} 16122.5p {vdd-0.25--0.0500} 16297.5p {vdd-0.25--0.0500}
+ 16322.5p {vdd-0.25-0.0500} 16697.5p {vdd-0.25-0.0500} 16722.5p {vdd-0.25--0.0500} 16897.5p {vdd-0.25--0.0500} 16922.5p {vdd-0.25-0.0500} 17097.5p {vdd-0.25-0.0500}
+ 17122.5p {vdd-0.25--0.0500} 17297.5p {vdd-0.25--0.0500} 17322.5p {vdd-0.25-0.0500} 17697.5p {vdd-0.25-0.0500} 17722.5p {vdd-0.25--0.0500} 17897.5p {vdd-0.25--0.0500}
+ 17922.5p {vdd-0.25-0.0500} 18697.5p {vdd-0.25-0.0500} 18722.5p {vdd-0.25--0.0500} 18897.5p {vdd-0.25--0.0500} 18922.5p {vdd-0.25-0.0500} 19297.5p {vdd-0.25-0.0500}
+ 19322.5p {vdd-0.25--0.0500} 19897.5p {vdd-0.25--0.0500} 19922.5p {vdd-0.25-0.0500} 20297.5p {vdd-0.25-0.0500} 20322.5p {vdd-0.25--0.0500} 20497.5p {vdd-0.25--0.0500}
+ 20522.5p {vdd-0.25-0.0500} 20697.5p {vdd-0.25-0.0500} 20722.5p {vdd-0.25--0.0500} 21097.5p {vdd-0.25--0.0500} 21122.5p {vdd-0.25-0.0500} 21297.5p {vdd-0.25-0.0500}
+ 21322.5p {vdd-0.25--0.0500} 21497.5p {vdd-0.25--0.0500} 21522.5p {vdd-0.25-0.0500} 22097.5p {vdd-0.25-0.0500} 22122.5p {vdd-0.25--0.0500} 22297.5p {vdd-0.25--0.0500}
+ 22322.5p {vdd-0.25-0.0500} 22897.5p {vdd-0.25-0.0500} 22922.5p {vdd-0.25--0.0500} 23297.5p {vdd-0.25--0.0500} 23322.5p {vdd-0.25-0.0500} 23697.5p {vdd-0.25-0.0500}
+ 23722.5p {vdd-0.25--0.0500} 24097.5p {vdd-0.25--0.0500} 24122.5p {vdd-0.25-0.0500} 24297.5p {vdd-0.25-0.0500} 24322.5p {vdd-0.25--0.0500} 24497.5p {vdd-0.25--0.0500}
+ 24522.5p {vdd-0.25-0.0500} 24697.5p {vdd-0.25-0.0500} 24722.5p {vdd-0.25--0.0500} 24897.5p {vdd-0.25--0.0500} 24922.5p {vdd-0.25-0.0500} 25097.5p {vdd-0.25-0.0500}
+ 25122.5p {vdd-0.25--0.0500} 25297.5p {vdd-0.25--0.0500} 25322.5p {vdd-0.25-0.0500} )
rd1p sd1p d1_p 300
rd1n sd1n d1_n 300
vd2p sd2p 0 pwl(
+ 0.0p {vdd-0.25+0.0025} 1297.5p {vdd-0.25+0.0025} 1322.5p {vdd-0.25+-0.0025} 2497.5p {vdd-0.25+-0.0025} 2522.5p {vdd-0.25+0.0025} 2697.5p {vdd-0.25+0.0025}
+ 2722.5p {vdd-0.25+-0.0025} 3697.5p {vdd-0.25+-0.0025} 3722.5p {vdd-0.25+0.0025} 4097.5p {vdd-0.25+0.0025} 4122.5p {vdd-0.25+-0.0025} 4897.5p {vdd-0.25+-0.0025}
+ 4922.5p {vdd-0.25+0.0025} 5097.5p {vdd-0.25+0.0025} 5122.5p {vdd-0.25+-0.0025} 5297.5p {vdd-0.25+-0.0025} 5322.5p {vdd-0.25+0.0025} 5497.5p {vdd-0.25+0.0025}
+ 5522.5p {vdd-0.25+-0.0025} 6097.5p {vdd-0.25+-0.0025} 6122.5p {vdd-0.25+0.0025} 6897.5p {vdd-0.25+0.0025} 6922.5p {vdd-0.25+-0.0025} 7297.5p {vdd-0.25+-0.0025}
+ 7322.5p {vdd-0.25+0.0025} 7497.5p {vdd-0.25+0.0025} 7522.5p {vdd-0.25+-0.0025} 8097.5p {vdd-0.25+-0.0025} 8122.5p {vdd-0.25+0.0025} 8297.5p {vdd-0.25+0.0025}
+ 8322.5p {vdd-0.25+-0.0025} 8497.5p {vdd-0.25+-0.0025} 8522.5p {vdd-0.25+0.0025} 8897.5p {vdd-0.25+0.0025} 8922.5p {vdd-0.25+-0.0025} 9297.5p {vdd-0.25+-0.0025}
+ 9322.5p {vdd-0.25+0.0025} 9897.5p {vdd-0.25+0.0025} 9922.5p {vdd-0.25+-0.0025} 10097.5p {vdd-0.25+-0.0025} 10122.5p {vdd-0.25+0.0025} 10297.5p {vdd-0.25+0.0025}
+ 10322.5p {vdd-0.25+-0.0025} 10497.5p {vdd-0.25+-0.0025} 10522.5p {vdd-0.25+0.0025} 10697.5p {vdd-0.25+0.0025} 10722.5p {vdd-0.25+-0.0025} 11097.5p {vdd-0.25+-0.0025}
+ 11122.5p {vdd-0.25+0.0025} 12097.5p {vdd-0.25+0.0025} 12122.5p {vdd-0.25+-0.0025} 12297.5p {vdd-0.25+-0.0025} 12322.5p {vdd-0.25+0.0025} 12497.5p {vdd-0.25+0.0025}
+ 12522.5p {vdd-0.25+-0.0025} 13297.5p {vdd-0.25+-0.0025} 13322.5p {vdd-0.25+0.0025} 13897.5p {vdd-0.25+0.0025} 13922.5p {vdd-0.25+-0.0025} 14497.5p {vdd-0.25+-0.0025}
+ 14522.5p {vdd-0.25+0.0025} 14697.5p {vdd-0.25+0.0025} 14722.5p {vdd-0.25+-0.0025} 15097.5p {vdd-0.25+-0.0025} 15122.5p {vdd-0.25+0.0025} 15297.5p {vdd-0.25+0.0025}
+ 15322.5p {vdd-0.25+-0.0025} 15697.5p {vdd-0.25+-0.0025} 15722.5p {vdd-0.25+0.0025} 16097.5p {vdd-0.25+0.0025} 16122.5p {vdd-0.25+-0.0025} 16297.5p {vdd-0.25+-0.0025}
+ 16322.5p {vdd-0.25+0.0025} 16697.5p {vdd-0.25+0.0025} 16722.5p {vdd-0.25+-0.0025} 16897.5p {vdd-0.25+-0.0025} 16922.5p {vdd-0.25+0.0025} 17097.5p {vdd-0.25+0.0025}
+ 17122.5p {vdd-0.25+-0.0025} 17297.5p {vdd-0.25+-0.0025} 17322.5p {vdd-0.25+0.0025} 17697.5p {vdd-0.25+0.0025} 17722.5p {vdd-0.25+-0.0025} 17897.5p {vdd-0.25+-0.0025}
+ 17922.5p {vdd-0.25+0.0025} 18697.5p {vdd-0.25+0.0025} 18722.5p {vdd-0.25+-0.0025} 18897.5p {vdd-0.25+-0.0025} 18922.5p {vdd-0.25+0.0025} 19297.5p {vdd-0.25+0.0025}
+ 19322.5p {vdd-0.25+-0.0025} 19897.5p {vdd-0.25+-0.0025} 19922.5p {vdd-0.25+0.0025} 20297.5p {vdd-0.25+0.0025} 20322.5p {vdd-0.25+-0.0025} 20497.5p {vdd-0.25+-0.0025}
+ 20522.5p {vdd-0.25+0.0025} 20697.5p {vdd-0.25+0.0025} 20722.5p {vdd-0.25+-0.0025} 21097.5p {vdd-0.25+-0.0025} 21122.5p {vdd-0.25+0.0025} 21297.5p {vdd-0.25+0.0025}
+ 21322.5p {vdd-0.25+-0.0025} 21497.5p {vdd-0.25+-0.0025} 21522.5p {vdd-0.25+0.0025} 22097.5p {vdd-0.25+0.0025} 22122.5p {vdd-0.25+-0.0025} 22297.5p {vdd-0.25+-0.0025}
+ 22322.5p {vdd-0.25+0.0025} 22897.5p {vdd-0.25+0.0025} 22922.5p {vdd-0.25+-0.0025} 23297.5p {vdd-0.25+-0.0025} 23322.5p {vdd-0.25+0.0025} 23697.5p {vdd-0.25+0.0025}
+ 23722.5p {vdd-0.25+-0.0025} 24097.5p {vdd-0.25+-0.0025} 24122.5p {vdd-0.25+0.0025} 24297.5p {vdd-0.25+0.0025} 24322.5p {vdd-0.25+-0.0025} 24497.5p {vdd-0.25+-0.0025}
+ 24522.5p {vdd-0.25+0.0025} 24697.5p {vdd-0.25+0.0025} 24722.5p {vdd-0.25+-0.0025} 24897.5p {vdd-0.25+-0.0025} 24922.5p {vdd-0.25+0.0025} 25097.5p {vdd-0.25+0.0025}
+ 25122.5p {vdd-0.25+-0.0025} 25297.5p {vdd-0.25+-0.0025} 25322.5p {vdd-0.25+0.0025} )
vd2n sd2n 0 pwl(
+ 0.0p {vdd-0.25-0.0025} 1297.5p {vdd-0.25-0.0025} 1322.5p {vdd-0.25--0.0025} 2497.5p {vdd-0.25--0.0025} 2522.5p {vdd-0.25-0.0025} 2697.5p {vdd-0.25-0.0025}
+ 2722.5p {vdd-0.25--0.0025} 3697.5p {vdd-0.25--0.0025} 3722.5p {vdd-0.25-0.0025} 4097.5p {vdd-0.25-0.0025} 4122.5p {vdd-0.25--0.0025} 4897.5p {vdd-0.25--0.0025}
+ 4922.5p {vdd-0.25-0.0025} 5097.5p {vdd-0.25-0.0025} 5122.5p {vdd-0.25--0.0025} 5297.5p {vdd-0.25--0.0025} 5322.5p {vdd-0.25-0.0025} 5497.5p {vdd-0.25-0.0025}
+ 5522.5p {vdd-0.25--0.0025} 6097.5p {vdd-0.25--0.0025} 6122.5p {vdd-0.25-0.0025} 6897.5p {vdd-0.25-0.0025} 6922.5p {vdd-0.25--0.0025} 7297.5p {vdd-0.25--0.0025}
+ 7322.5p {vdd-0.25-0.0025} 7497.5p {vdd-0.25-0.0025} 7522.5p {vdd-0.25--0.0025} 8097.5p {vdd-0.25--0.0025} 8122.5p {vdd-0.25-0.0025} 8297.5p {vdd-0.25-0.0025}
+ 8322.5p {vdd-0.25--0.0025} 8497.5p {vdd-0.25--0.0025} 8522.5p {vdd-0.25-0.0025} 8897.5p {vdd-0.25-0.0025} 8922.5p {vdd-0.25--0.0025} 9297.5p {vdd-0.25--0.0025}
+ 9322.5p {vdd-0.25-0.0025} 9897.5p {vdd-0.25-0.0025} 9922.5p {vdd-0.25--0.0025} 10097.5p {vdd-0.25--0.0025} 10122.5p {vdd-0.25-0.0025} 10297.5p {vdd-0.25-0.0025}
+ 10322.5p {vdd-0.25--0.0025} 10497.5p {vdd-0.25--0.0025} 10522.5p {vdd-0.25-0.0025} 10697.5p {vdd-0.25-0.0025} 10722.5p {vdd-0.25--0.0025} 11097.5p {vdd-0.25--0.0025}
+ 11122.5p {vdd-0.25-0.0025} 12097.5p {vdd-0.25-0.0025} 12122.5p {vdd-0.25--0.0025} 12297.5p {vdd-0.25--0.0025} 12322.5p {vdd-0.25-0.0025} 12497.5p {vdd-0.25-0.0025}
+ 12522.5p {vdd-0.25--0.0025} 13297.5p {vdd-0.25--0.0025} 13322.5p {vdd-0.25-0.0025} 13897.5p {vdd-0.25-0.0025} 13922.5p {vdd-0.25--0.0025} 14497.5p {vdd-0.25--0.0025}
+ 14522.5p {vdd-0.25-0.0025} 14697.5p {vdd-0.25-0.0025} 14722.5p {vdd-0.25--0.0025} 15097.5p {vdd-0.25--0.0025} 15122.5p {vdd-0.25-0.0025} 15297.5p {vdd-0.25-0.0025}
+ 15322.5p {vdd-0.25--0.0025} 15697.5p {vdd-0.25--0.0025} 15722.5p {vdd-0.25-0.0025} 16097.5p {vdd-0.25-0.0025} 16122.5p {vdd-0.25--0.0025} 16297.5p {vdd-0.25--0.0025}
+ 16322.5p {vdd-0.25-0.0025} 16697.5p {vdd-0.25-0.0025} 16722.5p {vdd-0.25--0.0025} 16897.5p {vdd-0.25--0.0025} 16922.5p {vdd-0.25-0.0025} 17097.5p {vdd-0.25-0.0025}
+ 17122.5p {vdd-0.25--0.0025} 17297.5p {vdd-0.25--0.0025} 17322.5p {vdd-0.25-0.0025} 17697.5p {vdd-0.25-0.0025} 17722.5p {vdd-0.25--0.0025} 17897.5p {vdd-0.25--0.0025}
+ 17922.5p {vdd-0.25-0.0025} 18697.5p {vdd-0.25-0.0025} 18722.5p {vdd-0.25--0.0025} 18897.5p {vdd-0.25--0.0025} 18922.5p {vdd-0.25-0.0025} 19297.5p {vdd-0.25-0.0025}
+ 19322.5p {vdd-0.25--0.0025} 19897.5p {vdd-0.25--0.0025} 19922.5p {vdd-0.25-0.0025} 20297.5p {vdd-0.25-0.0025} 20322.5p {vdd-0.25--0.0025} 20497.5p {vdd-0.25--0.0025}
+ 20522.5p {vdd-0.25-0.0025} 20697.5p {vdd-0.25-0.0025} 20722.5p {vdd-0.25--0.0025} 21097.5p {vdd-0.25--0.0025} 21122.5p {vdd-0.25-0.0025} 21297.5p {vdd-0.25-0.0025}
+ 21322.5p {vdd-0.25--0.0025} 21497.5p {vdd-0.25--0.0025} 21522.5p {vdd-0.25-0.0025} 22097.5p {vdd-0.25-0.0025} 22122.5p {vdd-0.25--0.0025} 22297.5p {vdd-0.25--0.0025}
+ 22322.5p {vdd-0.25-0.0025} 22897.5p {vdd-0.25-0.0025} 22922.5p {vdd-0.25--0.0025} 23297.5p {vdd-0.25--0.0025} 23322.5p {vdd-0.25-0.0025} 23697.5p {vdd-0.25-0.0025}
+ 23722.5p {vdd-0.25--0.0025} 24097.5p {vdd-0.25--0.0025} 24122.5p {vdd-0.25-0.0025} 24297.5p {vdd-0.25-0.0025} 24322.5p {vdd-0.25--0.0025} 24497.5p {vdd-0.25--0.0025}
+ 24522.5p {vdd-0.25-0.0025} 24697.5p {vdd-0.25-0.0025} 24722.5p {vdd-0.25--0.0025} 24897.5p {vdd-0.25--0.0025} 24922.5p {vdd-0.25-0.0025} 25097.5p {vdd-0.25-0.0025}
+ 25122.5p {vdd-0.25--0.0025} 25297.5p {vdd-0.25--0.0025} 25322.5p {vdd-0.25-0.0025} )
rd2p sd2p d2_p 300
rd2n sd2n d2_n 300
vd3p sd3p 0 pwl(
+ 0.0p {vdd-0.25+0.1000} 1297.5p {vdd-0.25+0.1000} 1322.5p {vdd-0.25+0.0450} 2497.5p {vdd-0.25+0.0450} 2522.5p {vdd-0.25+0.1000} 2697.5p {vdd-0.25+0.1000}
+ 2722.5p {vdd-0.25+0.0450} 3697.5p {vdd-0.25+0.0450} 3722.5p {vdd-0.25+0.1000} 4097.5p {vdd-0.25+0.1000} 4122.5p {vdd-0.25+0.0450} 4897.5p {vdd-0.25+0.0450}
+ 4922.5p {vdd-0.25+0.1000} 5097.5p {vdd-0.25+0.1000} 5122.5p {vdd-0.25+0.0450} 5297.5p {vdd-0.25+0.0450} 5322.5p {vdd-0.25+0.1000} 5497.5p {vdd-0.25+0.1000}
+ 5522.5p {vdd-0.25+0.0450} 6097.5p {vdd-0.25+0.0450} 6122.5p {vdd-0.25+0.1000} 6897.5p {vdd-0.25+0.1000} 6922.5p {vdd-0.25+0.0450} 7297.5p {vdd-0.25+0.0450}
+ 7322.5p {vdd-0.25+0.1000} 7497.5p {vdd-0.25+0.1000} 7522.5p {vdd-0.25+0.0450} 8097.5p {vdd-0.25+0.0450} 8122.5p {vdd-0.25+0.1000} 8297.5p {vdd-0.25+0.1000}
+ 8322.5p {vdd-0.25+0.0450} 8497.5p {vdd-0.25+0.0450} 8522.5p {vdd-0.25+0.1000} 8897.5p {vdd-0.25+0.1000} 8922.5p {vdd-0.25+0.0450} 9297.5p {vdd-0.25+0.0450}
+ 9322.5p {vdd-0.25+0.1000} 9897.5p {vdd-0.25+0.1000} 9922.5p {vdd-0.25+0.0450} 10097.5p {vdd-0.25+0.0450} 10122.5p {vdd-0.25+0.1000} 10297.5p {vdd-0.25+0.1000}
+ 10322.5p {vdd-0.25+0.0450} 10497.5p {vdd-0.25+0.0450} 10522.5p {vdd-0.25+0.1000} 10697.5p {vdd-0.25+0.1000} 10722.5p {vdd-0.25+0.0450} 11097.5p {vdd-0.25+0.0450}
+ 11122.5p {vdd-0.25+0.1000} 12097.5p {vdd-0.25+0.1000} 12122.5p {vdd-0.25+0.0450} 12297.5p {vdd-0.25+0.0450} 12322.5p {vdd-0.25+0.1000} 12497.5p {vdd-0.25+0.1000}
+ 12522.5p {vdd-0.25+0.0450} 13297.5p {vdd-0.25+0.0450} 13322.5p {vdd-0.25+0.1000} 13897.5p {vdd-0.25+0.1000} 13922.5p {vdd-0.25+0.0450} 14497.5p {vdd-0.25+0.0450}
+ 14522.5p {vdd-0.25+0.1000} 14697.5p {vdd-0.25+0.1000} 14722.5p {vdd-0.25+0.0450} 15097.5p {vdd-0.25+0.0450} 15122.5p {vdd-0.25+0.1000} 15297.5p {vdd-0.25+0.1000}
+ 15322.5p {vdd-0.25+0.0450} 15697.5p {vdd-0.25+0.0450} 15722.5p {vdd-0.25+0.1000} 16097.5p {vdd-0.25+0.1000} 16122.5p {vdd-0.25+0.0450} 16297.5p {vdd-0.25+0.0450}
+ 16322.5p {vdd-0.25+0.1000} 16697.5p {vdd-0.25+0.1000} 16722.5p {vdd-0.25+0.0450} 16897.5p {vdd-0.25+0.0450} 16922.5p {vdd-0.25+0.1000} 17097.5p {vdd-0.25+0.1000}
+ 17122.5p {vdd-0.25+0.0450} 17297.5p {vdd-0.25+0.0450} 17322.5p {vdd-0.25+0.1000} 17697.5p {vdd-0.25+0.1000} 17722.5p {vdd-0.25+0.0450} 17897.5p {vdd-0.25+0.0450}
+ 17922.5p {vdd-0.25+0.1000} 18697.5p {vdd-0.25+0.1000} 18722.5p {vdd-0.25+0.0450} 18897.5p {vdd-0.25+0.0450} 18922.5p {vdd-0.25+0.1000} 19297.5p {vdd-0.25+0.1000}
+ 19322.5p {vdd-0.25+0.0450} 19897.5p {vdd-0.25+0.0450} 19922.5p {vdd-0.25+0.1000} 20297.5p {vdd-0.25+0.1000} 20322.5p {vdd-0.25+0.0450} 20497.5p {vdd-0.25+0.0450}
+ 20522.5p {vdd-0.25+0.1000} 20697.5p {vdd-0.25+0.1000} 20722.5p {vdd-0.25+0.0450} 21097.5p {vdd-0.25+0.0450} 21122.5p {vdd-0.25+0.1000} 21297.5p {vdd-0.25+0.1000}
+ 21322.5p {vdd-0.25+0.0450} 21497.5p {vdd-0.25+0.0450} 21522.5p {vdd-0.25+0.1000} 22097.5p {vdd-0.25+0.1000} 22122.5p {vdd-0.25+0.0450} 22297.5p {vdd-0.25+0.0450}
+ 22322.5p {vdd-0.25+0.1000} 22897.5p {vdd-0.25+0.1000} 22922.5p {vdd-0.25+0.0450} 23297.5p {vdd-0.25+0.0450} 23322.5p {vdd-0.25+0.1000} 23697.5p {vdd-0.25+0.1000}
+ 23722.5p {vdd-0.25+0.0450} 24097.5p {vdd-0.25+0.0450} 24122.5p {vdd-0.25+0.1000} 24297.5p {vdd-0.25+0.1000} 24322.5p {vdd-0.25+0.0450} 24497.5p {vdd-0.25+0.0450}
+ 24522.5p {vdd-0.25+0.1000} 24697.5p {vdd-0.25+0.1000} 24722.5p {vdd-0.25+0.0450} 24897.5p {vdd-0.25+0.0450} 24922.5p {vdd-0.25+0.1000} 25097.5p {vdd-0.25+0.1000}
+ 25122.5p {vdd-0.25+0.0450} 25297.5p {vdd-0.25+0.0450} 25322.5p {vdd-0.25+0.1000} )
vd3n sd3n 0 pwl(
+ 0.0p {vdd-0.25-0.1000} 1297.5p {vdd-0.25-0.1000} 1322.5p {vdd-0.25-0.0450} 2497.5p {vdd-0.25-0.0450} 2522.5p {vdd-0.25-0.1000} 2697.5p {vdd-0.25-0.1000}
+ 2722.5p {vdd-0.25-0.0450} 3697.5p {vdd-0.25-0.0450} 3722.5p {vdd-0.25-0.1000} 4097.5p {vdd-0.25-0.1000} 4122.5p {vdd-0.25-0.0450} 4897.5p {vdd-0.25-0.0450}
+ 4922.5p {vdd-0.25-0.1000} 5097.5p {vdd-0.25-0.1000} 5122.5p {vdd-0.25-0.0450} 5297.5p {vdd-0.25-0.0450} 5322.5p {vdd-0.25-0.1000} 5497.5p {vdd-0.25-0.1000}
+ 5522.5p {vdd-0.25-0.0450} 6097.5p {vdd-0.25-0.0450} 6122.5p {vdd-0.25-0.1000} 6897.5p {vdd-0.25-0.1000} 6922.5p {vdd-0.25-0.0450} 7297.5p {vdd-0.25-0.0450}
+ 7322.5p {vdd-0.25-0.1000} 7497.5p {vdd-0.25-0.1000} 7522.5p {vdd-0.25-0.0450} 8097.5p {vdd-0.25-0.0450} 8122.5p {vdd-0.25-0.1000} 8297.5p {vdd-0.25-0.1000}
+ 8322.5p {vdd-0.25-0.0450} 8497.5p {vdd-0.25-0.0450} 8522.5p {vdd-0.25-0.1000} 8897.5p {vdd-0.25-0.1000} 8922.5p {vdd-0.25-0.0450} 9297.5p {vdd-0.25-0.0450}
+ 9322.5p {vdd-0.25-0.1000} 9897.5p {vdd-0.25-0.1000} 9922.5p {vdd-0.25-0.0450} 10097.5p {vdd-0.25-0.0450} 10122.5p {vdd-0.25-0.1000} 10297.5p {vdd-0.25-0.1000}
+ 10322.5p {vdd-0.25-0.0450} 10497.5p {vdd-0.25-0.0450} 10522.5p {vdd-0.25-0.1000} 10697.5p {vdd-0.25-0.1000} 10722.5p {vdd-0.25-0.0450} 11097.5p {vdd-0.25-0.0450}
+ 11122.5p {vdd-0.25-0.1000} 12097.5p {vdd-0.25-0.1000} 12122.5p {vdd-0.25-0.0450} 12297.5p {vdd-0.25-0.0450} 12322.5p {vdd-0.25-0.1000} 12497.5p {vdd-0.25-0.1000}
+ 12522.5p {vdd-0.25-0.0450} 13297.5p {vdd-0.25-0.0450} 13322.5p {vdd-0.25-0.1000} 13897.5p {vdd-0.25-0.1000} 13922.5p {vdd-0.25-0.0450} 14497.5p {vdd-0.25-0.0450}
+ 14522.5p {vdd-0.25-0.1000} 14697.5p {vdd-0.25-0.1000} 14722.5p {vdd-0.25-0.0450} 15097.5p {vdd-0.25-0.0450} 15122.5p {vdd-0.25-0.1000} 15297.5p {vdd-0.25-0.1000}
+ 15322.5p {vdd-0.25-0.0450} 15697.5p {vdd-0.25-0.0450} 15722.5p {vdd-0.25-0.1000} 16097.5p {vdd-0.25-0.1000} 16122.5p {vdd-0.25-0.0450} 16297.5p {vdd-0.25-0.0450}
+ 16322.5p {vdd-0.25-0.1000} 16697.5p {vdd-0.25-0.1000} 16722.5p {vdd-0.25-0.0450} 16897.5p {vdd-0.25-0.0450} 16922.5p {vdd-0.25-0.1000} 17097.5p {vdd-0.25-0.1000}
+ 17122.5p {vdd-0.25-0.0450} 17297.5p {vdd-0.25-0.0450} 17322.5p {vdd-0.25-0.1000} 17697.5p {vdd-0.25-0.1000} 17722.5p {vdd-0.25-0.0450} 17897.5p {vdd-0.25-0.0450}
+ 17922.5p {vdd-0.25-0.1000} 18697.5p {vdd-0.25-0.1000} 18722.5p {vdd-0.25-0.0450} 18897.5p {vdd-0.25-0.0450} 18922.5p {vdd-0.25-0.1000} 19297.5p {vdd-0.25-0.1000}
+ 19322.5p {vdd-0.25-0.0450} 19897.5p {vdd-0.25-0.0450} 19922.5p {vdd-0.25-0.1000} 20297.5p {vdd-0.25-0.1000} 20322.5p {vdd-0.25-0.0450} 20497.5p {vdd-0.25-0.0450}
+ 20522.5p {vdd-0.25-0.1000} 20697.5p {vdd-0.25-0.1000} 20722.5p {vdd-0.25-0.0450} 21097.5p {vdd-0.25-0.0450} 21122.5p {vdd-0.25-0.1000} 21297.5p {vdd-0.25-0.1000}
+ 21322.5p {vdd-0.25-0.0450} 21497.5p {vdd-0.25-0.0450} 21522.5p {vdd-0.25-0.1000} 22097.5p {vdd-0.25-0.1000} 22122.5p {vdd-0.25-0.0450} 22297.5p {vdd-0.25-0.0450}
+ 22322.5p {vdd-0.25-0.1000} 22897.5p {vdd-0.25-0.1000} 22922.5p {vdd-0.25-0.0450} 23297.5p {vdd-0.25-0.0450} 23322.5p {vdd-0.25-0.1000} 23697.5p {vdd-0.25-0.1000}
+ 23722.5p {vdd-0.25-0.0450} 24097.5p {vdd-0.25-0.0450} 24122.5p {vdd-0.25-0.1000} 24297.5p {vdd-0.25-0.1000} 24322.5p {vdd-0.25-0.0450} 24497.5p {vdd-0.25-0.0450}
+ 24522.5p {vdd-0.25-0.1000} 24697.5p {vdd-0.25-0.1000} 24722.5p {vdd-0.25-0.0450} 24897.5p {vdd-0.25-0.0450} 24922.5p {vdd-0.25-0.1000} 25097.5p {vdd-0.25-0.1000}
+ 25122.5p {vdd-0.25-0.0450} 25297.5p {vdd-0.25-0.0450} 25322.5p {vdd-0.25-0.1000} )
rd3p sd3p d3_p 300
rd3n sd3n d3_n 300

* trim / level sinks
it1p it1_p 0 30u
it1n it1_n 0 30u
it2p it2_p 0 30u
it2n it2_n 0 30u
it3p it3_p 0 330u
it3n it3_n 0 30u

* slicers under test
xs1 d1_p d1_n ck_p ck_n q1_p q1_n it1_p it1_n vb1 vcc1 0 slicer
xs2 d2_p d2_n ck_p ck_n q2_p q2_n it2_p it2_n vb2 vcc2 0 slicer
xs3 d3_p d3_n ck_p ck_n q3_p q3_n it3_p it3_n vb3 vcc3 0 slicer
* loads of xs1
cw_q1_p q1_p 0 10f
cw_q1_n q1_n 0 10f
xsum1 sin_p sin_n q1_p q1_n so1_p so1_n itap1 vbl vccl 0 dfe_sum
itap1 itap1 0 1.5m
xdmx1 q1_p q1_n c2_p c2_n a1_p a1_n b1_p b1_n vbl vccl 0 cml_demux2
* loads of xs2
cw_q2_p q2_p 0 10f
cw_q2_n q2_n 0 10f
xsum2 sin_p sin_n q2_p q2_n so2_p so2_n itap2 vbl vccl 0 dfe_sum
itap2 itap2 0 1.5m
xdmx2 q2_p q2_n c2_p c2_n a2_p a2_n b2_p b2_n vbl vccl 0 cml_demux2
* loads of xs3
cw_q3_p q3_p 0 10f
cw_q3_n q3_n 0 10f
xsum3 sin_p sin_n q3_p q3_n so3_p so3_n itap3 vbl vccl 0 dfe_sum
itap3 itap3 0 1.5m
xdmx3 q3_p q3_n c2_p c2_n a3_p a3_n b3_p b3_n vbl vccl 0 cml_demux2
vsinp sin_p 0 {vdd-0.25}
vsinn sin_n 0 {vdd-0.25}

* DC threshold: clock held low (master tracks), vid swept
vdcp sdcp 0 {vdd-0.25}
* vid sets d_p - d_n symmetrically about vcc - 0.25 V (ideal bench sources)
vid vx 0 0
ecp xd_p sdcp vx 0 0.5
ecn xd_n sdcp vx 0 -0.5
vcdp ckdp 0 {vdd-0.3}
vcdn ckdn 0 {vdd}
itdp itd_p 0 30u
itdn itd_n 0 30u
xdc xd_p xd_n ckdp ckdn qd_p qd_n itd_p itd_n vb4 vccl 0 slicer
cw_qd_p qd_p 0 10f
cw_qd_n qd_n 0 10f

.control
set noaskquit
* DC: threshold against it_p - it_n, master tracking (clock held low); a failed meas
* leaves the preset 9 V, printed as 9000 mV
dc vid -0.25 0.25 2m
let vm = v(xdc.mp) - v(xdc.mn)
let g = deriv(vm)
let th0 = 9
let g0 = 0
let gp = 0
let gm = 0
let vp = 0
meas dc th0 when vm=0 cross=1
meas dc g0 find g at=0
meas dc gp find g at=0.15
meas dc gm find g at=-0.15
meas dc vp find vm at=0.15
let x = th0*1e3
set s_th0 = "$&x"
let x = g0
set s_g0 = "$&x"
let x = 100*min(gp, gm)/g0
set s_lin = "$&x"
let x = 100*vp/(0.15*g0)
set s_compr = "$&x"
let x = th0
set s_th0v = "$&x"
alter itdp dc=330u
dc vid -0.25 0.25 2m
let vm = v(xdc.mp) - v(xdc.mn)
let thp = 9
meas dc thp when vm=0 cross=1
let x = thp*1e3
set s_thp = "$&x"
alter itdp dc=30u
alter itdn dc=330u
dc vid -0.25 0.25 2m
let vm = v(xdc.mp) - v(xdc.mn)
let thm = 9
meas dc thm when vm=0 cross=1
let x = thm*1e3
set s_thm = "$&x"
let x = ($s_thp - $s_thm)/600
set s_slope = "$&x"
alter itdp dc=60u
alter itdn dc=0
dc vid -0.25 0.25 2m
let vm = v(xdc.mp) - v(xdc.mn)
let tht = 9
meas dc tht when vm=0 cross=1
let x = tht*1e3
set s_tht = "$&x"
alter itdp dc=390u
alter itdn dc=0
dc vid -0.25 0.25 2m
let vm = v(xdc.mp) - v(xdc.mn)
let thx = 9
meas dc thx when vm=0 cross=1
let x = thx*1e3
set s_thx = "$&x"
* transient
tran 0.5p 26.2n 0 1p
let dck = v(ck_p) - v(ck_n)
let dq1 = v(q1_p) - v(q1_n)
let dq2 = v(q2_p) - v(q2_n)
let dq3 = v(q3_p) - v(q3_n)
let so1 = v(so1_p) - v(so1_n)
let ssq = so1*so1
compose pat values 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0 1 1 1
meas tran so_max max so1 from=3n to=26.0n
let thr = (0.9*so_max)^2
let err1 = 0
let err2 = 0
let err3 = 0
let nbits = 0
let ntr = 0
let c2q1max = 0
let c2q1sum = 0
let c2q1min = 1
let c2q2max = 0
let c2q3max = 0
let fbmax = 0
let fails = 0
let k = 5
while k < 129
  let ts = 10p + k*200p + 130p
  meas tran y1 find dq1 at=$&ts
  meas tran y2 find dq2 at=$&ts
  meas tran y3 find dq3 at=$&ts
  let err1 = err1 + abs((y1 gt 0) - pat[$&k])
  let err2 = err2 + abs((y2 gt 0) - pat[$&k])
  let err3 = err3 + abs((y3 gt 0) - pat[$&k])
  let nbits = nbits + 1
  if pat[$&k] ne pat[$&k - 1]
    let te = 10p + k*200p - 60p
    let tc = 0
    meas tran tc when dck=0 rise=1 td=$&te
    let tq = 0
    meas tran tq when dq1=0 cross=1 td=$&tc
    let c2q = tq - tc
    if c2q le 0
      let fails = fails + 1
    end
    if c2q gt c2q1max
      let c2q1max = c2q
    end
    if c2q lt c2q1min
      let c2q1min = c2q
    end
    let c2q1sum = c2q1sum + c2q
    let ntr = ntr + 1
    let tq = 0
    meas tran tq when dq2=0 cross=1 td=$&tc
    let c2q = tq - tc
    if c2q le 0
      let fails = fails + 1
    end
    if c2q gt c2q2max
      let c2q2max = c2q
    end
    let tq = 0
    meas tran tq when dq3=0 cross=1 td=$&tc
    let c2q = tq - tc
    if c2q le 0
      let fails = fails + 1
    end
    if c2q gt c2q3max
      let c2q3max = c2q
    end
    let tz = 0
    meas tran tz when so1=0 cross=1 td=$&tc
    let t90 = 0
    meas tran t90 when ssq=thr rise=1 td=$&tz
    let fb = t90 - tc
    if t90 le tz
      let fails = fails + 1
    end
    if fb gt fbmax
      let fbmax = fb
    end
  end
  let k = k + 1
end
let errors = err1
let errors_10mv = err2
let errors_level = err3
let bits = nbits
let meas_fails = fails
let ck_to_q_max_ps = c2q1max*1e12
let ck_to_q_min_ps = c2q1min*1e12
let ck_to_q_avg_ps = c2q1sum/ntr*1e12
let ck_to_q_10mv_max_ps = c2q2max*1e12
let ck_to_q_level_max_ps = c2q3max*1e12
let fb_settle_ps = fbmax*1e12
let fb_step_mv = so_max*1e3
meas tran q1max max v(q1_p) from=3n to=26.0n
meas tran q1min min v(q1_p) from=3n to=26.0n
let swing_mv = (q1max - q1min)*1e3
meas tran mmax max v(xs1.mp) from=3n to=26.0n
meas tran mmin min v(xs1.mp) from=3n to=26.0n
let master_swing_mv = (mmax - mmin)*1e3
meas tran i1 avg i(vcc1) from=2n to=26.0n
let idd_ma = -i1*1e3 - 0.06
meas tran vbv avg v(vb1) from=2n to=26.0n
* worst Vce of the 54 npn13G2 of xs1..xs3 over the run, from 2 ns on (the
* operating point at t = 0 has the clock stopped, where an off hold pair's emitter floats up)
let win = 10*(time lt 2n)
let vmn = vector(54)
let vmx = vector(54)
let vtl = vector(9)
let vmn[0] = vecmin(v(vcc1) - v(xs1.ckf_p) + win)
let vmx[0] = vecmax(v(vcc1) - v(xs1.ckf_p) - win)
let vmn[1] = vecmin(v(vcc1) - v(xs1.ckf_n) + win)
let vmx[1] = vecmax(v(vcc1) - v(xs1.ckf_n) - win)
let vmn[2] = vecmin(v(xs1.mn) - v(xs1.ei_p) + win)
let vmx[2] = vecmax(v(xs1.mn) - v(xs1.ei_p) - win)
let vmn[3] = vecmin(v(xs1.mp) - v(xs1.ei_n) + win)
let vmx[3] = vecmax(v(xs1.mp) - v(xs1.ei_n) - win)
let vmn[4] = vecmin(v(xs1.ei) - v(xs1.eri) + win)
let vmx[4] = vecmax(v(xs1.ei) - v(xs1.eri) - win)
let vmn[5] = vecmin(v(xs1.mn) - v(xs1.eh) + win)
let vmx[5] = vecmax(v(xs1.mn) - v(xs1.eh) - win)
let vmn[6] = vecmin(v(xs1.mp) - v(xs1.eh) + win)
let vmx[6] = vecmax(v(xs1.mp) - v(xs1.eh) - win)
let vmn[7] = vecmin(v(xs1.eh) - v(xs1.etm) + win)
let vmx[7] = vecmax(v(xs1.eh) - v(xs1.etm) - win)
let vmn[8] = vecmin(v(xs1.edd) - v(xs1.etm) + win)
let vmx[8] = vecmax(v(xs1.edd) - v(xs1.etm) - win)
let vmn[9] = vecmin(v(vcc1) - v(xs1.edd) + win)
let vmx[9] = vecmax(v(vcc1) - v(xs1.edd) - win)
let vmn[10] = vecmin(v(xs1.etm) - v(xs1.erm) + win)
let vmx[10] = vecmax(v(xs1.etm) - v(xs1.erm) - win)
let vmn[11] = vecmin(v(q1_n) - v(xs1.es) + win)
let vmx[11] = vecmax(v(q1_n) - v(xs1.es) - win)
let vmn[12] = vecmin(v(q1_p) - v(xs1.es) + win)
let vmx[12] = vecmax(v(q1_p) - v(xs1.es) - win)
let vmn[13] = vecmin(v(q1_n) - v(xs1.ek) + win)
let vmx[13] = vecmax(v(q1_n) - v(xs1.ek) - win)
let vmn[14] = vecmin(v(q1_p) - v(xs1.ek) + win)
let vmx[14] = vecmax(v(q1_p) - v(xs1.ek) - win)
let vmn[15] = vecmin(v(xs1.es) - v(xs1.ets) + win)
let vmx[15] = vecmax(v(xs1.es) - v(xs1.ets) - win)
let vmn[16] = vecmin(v(xs1.ek) - v(xs1.ets) + win)
let vmx[16] = vecmax(v(xs1.ek) - v(xs1.ets) - win)
let vmn[17] = vecmin(v(xs1.ets) - v(xs1.ers) + win)
let vmx[17] = vecmax(v(xs1.ets) - v(xs1.ers) - win)
let vmn[18] = vecmin(v(vcc2) - v(xs2.ckf_p) + win)
let vmx[18] = vecmax(v(vcc2) - v(xs2.ckf_p) - win)
let vmn[19] = vecmin(v(vcc2) - v(xs2.ckf_n) + win)
let vmx[19] = vecmax(v(vcc2) - v(xs2.ckf_n) - win)
let vmn[20] = vecmin(v(xs2.mn) - v(xs2.ei_p) + win)
let vmx[20] = vecmax(v(xs2.mn) - v(xs2.ei_p) - win)
let vmn[21] = vecmin(v(xs2.mp) - v(xs2.ei_n) + win)
let vmx[21] = vecmax(v(xs2.mp) - v(xs2.ei_n) - win)
let vmn[22] = vecmin(v(xs2.ei) - v(xs2.eri) + win)
let vmx[22] = vecmax(v(xs2.ei) - v(xs2.eri) - win)
let vmn[23] = vecmin(v(xs2.mn) - v(xs2.eh) + win)
let vmx[23] = vecmax(v(xs2.mn) - v(xs2.eh) - win)
let vmn[24] = vecmin(v(xs2.mp) - v(xs2.eh) + win)
let vmx[24] = vecmax(v(xs2.mp) - v(xs2.eh) - win)
let vmn[25] = vecmin(v(xs2.eh) - v(xs2.etm) + win)
let vmx[25] = vecmax(v(xs2.eh) - v(xs2.etm) - win)
let vmn[26] = vecmin(v(xs2.edd) - v(xs2.etm) + win)
let vmx[26] = vecmax(v(xs2.edd) - v(xs2.etm) - win)
let vmn[27] = vecmin(v(vcc2) - v(xs2.edd) + win)
let vmx[27] = vecmax(v(vcc2) - v(xs2.edd) - win)
let vmn[28] = vecmin(v(xs2.etm) - v(xs2.erm) + win)
let vmx[28] = vecmax(v(xs2.etm) - v(xs2.erm) - win)
let vmn[29] = vecmin(v(q2_n) - v(xs2.es) + win)
let vmx[29] = vecmax(v(q2_n) - v(xs2.es) - win)
let vmn[30] = vecmin(v(q2_p) - v(xs2.es) + win)
let vmx[30] = vecmax(v(q2_p) - v(xs2.es) - win)
let vmn[31] = vecmin(v(q2_n) - v(xs2.ek) + win)
let vmx[31] = vecmax(v(q2_n) - v(xs2.ek) - win)
let vmn[32] = vecmin(v(q2_p) - v(xs2.ek) + win)
let vmx[32] = vecmax(v(q2_p) - v(xs2.ek) - win)
let vmn[33] = vecmin(v(xs2.es) - v(xs2.ets) + win)
let vmx[33] = vecmax(v(xs2.es) - v(xs2.ets) - win)
let vmn[34] = vecmin(v(xs2.ek) - v(xs2.ets) + win)
let vmx[34] = vecmax(v(xs2.ek) - v(xs2.ets) - win)
let vmn[35] = vecmin(v(xs2.ets) - v(xs2.ers) + win)
let vmx[35] = vecmax(v(xs2.ets) - v(xs2.ers) - win)
let vmn[36] = vecmin(v(vcc3) - v(xs3.ckf_p) + win)
let vmx[36] = vecmax(v(vcc3) - v(xs3.ckf_p) - win)
let vmn[37] = vecmin(v(vcc3) - v(xs3.ckf_n) + win)
let vmx[37] = vecmax(v(vcc3) - v(xs3.ckf_n) - win)
let vmn[38] = vecmin(v(xs3.mn) - v(xs3.ei_p) + win)
let vmx[38] = vecmax(v(xs3.mn) - v(xs3.ei_p) - win)
let vmn[39] = vecmin(v(xs3.mp) - v(xs3.ei_n) + win)
let vmx[39] = vecmax(v(xs3.mp) - v(xs3.ei_n) - win)
let vmn[40] = vecmin(v(xs3.ei) - v(xs3.eri) + win)
let vmx[40] = vecmax(v(xs3.ei) - v(xs3.eri) - win)
let vmn[41] = vecmin(v(xs3.mn) - v(xs3.eh) + win)
let vmx[41] = vecmax(v(xs3.mn) - v(xs3.eh) - win)
let vmn[42] = vecmin(v(xs3.mp) - v(xs3.eh) + win)
let vmx[42] = vecmax(v(xs3.mp) - v(xs3.eh) - win)
let vmn[43] = vecmin(v(xs3.eh) - v(xs3.etm) + win)
let vmx[43] = vecmax(v(xs3.eh) - v(xs3.etm) - win)
let vmn[44] = vecmin(v(xs3.edd) - v(xs3.etm) + win)
let vmx[44] = vecmax(v(xs3.edd) - v(xs3.etm) - win)
let vmn[45] = vecmin(v(vcc3) - v(xs3.edd) + win)
let vmx[45] = vecmax(v(vcc3) - v(xs3.edd) - win)
let vmn[46] = vecmin(v(xs3.etm) - v(xs3.erm) + win)
let vmx[46] = vecmax(v(xs3.etm) - v(xs3.erm) - win)
let vmn[47] = vecmin(v(q3_n) - v(xs3.es) + win)
let vmx[47] = vecmax(v(q3_n) - v(xs3.es) - win)
let vmn[48] = vecmin(v(q3_p) - v(xs3.es) + win)
let vmx[48] = vecmax(v(q3_p) - v(xs3.es) - win)
let vmn[49] = vecmin(v(q3_n) - v(xs3.ek) + win)
let vmx[49] = vecmax(v(q3_n) - v(xs3.ek) - win)
let vmn[50] = vecmin(v(q3_p) - v(xs3.ek) + win)
let vmx[50] = vecmax(v(q3_p) - v(xs3.ek) - win)
let vmn[51] = vecmin(v(xs3.es) - v(xs3.ets) + win)
let vmx[51] = vecmax(v(xs3.es) - v(xs3.ets) - win)
let vmn[52] = vecmin(v(xs3.ek) - v(xs3.ets) + win)
let vmx[52] = vecmax(v(xs3.ek) - v(xs3.ets) - win)
let vmn[53] = vecmin(v(xs3.ets) - v(xs3.ers) + win)
let vmx[53] = vecmax(v(xs3.ets) - v(xs3.ers) - win)
let vtl[0] = vecmin(v(xs1.ei) - v(xs1.eri) + win)
let vtl[1] = vecmin(v(xs1.etm) - v(xs1.erm) + win)
let vtl[2] = vecmin(v(xs1.ets) - v(xs1.ers) + win)
let vtl[3] = vecmin(v(xs2.ei) - v(xs2.eri) + win)
let vtl[4] = vecmin(v(xs2.etm) - v(xs2.erm) + win)
let vtl[5] = vecmin(v(xs2.ets) - v(xs2.ers) + win)
let vtl[6] = vecmin(v(xs3.ei) - v(xs3.eri) + win)
let vtl[7] = vecmin(v(xs3.etm) - v(xs3.erm) + win)
let vtl[8] = vecmin(v(xs3.ets) - v(xs3.ers) + win)
let vce_min = vecmin(vmn)
let vce_max = vecmax(vmx)
let vce_tail_min = vecmin(vtl)
echo "errors = $&errors"
echo "bits = $&bits"
echo "errors_10mv = $&errors_10mv"
echo "errors_level = $&errors_level"
echo "meas_fails = $&meas_fails"
echo "ck_to_q_max_ps = $&ck_to_q_max_ps"
echo "ck_to_q_min_ps = $&ck_to_q_min_ps"
echo "ck_to_q_avg_ps = $&ck_to_q_avg_ps"
echo "ck_to_q_10mv_max_ps = $&ck_to_q_10mv_max_ps"
echo "ck_to_q_level_max_ps = $&ck_to_q_level_max_ps"
echo "fb_settle_ps = $&fb_settle_ps"
echo "fb_step_mv = $&fb_step_mv"
echo "swing_mv = $&swing_mv"
echo "master_swing_mv = $&master_swing_mv"
echo "idd_ma = $&idd_ma"
echo "vb_v = $&vbv"
echo "vce_min = $&vce_min"
echo "vce_max = $&vce_max"
echo "vce_tail_min = $&vce_tail_min"
echo "th_zero_mv = $s_th0"
echo "th_p300_mv = $s_thp"
echo "th_m300_mv = $s_thm"
echo "th_trim60_mv = $s_tht"
echo "th_p360_mv = $s_thx"
echo "th_mv_per_ua = $s_slope"
echo "gain_track = $s_g0"
echo "lin_150_pct = $s_lin"
echo "compr_150_pct = $s_compr"
.endc
.end
