channel: the project's coupled stripline between 100 ohm differential ports (AC)
* Bench of channel/stripline.sp, a passive bench element (no corner bears on it).
* Two instances: xth with its victim pair driven (insertion and return loss), xxt with its
* aggressor pair driven (far- and near-end crosstalk into the victim). Every end of every
* leg is terminated in 50 ohm to ground (100 ohm differential, 25 ohm common mode); each
* driven pair is a 1 V differential source (+0.5 V, -0.5 V) behind 50 ohm a leg, so the
* incident differential wave is 0.5 V and Sdd = 2 * Vdiff / Vsrc_diff.
* Figures (5 GHz): loss_5g_db = -20 log10 |Sdd21| (victim through, positive dB),
* fext_5g_db = 20 log10 |Sdd(victim far, aggressor near)| (negative dB),
* next_5g_db = 20 log10 |Sdd(victim near, aggressor near)|,
* rl_5g_db = -20 log10 |Sdd11| of the victim (positive dB), and
* rl_min_db = the least return loss from 10 MHz to 5 GHz (positive dB; Sdd11 below -15 dB
* means rl_min_db above 15).
.include ../channel/stripline.sp

* victim driven
xth thip thin thop thon thaip thain thaop thaon stripline
vthp thsp 0 dc 0 ac 0.5
vthn thsn 0 dc 0 ac 0.5 180
rthsp thsp thip 50
rthsn thsn thin 50
rthop thop 0 50
rthon thon 0 50
rthaip thaip 0 50
rthain thain 0 50
rthaop thaop 0 50
rthaon thaon 0 50

* aggressor driven
xxt xtip xtin xtop xton xtaip xtain xtaop xtaon stripline
vxtp xtsp 0 dc 0 ac 0.5
vxtn xtsn 0 dc 0 ac 0.5 180
rxtsp xtsp xtaip 50
rxtsn xtsn xtain 50
rxtaop xtaop 0 50
rxtaon xtaon 0 50
rxtip xtip 0 50
rxtin xtin 0 50
rxtop xtop 0 50
rxton xton 0 50

.control
ac dec 100 10e6 20e9
let sdd21 = 2*(v(thop)-v(thon))
let sdd11 = 2*(v(thip)-v(thin))-1
let fext = 2*(v(xtop)-v(xton))
let next = 2*(v(xtip)-v(xtin))
let il_db = -db(sdd21)
let rl_db = -db(sdd11)
let fext_db = db(fext)
let next_db = db(next)
* a failed meas keeps an old value: start each from an impossible one and check it
let loss_5g_db = -1e30
let fext_5g_db = 1e30
let next_5g_db = 1e30
let rl_5g_db = -1e30
let rl_min_db = -1e30
meas ac loss_5g_db find il_db at=5e9
meas ac fext_5g_db find fext_db at=5e9
meas ac next_5g_db find next_db at=5e9
meas ac rl_5g_db find rl_db at=5e9
meas ac rl_min_db min rl_db from=10e6 to=5e9
if loss_5g_db > -1e29
  echo "loss_5g_db = $&loss_5g_db"
else
  echo "error: meas loss_5g_db failed"
end
if fext_5g_db < 1e29
  echo "fext_5g_db = $&fext_5g_db"
else
  echo "error: meas fext_5g_db failed"
end
if next_5g_db < 1e29
  echo "next_5g_db = $&next_5g_db"
else
  echo "error: meas next_5g_db failed"
end
if rl_5g_db > -1e29
  echo "rl_5g_db = $&rl_5g_db"
else
  echo "error: meas rl_5g_db failed"
end
if rl_min_db > -1e29
  echo "rl_min_db = $&rl_min_db"
else
  echo "error: meas rl_min_db failed"
end
.endc
.end
