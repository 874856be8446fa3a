cml_latch bench: two cml_div2 (each two cml_latch), 5 GHz -> 2.5 GHz I/Q -> 1.25 GHz I/Q
* Clock: 5 GHz CML from a 50 ohm differential source (25 ohm each leg), level A: each leg
* from vcc down to vcc - 0.3 V (common mode vcc - 0.15 V), 20 ps edges.
* xa divides the 5 GHz clock; its I output clocks xb (the real next divider), its Q output
* clocks a cml_latch (as in the 1:2 tree); xb's I and Q each drive a cml_latch data input.
* Every net between blocks carries an estimated 10 fF wire load cw_*.
* vb: the conventions' stand-in for the bias block, 100 uA into a diode-connected npn13G2
* plus 0.25 V (1.04 V at tt, tracking Vbe at the other corners), through 1 kohm with 10 pF.
* Models and standard cells: signoff's header and netlist (they replace a deck's own .lib and .include
* lines); a stand-alone run includes the corner's .lib lines from $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models
* and $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice first.
.param vdd=2.5
.param vddl=1.2
.include ../../blocks/cml_latch.sp
.include ../../parents/cml_div2.sp

* supplies: one for each divider under test, one for the loads
vcca vcca 0 {vdd}
vccb vccb 0 {vdd}
vccl vccl 0 {vdd}

* tail bias
ibr 0 nbr 100u
xqbr nbr nbr 0 0 npn13G2 Nx=1
vbo nvb0 nbr 0.25
rvb nvb0 vb 1k
cvb vb 0 10p

* 5 GHz clock, 25 ohm each leg
vckp sckp 0 pulse({vdd-0.3} {vdd} 0 20p 20p 80p 200p)
vckn sckn 0 pulse({vdd} {vdd-0.3} 0 20p 20p 80p 200p)
rckp sckp ck_p 25
rckn sckn ck_n 25
cw_ck_p ck_p 0 10f
cw_ck_n ck_n 0 10f

* dividers under test
xa ck_p ck_n ia_p ia_n qa_p qa_n vb vcca 0 cml_div2
xb ia_p ia_n ib_p ib_n qb_p qb_n vb vccb 0 cml_div2

* loads: wire estimates and the next stages' real inputs
cw_ia_p ia_p 0 10f
cw_ia_n ia_n 0 10f
cw_qa_p qa_p 0 10f
cw_qa_n qa_n 0 10f
cw_ib_p ib_p 0 10f
cw_ib_n ib_n 0 10f
cw_qb_p qb_p 0 10f
cw_qb_n qb_n 0 10f
xlqa d1p d1n qa_p qa_n o1p o1n vb vccl 0 cml_latch
vd1p d1p 0 {vdd}
vd1n d1n 0 {vdd-0.3}
xlib ib_p ib_n ck_p ck_n o2p o2n vb vccl 0 cml_latch
xlqb qb_p qb_n ck_p ck_n o3p o3n vb vccl 0 cml_latch

