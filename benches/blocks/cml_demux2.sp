cml_demux2 bench: 5 Gb/s PRBS7 into a 1:2 on 2.5 GHz, then each output 1:2 on 1.25 GHz
* Data: PRBS7 (x^7 + x^6 + 1, seed all ones) at 5 Gb/s, level A (each leg vcc / vcc - 0.3 V),
*   inline PWL through 300 ohm per leg, 25 ps edges; bit k centred at 10 ps + k * 200 ps.
* Clock: 2.5 GHz CML from a 50 ohm differential source (25 ohm each leg), level A, 20 ps
*   edges, rising crossings (ck_p going above ck_n) at 10 ps + m * 400 ps: xd's a takes the even
*   bits (at the rising edges), b the odd bits (at the falling edges); b is moved on at the next
*   rising edge (the aligned 1:2), so a and b change together after each rising edge.
* Second stage (the 1:2 tree's next level, and xd's real loads): x2a and x2b demultiplex a and b
*   on one 1.25 GHz clock (rising crossings at 235 ps + j * 800 ps, the middle of their bits); the
*   Q clock source is kept, loading nothing. Their outputs each drive a cml_latch data input (as the tree's next stage would) and
*   every net between blocks carries 10 fF of estimated wire.
* vb: 100 uA into a diode-connected npn13G2 plus 0.25 V (1.04 V at tt), 1 kohm with 10 pF; the
*   loads have their own copy.
* Models and standard cells: signoff's header and netlist (they replace a deck's own .lib and .include
* lines); a stand-alone run includes the corner's .lib lines from $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models
* and $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice first.
.param vdd=2.5
.param vddl=1.2
.include ../../blocks/cml_latch.sp
.include ../../parents/cml_demux2.sp

vccd vccd 0 {vdd}
vcc2 vcc2 0 {vdd}
vccl vccl 0 {vdd}
ibr 0 nbr 100u
xqbr nbr nbr 0 0 npn13G2 Nx=1
vbo nvb0 nbr 0.25
rvb nvb0 vb 1k
cvb vb 0 10p
rvbl nvb0 vbl 1k
cvbl vbl 0 10p

