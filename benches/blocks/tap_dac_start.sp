tap_dac start bench: the output current's approach to its final value from power-up and from code 0
* Four tap_dac copies on the real bias block, from power-up as the lane starts (every node at 0 V, uic; vcc,
* vddl and the 100 uA reference ramped over 1 ns): three at fixed codes 4, 14 and 30 from t = 0, the fourth at
* code 0 until 60 ns and code 14 from there (a 30 ps edge: the code step the sequencer makes when the offset
* phase, which forces the tap to zero, ends). Each output sinks from a 1.3 V source (a dfe_sum tap tail's
* level, 1.0 to 1.6 V over codes and corners), which reads its current.
* Printed: each DAC's current at the end (i_c4_ua, i_c14_ua, i_c30_ua, i_step_ua, uA, the means over
* 118 .. 119.9 ns) and its deficit against that end value in percent, the mean over a 1 ns span ending at
* each time: from power-up at 20, 25, 30 and 40 ns (def_c4_at20 ... def_c30_at40), after the code step at 5,
* 10, 15 and 20 ns (def_step_at5 ... def_step_at20). A negative deficit is a current still below its final value.
* Code pins: each bit a bench source of 0 or vddl through 1 kohm; the bits at vddl ramp with vddl.
* Models and standard cells: signoff's header and netlist; the corner's vdd, vddl and temperature from it.
.include ../../blocks/tap_dac.sp
.include ../../blocks/bias.sp

vcc vcc 0 pwl(0 0 1n {vdd})
vddl vddl 0 pwl(0 0 1n {vddl})
iref vcc iref pwl(0 0 1n 100u)
xbias iref vb vcm vcc vddl 0 bias
* code 4 (d2)
v4h h4 0 pwl(0 0 1n {vddl})
r4_0 0 a0 1k
r4_1 0 a1 1k
r4_2 h4 a2 1k
r4_3 0 a3 1k
r4_4 0 a4 1k
r4_5 0 a5 1k
xd4 a0 a1 a2 a3 a4 a5 o4 vb vddl vcc 0 tap_dac
vo4 o4 0 1.3
* code 14 (d1 d2 d3)
v14h h14 0 pwl(0 0 1n {vddl})
r14_0 0 b0 1k
r14_1 h14 b1 1k
r14_2 h14 b2 1k
r14_3 h14 b3 1k
r14_4 0 b4 1k
r14_5 0 b5 1k
xd14 b0 b1 b2 b3 b4 b5 o14 vb vddl vcc 0 tap_dac
vo14 o14 0 1.3
* code 30 (d1 d2 d3 d4)
v30h h30 0 pwl(0 0 1n {vddl})
r30_0 0 c0 1k
r30_1 h30 c1 1k
r30_2 h30 c2 1k
r30_3 h30 c3 1k
r30_4 h30 c4 1k
r30_5 0 c5 1k
xd30 c0 c1 c2 c3 c4 c5 o30 vb vddl vcc 0 tap_dac
vo30 o30 0 1.3
* code 0 until 60 ns, then 14
vsh hs 0 pwl(0 0 60n 0 60.03n {vddl})
rs_0 0 s0 1k
rs_1 hs s1 1k
rs_2 hs s2 1k
rs_3 hs s3 1k
rs_4 0 s4 1k
rs_5 0 s5 1k
xds s0 s1 s2 s3 s4 s5 os vb vddl vcc 0 tap_dac
vos os 0 1.3
* estimated wire load on each output
co4 o4 0 10f
co14 o14 0 10f
co30 o30 0 10f
cos os 0 10f

.control
set num_threads=1
option method=gear
tran 10p 120n 0 20p uic
let i4 = -i(vo4)
let i14 = -i(vo14)
let i30 = -i(vo30)
let is = -i(vos)
meas tran e4 avg i4 from=118n to=119.9n
meas tran e14 avg i14 from=118n to=119.9n
meas tran e30 avg i30 from=118n to=119.9n
meas tran es avg is from=118n to=119.9n
let ua = 1e6
let i_c4_ua = e4 * ua
let i_c14_ua = e14 * ua
let i_c30_ua = e30 * ua
let i_step_ua = es * ua
echo "i_c4_ua = $&i_c4_ua"
echo "i_c14_ua = $&i_c14_ua"
echo "i_c30_ua = $&i_c30_ua"
echo "i_step_ua = $&i_step_ua"
foreach t 20 25 30 40
  let ta = ($t - 1) * 1e-9
  let tb = $t * 1e-9
  meas tran a4 avg i4 from=$&ta to=$&tb
  meas tran a14 avg i14 from=$&ta to=$&tb
  meas tran a30 avg i30 from=$&ta to=$&tb
  let d4 = (a4 / e4 - 1) * 100
  let d14 = (a14 / e14 - 1) * 100
  let d30 = (a30 / e30 - 1) * 100
  echo "def_c4_at$t = $&d4"
  echo "def_c14_at$t = $&d14"
  echo "def_c30_at$t = $&d30"
end
foreach t 5 10 15 20
  let ta = (60 + $t - 1) * 1e-9
  let tb = (60 + $t) * 1e-9
  meas tran as avg is from=$&ta to=$&tb
  let ds = (as / es - 1) * 100
  echo "def_step_at$t = $&ds"
end
quit
.endc
.end
