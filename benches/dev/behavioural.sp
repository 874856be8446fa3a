* Behavioural stand-ins of the leaf blocks, for the development deck only
* (benches/dev/lane_dev.py). They never enter blocks/ or the signed-off lane:
* ideal B and E sources and XSPICE digital models, with the leaf blocks' ports.
* Each is deleted from here once its transistor block carries the lane.
.model dv_adc adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p)
.model dv_dac dac_bridge(out_low=0 out_high=1 t_rise=15p t_fall=15p)

.subckt rx_term pad_p pad_n vcm vcc vss
cpad_p pad_p vss 200f
cpad_n pad_n vss 200f
rt_p pad_p vcm 50
rt_n pad_n vcm 50
.ends rx_term

.subckt bias iref vb vcm vcc vddl vss
riref iref vss 10k
vvb vb vss 1.04
bvcm vcm vss v = v(vcc) - 0.35
.ends bias

* ctle1 stand-in: the whole equaliser, H = A (1 + s/wz) / ((1 + s/wp1)(1 + s/wp2)),
* zero 1.2 GHz, poles 3.8 and 12 GHz (10 dB boost), A = 1 at high frequency.
.subckt ctle1 in_p in_n out_p out_n rs0 rs1 rs2 cs0 cs1 cs2 vb vcc vddl vss
ein x vss in_p in_n 1
r1 x y 1k
c1 x y 132.6f
r2 y vss 463
ebuf y2 vss y vss 1
r3 y2 w 1k
c3 w vss 13.3f
bop out_p vss v = v(vcc) - 0.25 + 0.5*0.6*tanh(v(w)/0.6)
bon out_n vss v = v(vcc) - 0.25 - 0.5*0.6*tanh(v(w)/0.6)
.ends ctle1

.subckt ctle2 in_p in_n out_p out_n rs0 rs1 rs2 cs0 cs1 cs2 vb vcc vddl vss
bop out_p vss v = v(vcc) - 0.25 + 0.5*0.6*tanh((v(in_p)-v(in_n))/0.6)
bon out_n vss v = v(vcc) - 0.25 - 0.5*0.6*tanh((v(in_p)-v(in_n))/0.6)
.ends ctle2

.subckt ugbuf in_p in_n out_p out_n vb vcc vss
bop out_p vss v = v(vcc) - 0.25 + 0.5*(v(in_p)-v(in_n))
bon out_n vss v = v(vcc) - 0.25 - 0.5*(v(in_p)-v(in_n))
.ends ugbuf

.subckt os_dac d0 d1 d2 d3 d4 d5 d6 iout_p iout_n vb vddl vcc vss
rnc iout_p iout_n 1g
.ends os_dac

* summer stand-in: gain 1.5, tap h1 = 60 mV differential per side of the decision
.subckt dfe_sum in_p in_n fb_p fb_n out_p out_n itap vb vcc vss
bd x vss v = 1.5*(v(in_p)-v(in_n)) - 0.06*tanh((v(fb_p)-v(fb_n))/0.05)
r1 x y 100
c1 y vss 80f
bop out_p vss v = v(vcc) - 0.25 + 0.5*v(y)
bon out_n vss v = v(vcc) - 0.25 - 0.5*v(y)
ritap itap vss 1g
.ends dfe_sum

.subckt tap_dac d0 d1 d2 d3 d4 d5 itap vb vddl vcc vss
rnc itap vss 1g
.ends tap_dac

.subckt trim_dac d0 d1 d2 d3 d4 d5 d6 it_p it_n vb vddl vcc vss params: ifs=180u
rnc it_p it_n 1g
.ends trim_dac

.subckt lvl_dac d0 d1 d2 d3 d4 d5 it_p it_n vb vddl vcc vss
rnc it_p it_n 1g
.ends lvl_dac