.control
set noaskquit
tran 0.5p 10n 0 1p
let dck = v(ck_p) - v(ck_n)
let dia = v(ia_p) - v(ia_n)
let dqa = v(qa_p) - v(qa_n)
let dib = v(ib_p) - v(ib_n)
let dqb = v(qb_p) - v(qb_n)
* 2.5 GHz stage: period over 10 cycles, quadrature from I's to Q's rising crossing
meas tran ta0 when dia=0 rise=1 td=3n
meas tran ta1 when dia=0 rise=11 td=3n
let per_a = (ta1 - ta0)/10
let f_a_ghz = 1e-9/per_a
meas tran tqa when dqa=0 rise=1 td=$&ta0
let quad_a_ps = abs(tqa - ta0 - 100p)*1e12
* 1.25 GHz stage
meas tran tb0 when dib=0 rise=1 td=3n
meas tran tb1 when dib=0 rise=7 td=3n
let per_b = (tb1 - tb0)/6
let f_b_ghz = 1e-9/per_b
meas tran tqb when dqb=0 rise=1 td=$&tb0
let quad_b_ps = abs(tqb - tb0 - 200p)*1e12
* clock to I delay of the first divider (ck 50 % crossing to I's crossing)
let tdk = ta0 - 150p
meas tran tck when dck=0 rise=1 td=$&tdk
let ck_to_i_ps = (ta0 - tck)*1e12
* swings, supply currents over whole periods
meas tran ia_max max v(ia_p) from=4n to=8n
meas tran ia_min min v(ia_p) from=4n to=8n
meas tran ib_max max v(ib_p) from=4n to=9.6n
meas tran ib_min min v(ib_p) from=4n to=9.6n
let swing_a_mv = (ia_max - ia_min)*1e3
let swing_b_mv = (ib_max - ib_min)*1e3
meas tran iavg_a avg i(vcca) from=2n to=10n
meas tran iavg_b avg i(vccb) from=2n to=10n
let idd_div_ma = -iavg_a*1e3
let idd_latch_ma = -iavg_a*0.5e3
let idd_div_b_ma = -iavg_b*1e3
meas tran vbv avg v(vb) from=2n to=10n
* worst Vce of the 36 npn13G2 over the whole run, from 2 ns on (the
* operating point at t = 0 has the clock stopped, where an off hold pair's emitter floats up)
let win = 10*(time lt 2n)
let vmn = vector(36)
let vmx = vector(36)
let vtl = vector(4)
let vmn[0] = vecmin(v(ia_n) - v(xa.xm.ed) + win)
let vmx[0] = vecmax(v(ia_n) - v(xa.xm.ed) - win)
let vmn[1] = vecmin(v(ia_p) - v(xa.xm.ed) + win)
let vmx[1] = vecmax(v(ia_p) - v(xa.xm.ed) - win)
let vmn[2] = vecmin(v(ia_n) - v(xa.xm.eh) + win)
let vmx[2] = vecmax(v(ia_n) - v(xa.xm.eh) - win)
let vmn[3] = vecmin(v(ia_p) - v(xa.xm.eh) + win)
let vmx[3] = vecmax(v(ia_p) - v(xa.xm.eh) - win)
let vmn[4] = vecmin(v(xa.xm.ed) - v(xa.xm.et) + win)
let vmx[4] = vecmax(v(xa.xm.ed) - v(xa.xm.et) - win)
let vmn[5] = vecmin(v(xa.xm.eh) - v(xa.xm.et) + win)
let vmx[5] = vecmax(v(xa.xm.eh) - v(xa.xm.et) - win)
let vmn[6] = vecmin(v(xa.xm.et) - v(xa.xm.er) + win)
let vmx[6] = vecmax(v(xa.xm.et) - v(xa.xm.er) - win)
let vmn[7] = vecmin(v(vcca) - v(xa.xm.ckf_p) + win)
let vmx[7] = vecmax(v(vcca) - v(xa.xm.ckf_p) - win)
let vmn[8] = vecmin(v(vcca) - v(xa.xm.ckf_n) + win)
let vmx[8] = vecmax(v(vcca) - v(xa.xm.ckf_n) - win)
let vmn[9] = vecmin(v(qa_n) - v(xa.xs.ed) + win)
let vmx[9] = vecmax(v(qa_n) - v(xa.xs.ed) - win)
let vmn[10] = vecmin(v(qa_p) - v(xa.xs.ed) + win)
let vmx[10] = vecmax(v(qa_p) - v(xa.xs.ed) - win)
let vmn[11] = vecmin(v(qa_n) - v(xa.xs.eh) + win)
let vmx[11] = vecmax(v(qa_n) - v(xa.xs.eh) - win)
let vmn[12] = vecmin(v(qa_p) - v(xa.xs.eh) + win)
let vmx[12] = vecmax(v(qa_p) - v(xa.xs.eh) - win)
let vmn[13] = vecmin(v(xa.xs.ed) - v(xa.xs.et) + win)
let vmx[13] = vecmax(v(xa.xs.ed) - v(xa.xs.et) - win)
let vmn[14] = vecmin(v(xa.xs.eh) - v(xa.xs.et) + win)
let vmx[14] = vecmax(v(xa.xs.eh) - v(xa.xs.et) - win)
let vmn[15] = vecmin(v(xa.xs.et) - v(xa.xs.er) + win)
let vmx[15] = vecmax(v(xa.xs.et) - v(xa.xs.er) - win)
let vmn[16] = vecmin(v(vcca) - v(xa.xs.ckf_p) + win)
let vmx[16] = vecmax(v(vcca) - v(xa.xs.ckf_p) - win)
let vmn[17] = vecmin(v(vcca) - v(xa.xs.ckf_n) + win)
let vmx[17] = vecmax(v(vcca) - v(xa.xs.ckf_n) - win)
let vmn[18] = vecmin(v(ib_n) - v(xb.xm.ed) + win)
let vmx[18] = vecmax(v(ib_n) - v(xb.xm.ed) - win)
let vmn[19] = vecmin(v(ib_p) - v(xb.xm.ed) + win)
let vmx[19] = vecmax(v(ib_p) - v(xb.xm.ed) - win)
let vmn[20] = vecmin(v(ib_n) - v(xb.xm.eh) + win)
let vmx[20] = vecmax(v(ib_n) - v(xb.xm.eh) - win)
let vmn[21] = vecmin(v(ib_p) - v(xb.xm.eh) + win)
let vmx[21] = vecmax(v(ib_p) - v(xb.xm.eh) - win)
let vmn[22] = vecmin(v(xb.xm.ed) - v(xb.xm.et) + win)
let vmx[22] = vecmax(v(xb.xm.ed) - v(xb.xm.et) - win)
let vmn[23] = vecmin(v(xb.xm.eh) - v(xb.xm.et) + win)
let vmx[23] = vecmax(v(xb.xm.eh) - v(xb.xm.et) - win)
let vmn[24] = vecmin(v(xb.xm.et) - v(xb.xm.er) + win)
let vmx[24] = vecmax(v(xb.xm.et) - v(xb.xm.er) - win)
let vmn[25] = vecmin(v(vccb) - v(xb.xm.ckf_p) + win)
let vmx[25] = vecmax(v(vccb) - v(xb.xm.ckf_p) - win)
let vmn[26] = vecmin(v(vccb) - v(xb.xm.ckf_n) + win)
let vmx[26] = vecmax(v(vccb) - v(xb.xm.ckf_n) - win)
let vmn[27] = vecmin(v(qb_n) - v(xb.xs.ed) + win)
let vmx[27] = vecmax(v(qb_n) - v(xb.xs.ed) - win)
let vmn[28] = vecmin(v(qb_p) - v(xb.xs.ed) + win)
let vmx[28] = vecmax(v(qb_p) - v(xb.xs.ed) - win)
let vmn[29] = vecmin(v(qb_n) - v(xb.xs.eh) + win)
let vmx[29] = vecmax(v(qb_n) - v(xb.xs.eh) - win)
let vmn[30] = vecmin(v(qb_p) - v(xb.xs.eh) + win)
let vmx[30] = vecmax(v(qb_p) - v(xb.xs.eh) - win)
let vmn[31] = vecmin(v(xb.xs.ed) - v(xb.xs.et) + win)
let vmx[31] = vecmax(v(xb.xs.ed) - v(xb.xs.et) - win)
let vmn[32] = vecmin(v(xb.xs.eh) - v(xb.xs.et) + win)
let vmx[32] = vecmax(v(xb.xs.eh) - v(xb.xs.et) - win)
let vmn[33] = vecmin(v(xb.xs.et) - v(xb.xs.er) + win)
let vmx[33] = vecmax(v(xb.xs.et) - v(xb.xs.er) - win)
let vmn[34] = vecmin(v(vccb) - v(xb.xs.ckf_p) + win)
let vmx[34] = vecmax(v(vccb) - v(xb.xs.ckf_p) - win)
let vmn[35] = vecmin(v(vccb) - v(xb.xs.ckf_n) + win)
let vmx[35] = vecmax(v(vccb) - v(xb.xs.ckf_n) - win)
let vtl[0] = vecmin(v(xa.xm.et) - v(xa.xm.er) + win)
let vtl[1] = vecmin(v(xa.xs.et) - v(xa.xs.er) + win)
let vtl[2] = vecmin(v(xb.xm.et) - v(xb.xm.er) + win)
let vtl[3] = vecmin(v(xb.xs.et) - v(xb.xs.er) + win)
let vce_min = vecmin(vmn)
let vce_max = vecmax(vmx)
let vce_tail_min = vecmin(vtl)
echo "f_a_ghz = $&f_a_ghz"
echo "quad_a_ps = $&quad_a_ps"
echo "f_b_ghz = $&f_b_ghz"
echo "quad_b_ps = $&quad_b_ps"
echo "ck_to_i_ps = $&ck_to_i_ps"
echo "swing_a_mv = $&swing_a_mv"
echo "swing_b_mv = $&swing_b_mv"
echo "idd_div_ma = $&idd_div_ma"
echo "idd_latch_ma = $&idd_latch_ma"
echo "idd_div_b_ma = $&idd_div_b_ma"
echo "vb_v = $&vbv"
echo "vce_min = $&vce_min"
echo "vce_max = $&vce_max"
echo "vce_tail_min = $&vce_tail_min"
.endc
.end