* data, 300 ohm each leg
vdp sdp 0 pwl(
+ 0.0p {vdd} 1297.5p {vdd} 1322.5p {vdd-0.3} 2497.5p {vdd-0.3} 2522.5p {vdd} 2697.5p {vdd}
+ 2722.5p {vdd-0.3} 3697.5p {vdd-0.3} 3722.5p {vdd} 4097.5p {vdd} 4122.5p {vdd-0.3} 4897.5p {vdd-0.3}
+ 4922.5p {vdd} 5097.5p {vdd} 5122.5p {vdd-0.3} 5297.5p {vdd-0.3} 5322.5p {vdd} 5497.5p {vdd}
+ 5522.5p {vdd-0.3} 6097.5p {vdd-0.3} 6122.5p {vdd} 6897.5p {vdd} 6922.5p {vdd-0.3} 7297.5p {vdd-0.3}
+ 7322.5p {vdd} 7497.5p {vdd} 7522.5p {vdd-0.3} 8097.5p {vdd-0.3} 8122.5p {vdd} 8297.5p {vdd}
+ 8322.5p {vdd-0.3} 8497.5p {vdd-0.3} 8522.5p {vdd} 8897.5p {vdd} 8922.5p {vdd-0.3} 9297.5p {vdd-0.3}
+ 9322.5p {vdd} 9897.5p {vdd} 9922.5p {vdd-0.3} 10097.5p {vdd-0.3} 10122.5p {vdd} 10297.5p {vdd}
+ 10322.5p {vdd-0.3} 10497.5p {vdd-0.3} 10522.5p {vdd} 10697.5p {vdd} 10722.5p {vdd-0.3} 11097.5p {vdd-0.3}
+ 11122.5p {vdd} 12097.5p {vdd} 12122.5p {vdd-0.3} 12297.5p {vdd-0.3} 12322.5p {vdd} 12497.5p {vdd}
+ 12522.5p {vdd-0.3} 13297.5p {vdd-0.3} 13322.5p {vdd} 13897.5p {vdd} 13922.5p {vdd-0.3} 14497.5p {vdd-0.3}
+ 14522.5p {vdd} 14697.5p {vdd} 14722.5p {vdd-0.3} 15097.5p {vdd-0.3} 15122.5p {vdd} 15297.5p {vdd}
+ 15322.5p {vdd-0.3} 15697.5p {vdd-0.3} 15722.5p {vdd} 16097.5p {vdd} 16122.5p {vdd-0.3} 16297.5p {vdd-0.3}
+ 16322.5p {vdd} 16697.5p {vdd} 16722.5p {vdd-0.3} 16897.5p {vdd-0.3} 16922.5p {vdd} 17097.5p {vdd}
+ 17122.5p {vdd-0.3} 17297.5p {vdd-0.3} 17322.5p {vdd} 17697.5p {vdd} 17722.5p {vdd-0.3} 17897.5p {vdd-0.3}
+ 17922.5p {vdd} 18697.5p {vdd} 18722.5p {vdd-0.3} 18897.5p {vdd-0.3} 18922.5p {vdd} 19297.5p {vdd}
+ 19322.5p {vdd-0.3} 19897.5p {vdd-0.3} 19922.5p {vdd} 20297.5p {vdd} 20322.5p {vdd-0.3} 20497.5p {vdd-0.3}
+ 20522.5p {vdd} 20697.5p {vdd} 20722.5p {vdd-0.3} 21097.5p {vdd-0.3} 21122.5p {vdd} 21297.5p {vdd}
+ 21322.5p {vdd-0.3} 21497.5p {vdd-0.3} 21522.5p {vdd} 22097.5p {vdd} 22122.5p {vdd-0.3} 22297.5p {vdd-0.3}
+ 22322.5p {vdd} 22897.5p {vdd} 22922.5p {vdd-0.3} 23297.5p {vdd-0.3} 23322.5p {vdd} 23697.5p {vdd}
+ 23722.5p {vdd-0.3} 24097.5p {vdd-0.3} 24122.5p {vdd} 24297.5p {vdd} 24322.5p {vdd-0.3} 24497.5p {vdd-0.3}
+ 24522.5p {vdd} 24697.5p {vdd} 24722.5p {vdd-0.3} 24897.5p {vdd-0.3} 24922.5p {vdd} 25097.5p {vdd}
+ 25122.5p {vdd-0.3} 25297.5p {vdd-0.3} 25322.5p {vdd} )
vdn sdn 0 pwl(
+ 0.0p {vdd-0.3} 1297.5p {vdd-0.3} 1322.5p {vdd} 2497.5p {vdd} 2522.5p {vdd-0.3} 2697.5p {vdd-0.3}
+ 2722.5p {vdd} 3697.5p {vdd} 3722.5p {vdd-0.3} 4097.5p {vdd-0.3} 4122.5p {vdd} 4897.5p {vdd}
+ 4922.5p {vdd-0.3} 5097.5p {vdd-0.3} 5122.5p {vdd} 5297.5p {vdd} 5322.5p {vdd-0.3} 5497.5p {vdd-0.3}
+ 5522.5p {vdd} 6097.5p {vdd} 6122.5p {vdd-0.3} 6897.5p {vdd-0.3} 6922.5p {vdd} 7297.5p {vdd}
+ 7322.5p {vdd-0.3} 7497.5p {vdd-0.3} 7522.5p {vdd} 8097.5p {vdd} 8122.5p {vdd-0.3} 8297.5p {vdd-0.3}
+ 8322.5p {vdd} 8497.5p {vdd} 8522.5p {vdd-0.3} 8897.5p {vdd-0.3} 8922.5p {vdd} 9297.5p {vdd}
+ 9322.5p {vdd-0.3} 9897.5p {vdd-0.3} 9922.5p {vdd} 10097.5p {vdd} 10122.5p {vdd-0.3} 10297.5p {vdd-0.3}
+ 10322.5p {vdd} 10497.5p {vdd} 10522.5p {vdd-0.3} 10697.5p {vdd-0.3} 10722.5p {vdd} 11097.5p {vdd}
+ 11122.5p {vdd-0.3} 12097.5p {vdd-0.3} 12122.5p {vdd} 12297.5p {vdd} 12322.5p {vdd-0.3} 12497.5p {vdd-0.3}
+ 12522.5p {vdd} 13297.5p {vdd} 13322.5p {vdd-0.3} 13897.5p {vdd-0.3} 13922.5p {vdd} 14497.5p {vdd}
+ 14522.5p {vdd-0.3} 14697.5p {vdd-0.3} 14722.5p {vdd} 15097.5p {vdd} 15122.5p {vdd-0.3} 15297.5p {vdd-0.3}
+ 15322.5p {vdd} 15697.5p {vdd} 15722.5p {vdd-0.3} 16097.5p {vdd-0.3} 16122.5p {vdd} 16297.5p {vdd}
+ 16322.5p {vdd-0.3} 16697.5p {vdd-0.3} 16722.5p {vdd} 16897.5p {vdd} 16922.5p {vdd-0.3} 17097.5p {vdd-0.3}
+ 17122.5p {vdd} 17297.5p {vdd} 17322.5p {vdd-0.3} 17697.5p {vdd-0.3} 17722.5p {vdd} 17897.5p {vdd}
+ 17922.5p {vdd-0.3} 18697.5p {vdd-0.3} 18722.5p {vdd} 18897.5p {vdd} 18922.5p {vdd-0.3} 19297.5p {vdd-0.3}
+ 19322.5p {vdd} 19897.5p {vdd} 19922.5p {vdd-0.3} 20297.5p {vdd-0.3} 20322.5p {vdd} 20497.5p {vdd}
+ 20522.5p {vdd-0.3} 20697.5p {vdd-0.3} 20722.5p {vdd} 21097.5p {vdd} 21122.5p {vdd-0.3} 21297.5p {vdd-0.3}
+ 21322.5p {vdd} 21497.5p {vdd} 21522.5p {vdd-0.3} 22097.5p {vdd-0.3} 22122.5p {vdd} 22297.5p {vdd}
+ 22322.5p {vdd-0.3} 22897.5p {vdd-0.3} 22922.5p {vdd} 23297.5p {vdd} 23322.5p {vdd-0.3} 23697.5p {vdd-0.3}
+ 23722.5p {vdd} 24097.5p {vdd} 24122.5p {vdd-0.3} 24297.5p {vdd-0.3} 24322.5p {vdd} 24497.5p {vdd}
+ 24522.5p {vdd-0.3} 24697.5p {vdd-0.3} 24722.5p {vdd} 24897.5p {vdd} 24922.5p {vdd-0.3} 25097.5p {vdd-0.3}
+ 25122.5p {vdd} 25297.5p {vdd} 25322.5p {vdd-0.3} )
rdp sdp d_p 300
rdn sdn d_n 300
cw_d_p d_p 0 10f
cw_d_n d_n 0 10f
* 2.5 GHz clock
vckp sckp 0 pulse({vdd-0.3} {vdd} 0 20p 20p 180p 400p)
vckn sckn 0 pulse({vdd} {vdd-0.3} 0 20p 20p 180p 400p)
rckp sckp ck_p 25
rckn sckn ck_n 25
cw_ck_p ck_p 0 10f
cw_ck_n ck_n 0 10f
* 1.25 GHz I and Q
vcip scip 0 pulse({vdd-0.3} {vdd} 225p 20p 20p 380p 800p)
vcin scin 0 pulse({vdd} {vdd-0.3} 225p 20p 20p 380p 800p)
rcip scip ci_p 25
rcin scin ci_n 25
vcqp scqp 0 pulse({vdd-0.3} {vdd} 425p 20p 20p 380p 800p)
vcqn scqn 0 pulse({vdd} {vdd-0.3} 425p 20p 20p 380p 800p)
rcqp scqp cq_p 25
rcqn scqn cq_n 25

