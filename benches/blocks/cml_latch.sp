cml_latch bench: two cml_div2 (each two cml_latch_r), 5 GHz -> 2.5 GHz I/Q -> 1.25 GHz I/Q
* The dividers are made of cml_latch_r (cml_latch with its reset branch); the loads are cml_latch.
* Reset: rst_n (CMOS, 0 .. vddl) through 1 kohm, low at the DC operating point and until 1 ns, then
*   high: the run starts from the reset operating point (both dividers at i = q = 1), which the op
*   figures print (op_*), and the dividers start after the release.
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
.include ../../blocks/cml_latch_r.sp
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

* reset
vrst srst 0 pwl(0 0 1n 0 1.1n {vddl})
rrst srst rst_n 1k

* dividers under test
xa ck_p ck_n ia_p ia_n qa_p qa_n rst_n vb vcca 0 cml_div2
xb ia_p ia_n ib_p ib_n qb_p qb_n rst_n vb vccb 0 cml_div2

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
set num_threads=1
set noaskquit
set devs = ( )
foreach p xa.xm xa.xs xb.xm xb.xs
  foreach d xqd_p xqd_n xqh_p xqh_n xqc_p xqc_n xqt xqf_p xqf_n xqr xqrc
    set devs = ( $devs {$p}.{$d} )
  end
end
foreach p xlqa xlib xlqb
  foreach d xqd_p xqd_n xqh_p xqh_n xqc_p xqc_n xqt xqf_p xqf_n
    set devs = ( $devs {$p}.{$d} )
  end
end
foreach d $devs
  save @q.{$d}.qnpn13g2[vbe] @q.{$d}.qnpn13g2[vbc]
end
save all
op
let op_ia = v(ia_p) - v(ia_n)
let op_qa = v(qa_p) - v(qa_n)
let op_ib = v(ib_p) - v(ib_n)
let op_qb = v(qb_p) - v(qb_n)
let op_vce_max = -10
let op_vce_min = 10
let op_vbc_max = -10
foreach d $devs
  let vbcj = @q.{$d}.qnpn13g2[vbc]
  let vcej = @q.{$d}.qnpn13g2[vbe] - vbcj
  if vcej > op_vce_max
    let op_vce_max = vcej
  end
  if vcej < op_vce_min
    let op_vce_min = vcej
  end
  if vbcj > op_vbc_max
    let op_vbc_max = vbcj
  end
end
echo "op_ia_v = $&op_ia"
echo "op_qa_v = $&op_qa"
echo "op_ib_v = $&op_ib"
echo "op_qb_v = $&op_qb"
echo "op_vce_min = $&op_vce_min"
echo "op_vce_max = $&op_vce_max"
echo "op_vbc_max = $&op_vbc_max"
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
* worst junction voltages of the dividers' 44 npn13G2 and the three load latches' 27 (internal
* junctions: Vce = vbe - vbc; Vbc positive = forward), from 2 ns on (the dividers running) and at
* the reset operating point (op_*)
let win = 10*(time lt 2n)
let vce_max = -10
let vce_min = 10
let vbc_max = -10
let vtl = 10
foreach d $devs
  let vbcj = @q.{$d}.qnpn13g2[vbc]
  let vcej = @q.{$d}.qnpn13g2[vbe] - vbcj
  let m1 = vecmax(vcej - win)
  let m2 = vecmin(vcej + win)
  let m3 = vecmax(vbcj - win)
  if m1 > vce_max
    let vce_max = m1
  end
  if m2 < vce_min
    let vce_min = m2
  end
  if m3 > vbc_max
    let vbc_max = m3
  end
end
foreach p xa.xm xa.xs xb.xm xb.xs
  let m2 = vecmin(v({$p}.et) - v({$p}.er) + win)
  if m2 < vtl
    let vtl = m2
  end
end
let vce_tail_min = vtl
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
echo "vbc_max = $&vbc_max"
.endc
.end