* slicer stand-in: a flip-flop on the rising edge of ck (ck_p above ck_n), 25 ps clock-to-q
.subckt slicer d_p d_n ck_p ck_n q_p q_n it_p it_n vb vcc vss
bdd dd vss v = v(d_p) - v(d_n) + 0.5
bcc cc vss v = v(ck_p) - v(ck_n) + 0.5
aadc [dd cc] [ddg ccg] dv_adc
aff ddg ccg NULL NULL qg qbg dv_ff
.model dv_ff d_dff(clk_delay=10p set_delay=10p reset_delay=10p rise_delay=1p fall_delay=1p ic=0)
adac [qg qbg] [qa qba] dv_dac
bqp q_p vss v = v(vcc) - 0.3 + 0.3*v(qa)
bqn q_n vss v = v(vcc) - 0.3 + 0.3*v(qba)
rnc it_p it_n 1g
.ends slicer

* latch stand-in: transparent while ck_p > ck_n
.subckt cml_latch d_p d_n ck_p ck_n q_p q_n vb vcc vss
bdd dd vss v = v(d_p) - v(d_n) + 0.5
bcc cc vss v = v(ck_p) - v(ck_n) + 0.5
aadc [dd cc] [ddg ccg] dv_adc
alat ddg ccg NULL NULL qg qbg dv_lat
.model dv_lat d_dlatch(data_delay=10p enable_delay=10p set_delay=10p reset_delay=10p rise_delay=1p fall_delay=1p ic=0)
adac [qg qbg] [qa qba] dv_dac
bqp q_p vss v = v(vcc) - 0.3 + 0.3*v(qa)
bqn q_n vss v = v(vcc) - 0.3 + 0.3*v(qba)
.ends cml_latch

.subckt cml2cmos in_p in_n out vb vcc vddl vss
bo out vss v = v(vddl)*0.5*(1 + tanh((v(in_p)-v(in_n))/0.03))
.ends cml2cmos

* CMOS divider stand-in: ck2 = ck/2, ck4 = ck/4 on rising edges of ck; rst_n low holds both low
.subckt cmos_div4 ck rst_n ck2 ck4 vddl vss
bck cka vss v = v(ck)/v(vddl)
brs rsa vss v = 1 - v(rst_n)/v(vddl)
aadc [cka rsa] [ckg rsg] dv_adc
af1 c2b ckg NULL rsg c2 c2b dv_ff
af2 c4b c2 NULL rsg c4 c4b dv_ff
.model dv_ff d_dff(clk_delay=30p set_delay=30p reset_delay=30p rise_delay=1p fall_delay=1p ic=0)
adac [c2 c4] [c2a c4a] dv_dac
bo2 ck2 vss v = v(vddl)*v(c2a)
bo4 ck4 vss v = v(vddl)*v(c4a)
.ends cmos_div4

* CMOS 1:4 stand-in: a four-bit shift register on ck's rising edge, copied to q0..q3 on ck4's
* rising edge; q0 is the earliest bit
.subckt cmos_demux4 d ck ck2 ck4 q0 q1 q2 q3 vddl vss
bd da vss v = v(d)/v(vddl)
bc cka vss v = v(ck)/v(vddl)
bc4 ck4a vss v = v(ck4)/v(vddl)
aadc [da cka ck4a] [dg ckg ck4g] dv_adc
as0 dg ckg NULL NULL s0 s0b dv_ff
as1 s0 ckg NULL NULL s1 s1b dv_ff
as2 s1 ckg NULL NULL s2 s2b dv_ff
as3 s2 ckg NULL NULL s3 s3b dv_ff
ao0 s3 ck4g NULL NULL o0 o0b dv_ff
ao1 s2 ck4g NULL NULL o1 o1b dv_ff
ao2 s1 ck4g NULL NULL o2 o2b dv_ff
ao3 s0 ck4g NULL NULL o3 o3b dv_ff
.model dv_ff d_dff(clk_delay=30p set_delay=30p reset_delay=30p rise_delay=1p fall_delay=1p ic=0)
adac [o0 o1 o2 o3] [q0a q1a q2a q3a] dv_dac
bq0 q0 vss v = v(vddl)*v(q0a)
bq1 q1 vss v = v(vddl)*v(q1a)
bq2 q2 vss v = v(vddl)*v(q2a)
bq3 q3 vss v = v(vddl)*v(q3a)
.ends cmos_demux4