* under test: 5 Gb/s -> 2 x 2.5 Gb/s
xd d_p d_n ck_p ck_n a_p a_n b_p b_n vb vccd 0 cml_demux2
cw_a_p a_p 0 10f
cw_a_n a_n 0 10f
cw_b_p b_p 0 10f
cw_b_n b_n 0 10f
* under test: 2.5 Gb/s -> 2 x 1.25 Gb/s
x2a a_p a_n ci_p ci_n aa_p aa_n ab_p ab_n vb vcc2 0 cml_demux2
x2b b_p b_n ci_p ci_n ba_p ba_n bb_p bb_n vb vcc2 0 cml_demux2
cw_aa_p aa_p 0 10f
cw_aa_n aa_n 0 10f
xlaa aa_p aa_n ci_p ci_n laa_p laa_n vbl vccl 0 cml_latch
cw_ab_p ab_p 0 10f
cw_ab_n ab_n 0 10f
xlab ab_p ab_n ci_p ci_n lab_p lab_n vbl vccl 0 cml_latch
cw_ba_p ba_p 0 10f
cw_ba_n ba_n 0 10f
xlba ba_p ba_n ci_p ci_n lba_p lba_n vbl vccl 0 cml_latch
cw_bb_p bb_p 0 10f
cw_bb_n bb_n 0 10f
xlbb bb_p bb_n ci_p ci_n lbb_p lbb_n vbl vccl 0 cml_latch

.control
set noaskquit
tran 0.5p 26.2n 0 1p
let dck = v(ck_p) - v(ck_n)
let da = v(a_p) - v(a_n)
let db = v(b_p) - v(b_n)
let daa = v(aa_p) - v(aa_n)
let dab = v(ab_p) - v(ab_n)
let dba = v(ba_p) - v(ba_n)
let dbb = v(bb_p) - v(bb_n)
compose pat values 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0 1 1 1
let err_a = 0
let err_b = 0
let err_2 = 0
let n_a = 0
let n_b = 0
let n_2 = 0
* first stage: a holds bit 2m from 10 ps + 400m ps (plus the latch delay) for 400 ps
let m = 2
while m < 64
  let k = 2*m
  let ts = 10p + m*400p + 200p
  meas tran ya find da at=$&ts
  let err_a = err_a + abs((ya gt 0) - pat[$&k])
  let n_a = n_a + 1
  let k = 2*m + 1
  let ts = 210p + m*400p + 400p
  meas tran yb find db at=$&ts
  let err_b = err_b + abs((yb gt 0) - pat[$&k])
  let n_b = n_b + 1
  let m = m + 1
end
* second stage: after ci's rising edge j, aa = bit 4j, ab = bit 4j-2, ba = bit 4j-1, bb = bit
* 4j-3; each output is sampled 400 ps after the rising edge that launches it
let j = 2
while j < 31
  let ts = 235p + j*800p + 400p
  meas tran y find daa at=$&ts
  let k = 4*j
  let err_2 = err_2 + abs((y gt 0) - pat[$&k])
  let ts = 635p + j*800p + 800p
  meas tran y find dab at=$&ts
  let k = 4*j + 2
  let err_2 = err_2 + abs((y gt 0) - pat[$&k])
  let ts = 235p + j*800p + 400p
  meas tran y find dba at=$&ts
  let k = 4*j - 1
  let err_2 = err_2 + abs((y gt 0) - pat[$&k])
  let ts = 635p + j*800p + 800p
  meas tran y find dbb at=$&ts
  let k = 4*j + 1
  let err_2 = err_2 + abs((y gt 0) - pat[$&k])
  let n_2 = n_2 + 4
  let j = j + 1
end
let errors = err_a + err_b
let bits = n_a + n_b
let errors_2 = err_2
let bits_2 = n_2
* clock to output: the latest output crossing after the rising edge that launches it, over the run
let dmax_a = 0
let dmax_b = 0
let fails = 0
let m = 2
while m < 64
  let k = 2*m
  let kk = 2*m - 2
  if pat[$&k] ne pat[$&kk]
    let te = m*400p - 60p
    let tc = 0
    meas tran tc when dck=0 rise=1 td=$&te
    let tq = 0
    meas tran tq when da=0 cross=1 td=$&tc
    if tq le tc
      let fails = fails + 1
    end
    if tq - tc gt dmax_a
      let dmax_a = tq - tc
    end
  end
  let k = 2*m + 1
  let kk = 2*m - 1
  if pat[$&k] ne pat[$&kk]
    let te = m*400p + 340p
    let tc = 0
    meas tran tc when dck=0 rise=1 td=$&te
    let tq = 0
    meas tran tq when db=0 cross=1 td=$&tc
    if tq le tc
      let fails = fails + 1
    end
    if tq - tc gt dmax_b
      let dmax_b = tq - tc
    end
  end
  let m = m + 1
end
let ck_to_a_max_ps = dmax_a*1e12
let ck_to_b_max_ps = dmax_b*1e12
let meas_fails = fails
meas tran amax max v(a_p) from=3n to=26.0n
meas tran amin min v(a_p) from=3n to=26.0n
let swing_mv = (amax - amin)*1e3
meas tran i1 avg i(vccd) from=2n to=26.0n
let idd_ma = -i1*1e3
meas tran i2 avg i(vcc2) from=2n to=26.0n
let idd_2_ma = -i2*1e3
meas tran vbv avg v(vb) from=2n to=26.0n
* worst Vce of the 135 npn13G2 of the three demultiplexers, from 2 ns on (the
* operating point at t = 0 has the clock stopped, where an off hold pair's emitter floats up)
let win = 10*(time lt 2n)
let vmn = vector(135)
let vmx = vector(135)
let vtl = vector(15)
let vmn[0] = vecmin(v(xd.am_n) - v(xd.xam.ed) + win)
let vmx[0] = vecmax(v(xd.am_n) - v(xd.xam.ed) - win)
let vmn[1] = vecmin(v(xd.am_p) - v(xd.xam.ed) + win)
let vmx[1] = vecmax(v(xd.am_p) - v(xd.xam.ed) - win)
let vmn[2] = vecmin(v(xd.am_n) - v(xd.xam.eh) + win)
let vmx[2] = vecmax(v(xd.am_n) - v(xd.xam.eh) - win)
let vmn[3] = vecmin(v(xd.am_p) - v(xd.xam.eh) + win)
let vmx[3] = vecmax(v(xd.am_p) - v(xd.xam.eh) - win)
let vmn[4] = vecmin(v(xd.xam.ed) - v(xd.xam.et) + win)
let vmx[4] = vecmax(v(xd.xam.ed) - v(xd.xam.et) - win)
let vmn[5] = vecmin(v(xd.xam.eh) - v(xd.xam.et) + win)
let vmx[5] = vecmax(v(xd.xam.eh) - v(xd.xam.et) - win)
let vmn[6] = vecmin(v(xd.xam.et) - v(xd.xam.er) + win)
let vmx[6] = vecmax(v(xd.xam.et) - v(xd.xam.er) - win)
let vmn[7] = vecmin(v(vccd) - v(xd.xam.ckf_p) + win)
let vmx[7] = vecmax(v(vccd) - v(xd.xam.ckf_p) - win)
let vmn[8] = vecmin(v(vccd) - v(xd.xam.ckf_n) + win)
let vmx[8] = vecmax(v(vccd) - v(xd.xam.ckf_n) - win)
let vmn[9] = vecmin(v(a_n) - v(xd.xas.ed) + win)
let vmx[9] = vecmax(v(a_n) - v(xd.xas.ed) - win)
let vmn[10] = vecmin(v(a_p) - v(xd.xas.ed) + win)
let vmx[10] = vecmax(v(a_p) - v(xd.xas.ed) - win)
let vmn[11] = vecmin(v(a_n) - v(xd.xas.eh) + win)
let vmx[11] = vecmax(v(a_n) - v(xd.xas.eh) - win)
let vmn[12] = vecmin(v(a_p) - v(xd.xas.eh) + win)
let vmx[12] = vecmax(v(a_p) - v(xd.xas.eh) - win)
let vmn[13] = vecmin(v(xd.xas.ed) - v(xd.xas.et) + win)
let vmx[13] = vecmax(v(xd.xas.ed) - v(xd.xas.et) - win)
let vmn[14] = vecmin(v(xd.xas.eh) - v(xd.xas.et) + win)
let vmx[14] = vecmax(v(xd.xas.eh) - v(xd.xas.et) - win)
let vmn[15] = vecmin(v(xd.xas.et) - v(xd.xas.er) + win)
let vmx[15] = vecmax(v(xd.xas.et) - v(xd.xas.er) - win)
let vmn[16] = vecmin(v(vccd) - v(xd.xas.ckf_p) + win)
let vmx[16] = vecmax(v(vccd) - v(xd.xas.ckf_p) - win)
let vmn[17] = vecmin(v(vccd) - v(xd.xas.ckf_n) + win)
let vmx[17] = vecmax(v(vccd) - v(xd.xas.ckf_n) - win)
let vmn[18] = vecmin(v(xd.bm_n) - v(xd.xbm.ed) + win)
let vmx[18] = vecmax(v(xd.bm_n) - v(xd.xbm.ed) - win)
let vmn[19] = vecmin(v(xd.bm_p) - v(xd.xbm.ed) + win)
let vmx[19] = vecmax(v(xd.bm_p) - v(xd.xbm.ed) - win)
let vmn[20] = vecmin(v(xd.bm_n) - v(xd.xbm.eh) + win)
let vmx[20] = vecmax(v(xd.bm_n) - v(xd.xbm.eh) - win)
let vmn[21] = vecmin(v(xd.bm_p) - v(xd.xbm.eh) + win)
let vmx[21] = vecmax(v(xd.bm_p) - v(xd.xbm.eh) - win)
let vmn[22] = vecmin(v(xd.xbm.ed) - v(xd.xbm.et) + win)
let vmx[22] = vecmax(v(xd.xbm.ed) - v(xd.xbm.et) - win)
let vmn[23] = vecmin(v(xd.xbm.eh) - v(xd.xbm.et) + win)
let vmx[23] = vecmax(v(xd.xbm.eh) - v(xd.xbm.et) - win)
let vmn[24] = vecmin(v(xd.xbm.et) - v(xd.xbm.er) + win)
let vmx[24] = vecmax(v(xd.xbm.et) - v(xd.xbm.er) - win)
let vmn[25] = vecmin(v(vccd) - v(xd.xbm.ckf_p) + win)
let vmx[25] = vecmax(v(vccd) - v(xd.xbm.ckf_p) - win)
let vmn[26] = vecmin(v(vccd) - v(xd.xbm.ckf_n) + win)
let vmx[26] = vecmax(v(vccd) - v(xd.xbm.ckf_n) - win)
let vmn[27] = vecmin(v(xd.bs_n) - v(xd.xbs.ed) + win)
let vmx[27] = vecmax(v(xd.bs_n) - v(xd.xbs.ed) - win)
let vmn[28] = vecmin(v(xd.bs_p) - v(xd.xbs.ed) + win)
let vmx[28] = vecmax(v(xd.bs_p) - v(xd.xbs.ed) - win)
let vmn[29] = vecmin(v(xd.bs_n) - v(xd.xbs.eh) + win)
let vmx[29] = vecmax(v(xd.bs_n) - v(xd.xbs.eh) - win)
let vmn[30] = vecmin(v(xd.bs_p) - v(xd.xbs.eh) + win)
let vmx[30] = vecmax(v(xd.bs_p) - v(xd.xbs.eh) - win)
let vmn[31] = vecmin(v(xd.xbs.ed) - v(xd.xbs.et) + win)
let vmx[31] = vecmax(v(xd.xbs.ed) - v(xd.xbs.et) - win)
let vmn[32] = vecmin(v(xd.xbs.eh) - v(xd.xbs.et) + win)
let vmx[32] = vecmax(v(xd.xbs.eh) - v(xd.xbs.et) - win)
let vmn[33] = vecmin(v(xd.xbs.et) - v(xd.xbs.er) + win)
let vmx[33] = vecmax(v(xd.xbs.et) - v(xd.xbs.er) - win)
let vmn[34] = vecmin(v(vccd) - v(xd.xbs.ckf_p) + win)
let vmx[34] = vecmax(v(vccd) - v(xd.xbs.ckf_p) - win)
let vmn[35] = vecmin(v(vccd) - v(xd.xbs.ckf_n) + win)
let vmx[35] = vecmax(v(vccd) - v(xd.xbs.ckf_n) - win)
let vmn[36] = vecmin(v(b_n) - v(xd.xbr.ed) + win)
let vmx[36] = vecmax(v(b_n) - v(xd.xbr.ed) - win)
let vmn[37] = vecmin(v(b_p) - v(xd.xbr.ed) + win)
let vmx[37] = vecmax(v(b_p) - v(xd.xbr.ed) - win)
let vmn[38] = vecmin(v(b_n) - v(xd.xbr.eh) + win)
let vmx[38] = vecmax(v(b_n) - v(xd.xbr.eh) - win)
let vmn[39] = vecmin(v(b_p) - v(xd.xbr.eh) + win)
let vmx[39] = vecmax(v(b_p) - v(xd.xbr.eh) - win)
let vmn[40] = vecmin(v(xd.xbr.ed) - v(xd.xbr.et) + win)
let vmx[40] = vecmax(v(xd.xbr.ed) - v(xd.xbr.et) - win)
let vmn[41] = vecmin(v(xd.xbr.eh) - v(xd.xbr.et) + win)
let vmx[41] = vecmax(v(xd.xbr.eh) - v(xd.xbr.et) - win)
let vmn[42] = vecmin(v(xd.xbr.et) - v(xd.xbr.er) + win)
let vmx[42] = vecmax(v(xd.xbr.et) - v(xd.xbr.er) - win)
let vmn[43] = vecmin(v(vccd) - v(xd.xbr.ckf_p) + win)
let vmx[43] = vecmax(v(vccd) - v(xd.xbr.ckf_p) - win)
let vmn[44] = vecmin(v(vccd) - v(xd.xbr.ckf_n) + win)
let vmx[44] = vecmax(v(vccd) - v(xd.xbr.ckf_n) - win)
let vmn[45] = vecmin(v(x2a.am_n) - v(x2a.xam.ed) + win)
let vmx[45] = vecmax(v(x2a.am_n) - v(x2a.xam.ed) - win)
let vmn[46] = vecmin(v(x2a.am_p) - v(x2a.xam.ed) + win)
let vmx[46] = vecmax(v(x2a.am_p) - v(x2a.xam.ed) - win)
let vmn[47] = vecmin(v(x2a.am_n) - v(x2a.xam.eh) + win)
let vmx[47] = vecmax(v(x2a.am_n) - v(x2a.xam.eh) - win)
let vmn[48] = vecmin(v(x2a.am_p) - v(x2a.xam.eh) + win)
let vmx[48] = vecmax(v(x2a.am_p) - v(x2a.xam.eh) - win)
let vmn[49] = vecmin(v(x2a.xam.ed) - v(x2a.xam.et) + win)
let vmx[49] = vecmax(v(x2a.xam.ed) - v(x2a.xam.et) - win)
let vmn[50] = vecmin(v(x2a.xam.eh) - v(x2a.xam.et) + win)
let vmx[50] = vecmax(v(x2a.xam.eh) - v(x2a.xam.et) - win)
let vmn[51] = vecmin(v(x2a.xam.et) - v(x2a.xam.er) + win)
let vmx[51] = vecmax(v(x2a.xam.et) - v(x2a.xam.er) - win)
let vmn[52] = vecmin(v(vcc2) - v(x2a.xam.ckf_p) + win)
let vmx[52] = vecmax(v(vcc2) - v(x2a.xam.ckf_p) - win)
let vmn[53] = vecmin(v(vcc2) - v(x2a.xam.ckf_n) + win)
let vmx[53] = vecmax(v(vcc2) - v(x2a.xam.ckf_n) - win)
let vmn[54] = vecmin(v(aa_n) - v(x2a.xas.ed) + win)
let vmx[54] = vecmax(v(aa_n) - v(x2a.xas.ed) - win)
let vmn[55] = vecmin(v(aa_p) - v(x2a.xas.ed) + win)
let vmx[55] = vecmax(v(aa_p) - v(x2a.xas.ed) - win)
let vmn[56] = vecmin(v(aa_n) - v(x2a.xas.eh) + win)
let vmx[56] = vecmax(v(aa_n) - v(x2a.xas.eh) - win)
let vmn[57] = vecmin(v(aa_p) - v(x2a.xas.eh) + win)
let vmx[57] = vecmax(v(aa_p) - v(x2a.xas.eh) - win)
let vmn[58] = vecmin(v(x2a.xas.ed) - v(x2a.xas.et) + win)
let vmx[58] = vecmax(v(x2a.xas.ed) - v(x2a.xas.et) - win)
let vmn[59] = vecmin(v(x2a.xas.eh) - v(x2a.xas.et) + win)
let vmx[59] = vecmax(v(x2a.xas.eh) - v(x2a.xas.et) - win)
let vmn[60] = vecmin(v(x2a.xas.et) - v(x2a.xas.er) + win)
let vmx[60] = vecmax(v(x2a.xas.et) - v(x2a.xas.er) - win)
let vmn[61] = vecmin(v(vcc2) - v(x2a.xas.ckf_p) + win)
let vmx[61] = vecmax(v(vcc2) - v(x2a.xas.ckf_p) - win)
let vmn[62] = vecmin(v(vcc2) - v(x2a.xas.ckf_n) + win)
let vmx[62] = vecmax(v(vcc2) - v(x2a.xas.ckf_n) - win)
let vmn[63] = vecmin(v(x2a.bm_n) - v(x2a.xbm.ed) + win)
let vmx[63] = vecmax(v(x2a.bm_n) - v(x2a.xbm.ed) - win)
let vmn[64] = vecmin(v(x2a.bm_p) - v(x2a.xbm.ed) + win)
let vmx[64] = vecmax(v(x2a.bm_p) - v(x2a.xbm.ed) - win)
let vmn[65] = vecmin(v(x2a.bm_n) - v(x2a.xbm.eh) + win)
let vmx[65] = vecmax(v(x2a.bm_n) - v(x2a.xbm.eh) - win)
let vmn[66] = vecmin(v(x2a.bm_p) - v(x2a.xbm.eh) + win)
let vmx[66] = vecmax(v(x2a.bm_p) - v(x2a.xbm.eh) - win)
let vmn[67] = vecmin(v(x2a.xbm.ed) - v(x2a.xbm.et) + win)
let vmx[67] = vecmax(v(x2a.xbm.ed) - v(x2a.xbm.et) - win)
let vmn[68] = vecmin(v(x2a.xbm.eh) - v(x2a.xbm.et) + win)
let vmx[68] = vecmax(v(x2a.xbm.eh) - v(x2a.xbm.et) - win)
let vmn[69] = vecmin(v(x2a.xbm.et) - v(x2a.xbm.er) + win)
let vmx[69] = vecmax(v(x2a.xbm.et) - v(x2a.xbm.er) - win)
let vmn[70] = vecmin(v(vcc2) - v(x2a.xbm.ckf_p) + win)
let vmx[70] = vecmax(v(vcc2) - v(x2a.xbm.ckf_p) - win)
let vmn[71] = vecmin(v(vcc2) - v(x2a.xbm.ckf_n) + win)
let vmx[71] = vecmax(v(vcc2) - v(x2a.xbm.ckf_n) - win)
let vmn[72] = vecmin(v(x2a.bs_n) - v(x2a.xbs.ed) + win)
let vmx[72] = vecmax(v(x2a.bs_n) - v(x2a.xbs.ed) - win)
let vmn[73] = vecmin(v(x2a.bs_p) - v(x2a.xbs.ed) + win)
let vmx[73] = vecmax(v(x2a.bs_p) - v(x2a.xbs.ed) - win)
let vmn[74] = vecmin(v(x2a.bs_n) - v(x2a.xbs.eh) + win)
let vmx[74] = vecmax(v(x2a.bs_n) - v(x2a.xbs.eh) - win)
let vmn[75] = vecmin(v(x2a.bs_p) - v(x2a.xbs.eh) + win)
let vmx[75] = vecmax(v(x2a.bs_p) - v(x2a.xbs.eh) - win)
let vmn[76] = vecmin(v(x2a.xbs.ed) - v(x2a.xbs.et) + win)
let vmx[76] = vecmax(v(x2a.xbs.ed) - v(x2a.xbs.et) - win)
let vmn[77] = vecmin(v(x2a.xbs.eh) - v(x2a.xbs.et) + win)
let vmx[77] = vecmax(v(x2a.xbs.eh) - v(x2a.xbs.et) - win)
let vmn[78] = vecmin(v(x2a.xbs.et) - v(x2a.xbs.er) + win)
let vmx[78] = vecmax(v(x2a.xbs.et) - v(x2a.xbs.er) - win)
let vmn[79] = vecmin(v(vcc2) - v(x2a.xbs.ckf_p) + win)
let vmx[79] = vecmax(v(vcc2) - v(x2a.xbs.ckf_p) - win)
let vmn[80] = vecmin(v(vcc2) - v(x2a.xbs.ckf_n) + win)
let vmx[80] = vecmax(v(vcc2) - v(x2a.xbs.ckf_n) - win)
let vmn[81] = vecmin(v(ab_n) - v(x2a.xbr.ed) + win)
let vmx[81] = vecmax(v(ab_n) - v(x2a.xbr.ed) - win)
let vmn[82] = vecmin(v(ab_p) - v(x2a.xbr.ed) + win)
let vmx[82] = vecmax(v(ab_p) - v(x2a.xbr.ed) - win)
let vmn[83] = vecmin(v(ab_n) - v(x2a.xbr.eh) + win)
let vmx[83] = vecmax(v(ab_n) - v(x2a.xbr.eh) - win)
let vmn[84] = vecmin(v(ab_p) - v(x2a.xbr.eh) + win)
let vmx[84] = vecmax(v(ab_p) - v(x2a.xbr.eh) - win)
let vmn[85] = vecmin(v(x2a.xbr.ed) - v(x2a.xbr.et) + win)
let vmx[85] = vecmax(v(x2a.xbr.ed) - v(x2a.xbr.et) - win)
let vmn[86] = vecmin(v(x2a.xbr.eh) - v(x2a.xbr.et) + win)
let vmx[86] = vecmax(v(x2a.xbr.eh) - v(x2a.xbr.et) - win)
let vmn[87] = vecmin(v(x2a.xbr.et) - v(x2a.xbr.er) + win)
let vmx[87] = vecmax(v(x2a.xbr.et) - v(x2a.xbr.er) - win)
let vmn[88] = vecmin(v(vcc2) - v(x2a.xbr.ckf_p) + win)
let vmx[88] = vecmax(v(vcc2) - v(x2a.xbr.ckf_p) - win)
let vmn[89] = vecmin(v(vcc2) - v(x2a.xbr.ckf_n) + win)
let vmx[89] = vecmax(v(vcc2) - v(x2a.xbr.ckf_n) - win)
let vmn[90] = vecmin(v(x2b.am_n) - v(x2b.xam.ed) + win)
let vmx[90] = vecmax(v(x2b.am_n) - v(x2b.xam.ed) - win)
let vmn[91] = vecmin(v(x2b.am_p) - v(x2b.xam.ed) + win)
let vmx[91] = vecmax(v(x2b.am_p) - v(x2b.xam.ed) - win)
let vmn[92] = vecmin(v(x2b.am_n) - v(x2b.xam.eh) + win)
let vmx[92] = vecmax(v(x2b.am_n) - v(x2b.xam.eh) - win)
let vmn[93] = vecmin(v(x2b.am_p) - v(x2b.xam.eh) + win)
let vmx[93] = vecmax(v(x2b.am_p) - v(x2b.xam.eh) - win)
let vmn[94] = vecmin(v(x2b.xam.ed) - v(x2b.xam.et) + win)
let vmx[94] = vecmax(v(x2b.xam.ed) - v(x2b.xam.et) - win)
let vmn[95] = vecmin(v(x2b.xam.eh) - v(x2b.xam.et) + win)
let vmx[95] = vecmax(v(x2b.xam.eh) - v(x2b.xam.et) - win)
let vmn[96] = vecmin(v(x2b.xam.et) - v(x2b.xam.er) + win)
let vmx[96] = vecmax(v(x2b.xam.et) - v(x2b.xam.er) - win)
let vmn[97] = vecmin(v(vcc2) - v(x2b.xam.ckf_p) + win)
let vmx[97] = vecmax(v(vcc2) - v(x2b.xam.ckf_p) - win)
let vmn[98] = vecmin(v(vcc2) - v(x2b.xam.ckf_n) + win)
let vmx[98] = vecmax(v(vcc2) - v(x2b.xam.ckf_n) - win)
let vmn[99] = vecmin(v(ba_n) - v(x2b.xas.ed) + win)
let vmx[99] = vecmax(v(ba_n) - v(x2b.xas.ed) - win)
let vmn[100] = vecmin(v(ba_p) - v(x2b.xas.ed) + win)
let vmx[100] = vecmax(v(ba_p) - v(x2b.xas.ed) - win)
let vmn[101] = vecmin(v(ba_n) - v(x2b.xas.eh) + win)
let vmx[101] = vecmax(v(ba_n) - v(x2b.xas.eh) - win)
let vmn[102] = vecmin(v(ba_p) - v(x2b.xas.eh) + win)
let vmx[102] = vecmax(v(ba_p) - v(x2b.xas.eh) - win)
let vmn[103] = vecmin(v(x2b.xas.ed) - v(x2b.xas.et) + win)
let vmx[103] = vecmax(v(x2b.xas.ed) - v(x2b.xas.et) - win)
let vmn[104] = vecmin(v(x2b.xas.eh) - v(x2b.xas.et) + win)
let vmx[104] = vecmax(v(x2b.xas.eh) - v(x2b.xas.et) - win)
let vmn[105] = vecmin(v(x2b.xas.et) - v(x2b.xas.er) + win)
let vmx[105] = vecmax(v(x2b.xas.et) - v(x2b.xas.er) - win)
let vmn[106] = vecmin(v(vcc2) - v(x2b.xas.ckf_p) + win)
let vmx[106] = vecmax(v(vcc2) - v(x2b.xas.ckf_p) - win)
let vmn[107] = vecmin(v(vcc2) - v(x2b.xas.ckf_n) + win)
let vmx[107] = vecmax(v(vcc2) - v(x2b.xas.ckf_n) - win)
let vmn[108] = vecmin(v(x2b.bm_n) - v(x2b.xbm.ed) + win)
let vmx[108] = vecmax(v(x2b.bm_n) - v(x2b.xbm.ed) - win)
let vmn[109] = vecmin(v(x2b.bm_p) - v(x2b.xbm.ed) + win)
let vmx[109] = vecmax(v(x2b.bm_p) - v(x2b.xbm.ed) - win)
let vmn[110] = vecmin(v(x2b.bm_n) - v(x2b.xbm.eh) + win)
let vmx[110] = vecmax(v(x2b.bm_n) - v(x2b.xbm.eh) - win)
let vmn[111] = vecmin(v(x2b.bm_p) - v(x2b.xbm.eh) + win)
let vmx[111] = vecmax(v(x2b.bm_p) - v(x2b.xbm.eh) - win)
let vmn[112] = vecmin(v(x2b.xbm.ed) - v(x2b.xbm.et) + win)
let vmx[112] = vecmax(v(x2b.xbm.ed) - v(x2b.xbm.et) - win)
let vmn[113] = vecmin(v(x2b.xbm.eh) - v(x2b.xbm.et) + win)
let vmx[113] = vecmax(v(x2b.xbm.eh) - v(x2b.xbm.et) - win)
let vmn[114] = vecmin(v(x2b.xbm.et) - v(x2b.xbm.er) + win)
let vmx[114] = vecmax(v(x2b.xbm.et) - v(x2b.xbm.er) - win)
let vmn[115] = vecmin(v(vcc2) - v(x2b.xbm.ckf_p) + win)
let vmx[115] = vecmax(v(vcc2) - v(x2b.xbm.ckf_p) - win)
let vmn[116] = vecmin(v(vcc2) - v(x2b.xbm.ckf_n) + win)
let vmx[116] = vecmax(v(vcc2) - v(x2b.xbm.ckf_n) - win)
let vmn[117] = vecmin(v(x2b.bs_n) - v(x2b.xbs.ed) + win)
let vmx[117] = vecmax(v(x2b.bs_n) - v(x2b.xbs.ed) - win)
let vmn[118] = vecmin(v(x2b.bs_p) - v(x2b.xbs.ed) + win)
let vmx[118] = vecmax(v(x2b.bs_p) - v(x2b.xbs.ed) - win)
let vmn[119] = vecmin(v(x2b.bs_n) - v(x2b.xbs.eh) + win)
let vmx[119] = vecmax(v(x2b.bs_n) - v(x2b.xbs.eh) - win)
let vmn[120] = vecmin(v(x2b.bs_p) - v(x2b.xbs.eh) + win)
let vmx[120] = vecmax(v(x2b.bs_p) - v(x2b.xbs.eh) - win)
let vmn[121] = vecmin(v(x2b.xbs.ed) - v(x2b.xbs.et) + win)
let vmx[121] = vecmax(v(x2b.xbs.ed) - v(x2b.xbs.et) - win)
let vmn[122] = vecmin(v(x2b.xbs.eh) - v(x2b.xbs.et) + win)
let vmx[122] = vecmax(v(x2b.xbs.eh) - v(x2b.xbs.et) - win)
let vmn[123] = vecmin(v(x2b.xbs.et) - v(x2b.xbs.er) + win)
let vmx[123] = vecmax(v(x2b.xbs.et) - v(x2b.xbs.er) - win)
let vmn[124] = vecmin(v(vcc2) - v(x2b.xbs.ckf_p) + win)
let vmx[124] = vecmax(v(vcc2) - v(x2b.xbs.ckf_p) - win)
let vmn[125] = vecmin(v(vcc2) - v(x2b.xbs.ckf_n) + win)
let vmx[125] = vecmax(v(vcc2) - v(x2b.xbs.ckf_n) - win)
let vmn[126] = vecmin(v(bb_n) - v(x2b.xbr.ed) + win)
let vmx[126] = vecmax(v(bb_n) - v(x2b.xbr.ed) - win)
let vmn[127] = vecmin(v(bb_p) - v(x2b.xbr.ed) + win)
let vmx[127] = vecmax(v(bb_p) - v(x2b.xbr.ed) - win)
let vmn[128] = vecmin(v(bb_n) - v(x2b.xbr.eh) + win)
let vmx[128] = vecmax(v(bb_n) - v(x2b.xbr.eh) - win)
let vmn[129] = vecmin(v(bb_p) - v(x2b.xbr.eh) + win)
let vmx[129] = vecmax(v(bb_p) - v(x2b.xbr.eh) - win)
let vmn[130] = vecmin(v(x2b.xbr.ed) - v(x2b.xbr.et) + win)
let vmx[130] = vecmax(v(x2b.xbr.ed) - v(x2b.xbr.et) - win)
let vmn[131] = vecmin(v(x2b.xbr.eh) - v(x2b.xbr.et) + win)
let vmx[131] = vecmax(v(x2b.xbr.eh) - v(x2b.xbr.et) - win)
let vmn[132] = vecmin(v(x2b.xbr.et) - v(x2b.xbr.er) + win)
let vmx[132] = vecmax(v(x2b.xbr.et) - v(x2b.xbr.er) - win)
let vmn[133] = vecmin(v(vcc2) - v(x2b.xbr.ckf_p) + win)
let vmx[133] = vecmax(v(vcc2) - v(x2b.xbr.ckf_p) - win)
let vmn[134] = vecmin(v(vcc2) - v(x2b.xbr.ckf_n) + win)
let vmx[134] = vecmax(v(vcc2) - v(x2b.xbr.ckf_n) - win)
let vtl[0] = vecmin(v(xd.xam.et) - v(xd.xam.er) + win)
let vtl[1] = vecmin(v(xd.xas.et) - v(xd.xas.er) + win)
let vtl[2] = vecmin(v(xd.xbm.et) - v(xd.xbm.er) + win)
let vtl[3] = vecmin(v(xd.xbs.et) - v(xd.xbs.er) + win)
let vtl[4] = vecmin(v(xd.xbr.et) - v(xd.xbr.er) + win)
let vtl[5] = vecmin(v(x2a.xam.et) - v(x2a.xam.er) + win)
let vtl[6] = vecmin(v(x2a.xas.et) - v(x2a.xas.er) + win)
let vtl[7] = vecmin(v(x2a.xbm.et) - v(x2a.xbm.er) + win)
let vtl[8] = vecmin(v(x2a.xbs.et) - v(x2a.xbs.er) + win)
let vtl[9] = vecmin(v(x2a.xbr.et) - v(x2a.xbr.er) + win)
let vtl[10] = vecmin(v(x2b.xam.et) - v(x2b.xam.er) + win)
let vtl[11] = vecmin(v(x2b.xas.et) - v(x2b.xas.er) + win)
let vtl[12] = vecmin(v(x2b.xbm.et) - v(x2b.xbm.er) + win)
let vtl[13] = vecmin(v(x2b.xbs.et) - v(x2b.xbs.er) + win)
let vtl[14] = vecmin(v(x2b.xbr.et) - v(x2b.xbr.er) + win)
let vce_min = vecmin(vmn)
let vce_max = vecmax(vmx)
let vce_tail_min = vecmin(vtl)
echo "errors = $&errors"
echo "bits = $&bits"
echo "errors_2 = $&errors_2"
echo "bits_2 = $&bits_2"
echo "meas_fails = $&meas_fails"
echo "ck_to_a_max_ps = $&ck_to_a_max_ps"
echo "ck_to_b_max_ps = $&ck_to_b_max_ps"
echo "swing_mv = $&swing_mv"
echo "idd_ma = $&idd_ma"
echo "idd_2_ma = $&idd_2_ma"
echo "vb_v = $&vbv"
echo "vce_min = $&vce_min"
echo "vce_max = $&vce_max"
echo "vce_tail_min = $&vce_tail_min"
.endc
.end
