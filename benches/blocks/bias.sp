bias bench: vb, vcm, reference tail current, vb droop under tail load, vcm and vb impedance
* Reference: 100 uA from vcc into iref (counted in ivcc_ma of copy a) by an ideal current source (the bench's reference).
* Three copies of bias: xa unloaded (impedance and step), xb loaded by 57 tails of 1 mA
* (npn13G2 Nx=1, base on vb, 160 ohm rppd RE, 1.2 kohm collector resistor to vcc so each
* tail's Vce is about 1.1 V as in the slice; a collector straight on vcc would put 2.3 V
* across it, beyond the model's vce_max, where avalanche reverses the base current),
* xc loaded by an extra 0.5 mA sink on vb (the largest base current the slice may need).
* Device check: vce_max_v, vce_min_v and vbc_max_v are the worst of the block's q1 and q2 over
* the three copies (limits: Vce at most 1.4 V at ff_cold; Vbc at least 0.1 V under the knee
* below, npn_knee_vbc_v, at the same corner); load_tail_* is one of the bench's tails.
* iref_headroom_v = vcc - v(iref), the least over the three copies: what the reference source
* must work with.
* Models and standard cells: signoff's header and netlist (they replace a deck's own .lib and .include
* lines); a stand-alone run includes the corner's .lib lines from $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models
* and $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice first.
.param vdd=2.5
.param vddl=1.2
.include ../../blocks/bias.sp

vcc vcc 0 {vdd}
vddl vddl 0 {vddl}
* supply ammeters for copy a
vmeas_a vcc vcc_a 0
vmeasl_a vddl vddl_a 0

iref_a vcc_a iref_a dc 100u
xa iref_a vb_a vcm_a vcc_a vddl_a 0 bias
iref_b vcc iref_b dc 100u
xb iref_b vb_b vcm_b vcc vddl 0 bias
iref_c vcc iref_c dc 100u
xc iref_c vb_c vcm_c vcc vddl 0 bias
* 0.5 mA extra load on vb_c: DC 0.5 mA, and a 0 -> 0.5 mA step in transient on copy a
iload_c vb_c 0 dc 0.5m
iac_vb vb_a 0 dc 0 ac 0 pulse(0 0.5m 200n 1n 1n 1u 3u)
iac_vcm vcm_a 0 dc 0 ac 0
* reference 1 mA tail on vb_a: npn13G2 Nx=1, RE = 160 ohm rppd
vmt vcc ct 0
rct ct ctq 1.2k
xqt ctq vb_a et 0 npn13G2 Nx=1
xret et 0 0 rppd w=20u l=12.05u
rcl1 vcc cl1 1.2k
xql1 cl1 vb_b el1 0 npn13G2 Nx=1
xrel1 el1 0 0 rppd w=20u l=12.05u
rcl2 vcc cl2 1.2k
xql2 cl2 vb_b el2 0 npn13G2 Nx=1
xrel2 el2 0 0 rppd w=20u l=12.05u
rcl3 vcc cl3 1.2k
xql3 cl3 vb_b el3 0 npn13G2 Nx=1
xrel3 el3 0 0 rppd w=20u l=12.05u
rcl4 vcc cl4 1.2k
xql4 cl4 vb_b el4 0 npn13G2 Nx=1
xrel4 el4 0 0 rppd w=20u l=12.05u
rcl5 vcc cl5 1.2k
xql5 cl5 vb_b el5 0 npn13G2 Nx=1
xrel5 el5 0 0 rppd w=20u l=12.05u
rcl6 vcc cl6 1.2k
xql6 cl6 vb_b el6 0 npn13G2 Nx=1
xrel6 el6 0 0 rppd w=20u l=12.05u
rcl7 vcc cl7 1.2k
xql7 cl7 vb_b el7 0 npn13G2 Nx=1
xrel7 el7 0 0 rppd w=20u l=12.05u
rcl8 vcc cl8 1.2k
xql8 cl8 vb_b el8 0 npn13G2 Nx=1
xrel8 el8 0 0 rppd w=20u l=12.05u
rcl9 vcc cl9 1.2k
xql9 cl9 vb_b el9 0 npn13G2 Nx=1
xrel9 el9 0 0 rppd w=20u l=12.05u
rcl10 vcc cl10 1.2k
xql10 cl10 vb_b el10 0 npn13G2 Nx=1
xrel10 el10 0 0 rppd w=20u l=12.05u
rcl11 vcc cl11 1.2k
xql11 cl11 vb_b el11 0 npn13G2 Nx=1
xrel11 el11 0 0 rppd w=20u l=12.05u
rcl12 vcc cl12 1.2k
xql12 cl12 vb_b el12 0 npn13G2 Nx=1
xrel12 el12 0 0 rppd w=20u l=12.05u
rcl13 vcc cl13 1.2k
xql13 cl13 vb_b el13 0 npn13G2 Nx=1
xrel13 el13 0 0 rppd w=20u l=12.05u
rcl14 vcc cl14 1.2k
xql14 cl14 vb_b el14 0 npn13G2 Nx=1
xrel14 el14 0 0 rppd w=20u l=12.05u
rcl15 vcc cl15 1.2k
xql15 cl15 vb_b el15 0 npn13G2 Nx=1
xrel15 el15 0 0 rppd w=20u l=12.05u
rcl16 vcc cl16 1.2k
xql16 cl16 vb_b el16 0 npn13G2 Nx=1
xrel16 el16 0 0 rppd w=20u l=12.05u
rcl17 vcc cl17 1.2k
xql17 cl17 vb_b el17 0 npn13G2 Nx=1
xrel17 el17 0 0 rppd w=20u l=12.05u
rcl18 vcc cl18 1.2k
xql18 cl18 vb_b el18 0 npn13G2 Nx=1
xrel18 el18 0 0 rppd w=20u l=12.05u
rcl19 vcc cl19 1.2k
xql19 cl19 vb_b el19 0 npn13G2 Nx=1
xrel19 el19 0 0 rppd w=20u l=12.05u
rcl20 vcc cl20 1.2k
xql20 cl20 vb_b el20 0 npn13G2 Nx=1
xrel20 el20 0 0 rppd w=20u l=12.05u
rcl21 vcc cl21 1.2k
xql21 cl21 vb_b el21 0 npn13G2 Nx=1
xrel21 el21 0 0 rppd w=20u l=12.05u
rcl22 vcc cl22 1.2k
xql22 cl22 vb_b el22 0 npn13G2 Nx=1
xrel22 el22 0 0 rppd w=20u l=12.05u
rcl23 vcc cl23 1.2k
xql23 cl23 vb_b el23 0 npn13G2 Nx=1
xrel23 el23 0 0 rppd w=20u l=12.05u
rcl24 vcc cl24 1.2k
xql24 cl24 vb_b el24 0 npn13G2 Nx=1
xrel24 el24 0 0 rppd w=20u l=12.05u
rcl25 vcc cl25 1.2k
xql25 cl25 vb_b el25 0 npn13G2 Nx=1
xrel25 el25 0 0 rppd w=20u l=12.05u
rcl26 vcc cl26 1.2k
xql26 cl26 vb_b el26 0 npn13G2 Nx=1
xrel26 el26 0 0 rppd w=20u l=12.05u
rcl27 vcc cl27 1.2k
xql27 cl27 vb_b el27 0 npn13G2 Nx=1
xrel27 el27 0 0 rppd w=20u l=12.05u
rcl28 vcc cl28 1.2k
xql28 cl28 vb_b el28 0 npn13G2 Nx=1
xrel28 el28 0 0 rppd w=20u l=12.05u
rcl29 vcc cl29 1.2k
xql29 cl29 vb_b el29 0 npn13G2 Nx=1
xrel29 el29 0 0 rppd w=20u l=12.05u
rcl30 vcc cl30 1.2k
xql30 cl30 vb_b el30 0 npn13G2 Nx=1
xrel30 el30 0 0 rppd w=20u l=12.05u
rcl31 vcc cl31 1.2k
xql31 cl31 vb_b el31 0 npn13G2 Nx=1
xrel31 el31 0 0 rppd w=20u l=12.05u
rcl32 vcc cl32 1.2k
xql32 cl32 vb_b el32 0 npn13G2 Nx=1
xrel32 el32 0 0 rppd w=20u l=12.05u
rcl33 vcc cl33 1.2k
xql33 cl33 vb_b el33 0 npn13G2 Nx=1
xrel33 el33 0 0 rppd w=20u l=12.05u
rcl34 vcc cl34 1.2k
xql34 cl34 vb_b el34 0 npn13G2 Nx=1
xrel34 el34 0 0 rppd w=20u l=12.05u
rcl35 vcc cl35 1.2k
xql35 cl35 vb_b el35 0 npn13G2 Nx=1
xrel35 el35 0 0 rppd w=20u l=12.05u
rcl36 vcc cl36 1.2k
xql36 cl36 vb_b el36 0 npn13G2 Nx=1
xrel36 el36 0 0 rppd w=20u l=12.05u
rcl37 vcc cl37 1.2k
xql37 cl37 vb_b el37 0 npn13G2 Nx=1
xrel37 el37 0 0 rppd w=20u l=12.05u
rcl38 vcc cl38 1.2k
xql38 cl38 vb_b el38 0 npn13G2 Nx=1
xrel38 el38 0 0 rppd w=20u l=12.05u
rcl39 vcc cl39 1.2k
xql39 cl39 vb_b el39 0 npn13G2 Nx=1
xrel39 el39 0 0 rppd w=20u l=12.05u
rcl40 vcc cl40 1.2k
xql40 cl40 vb_b el40 0 npn13G2 Nx=1
xrel40 el40 0 0 rppd w=20u l=12.05u
rcl41 vcc cl41 1.2k
xql41 cl41 vb_b el41 0 npn13G2 Nx=1
xrel41 el41 0 0 rppd w=20u l=12.05u
rcl42 vcc cl42 1.2k
xql42 cl42 vb_b el42 0 npn13G2 Nx=1
xrel42 el42 0 0 rppd w=20u l=12.05u
rcl43 vcc cl43 1.2k
xql43 cl43 vb_b el43 0 npn13G2 Nx=1
xrel43 el43 0 0 rppd w=20u l=12.05u
rcl44 vcc cl44 1.2k
xql44 cl44 vb_b el44 0 npn13G2 Nx=1
xrel44 el44 0 0 rppd w=20u l=12.05u
rcl45 vcc cl45 1.2k
xql45 cl45 vb_b el45 0 npn13G2 Nx=1
xrel45 el45 0 0 rppd w=20u l=12.05u
rcl46 vcc cl46 1.2k
xql46 cl46 vb_b el46 0 npn13G2 Nx=1
xrel46 el46 0 0 rppd w=20u l=12.05u
rcl47 vcc cl47 1.2k
xql47 cl47 vb_b el47 0 npn13G2 Nx=1
xrel47 el47 0 0 rppd w=20u l=12.05u
rcl48 vcc cl48 1.2k
xql48 cl48 vb_b el48 0 npn13G2 Nx=1
xrel48 el48 0 0 rppd w=20u l=12.05u
rcl49 vcc cl49 1.2k
xql49 cl49 vb_b el49 0 npn13G2 Nx=1
xrel49 el49 0 0 rppd w=20u l=12.05u
rcl50 vcc cl50 1.2k
xql50 cl50 vb_b el50 0 npn13G2 Nx=1
xrel50 el50 0 0 rppd w=20u l=12.05u
rcl51 vcc cl51 1.2k
xql51 cl51 vb_b el51 0 npn13G2 Nx=1
xrel51 el51 0 0 rppd w=20u l=12.05u
rcl52 vcc cl52 1.2k
xql52 cl52 vb_b el52 0 npn13G2 Nx=1
xrel52 el52 0 0 rppd w=20u l=12.05u
rcl53 vcc cl53 1.2k
xql53 cl53 vb_b el53 0 npn13G2 Nx=1
xrel53 el53 0 0 rppd w=20u l=12.05u
rcl54 vcc cl54 1.2k
xql54 cl54 vb_b el54 0 npn13G2 Nx=1
xrel54 el54 0 0 rppd w=20u l=12.05u
rcl55 vcc cl55 1.2k
xql55 cl55 vb_b el55 0 npn13G2 Nx=1
xrel55 el55 0 0 rppd w=20u l=12.05u
rcl56 vcc cl56 1.2k
xql56 cl56 vb_b el56 0 npn13G2 Nx=1
xrel56 el56 0 0 rppd w=20u l=12.05u
rcl57 vcc cl57 1.2k
xql57 cl57 vb_b el57 0 npn13G2 Nx=1
xrel57 el57 0 0 rppd w=20u l=12.05u

* saturation knee of the kit's npn13G2 (Nx=1) at this corner: Vbe set for 1 mA at Vce = 1 V,
* Vce swept down; the knee is the Vbc at which Ic falls 1 % below the straight line through
* its values at Vce = 0.8 V and 1.2 V (npn_knee_vbc_v, the reference for every bench's Vbc)
vbk bk 0 0.9
vck ck 0 1
xqk ck bk 0 0 npn13G2 Nx=1

.control
op
let vbv = v(vb_a)
let vcmv = v(vcm_a)
let vcm_below = v(vcc) - v(vcm_a)
let itail = i(vmt)*1e3
let droop_tails = (v(vb_a) - v(vb_b))*1e3
let droop_500u = (v(vb_a) - v(vb_c))*1e3
let itails_total = 0
let ivcc = i(vmeas_a)*1e3
let ivddl = i(vmeasl_a)*1e3
* Vce and Vbc of the block's own devices (q1, q2) in the three copies: no load (a),
* the 57 tails (b), 0.5 mA more (c); the bench's load tails are printed apart (load_*)
let vce_q1 = v(xa.nc1) - v(xa.e1)
let vce_q1b = v(xb.nc1) - v(xb.e1)
let vce_q1c = v(xc.nc1) - v(xc.e1)
let vce_q2a = v(xa.nc2) - v(vb_a)
let vce_q2b = v(xb.nc2) - v(vb_b)
let vce_q2c = v(xc.nc2) - v(vb_c)
let vbc_q1a = v(vb_a) - v(xa.nc1)
let vbc_q1b = v(vb_b) - v(xb.nc1)
let vbc_q1c = v(vb_c) - v(xc.nc1)
let vbc_q2a = v(iref_a) - v(xa.nc2)
let vbc_q2b = v(iref_b) - v(xb.nc2)
let vbc_q2c = v(iref_c) - v(xc.nc2)
let vce_tail = v(ctq) - v(et)
let vce_l1 = v(cl1) - v(el1)
let vbc_l1 = v(vb_b) - v(cl1)
let vce_max = vce_q1
let vce_min = vce_q1
foreach nm vce_q1b vce_q1c vce_q2a vce_q2b vce_q2c
  if $nm > vce_max
    let vce_max = $nm
  end
  if $nm < vce_min
    let vce_min = $nm
  end
end
let vbc_max = vbc_q1a
foreach nm vbc_q1b vbc_q1c vbc_q2a vbc_q2b vbc_q2c
  if $nm > vbc_max
    let vbc_max = $nm
  end
end
let vce_q2_max = vce_q2a
let vce_q2_min = vce_q2a
foreach nm vce_q2b vce_q2c
  if $nm > vce_q2_max
    let vce_q2_max = $nm
  end
  if $nm < vce_q2_min
    let vce_q2_min = $nm
  end
end
* headroom of the reference source: vcc - v(iref), the least of the three copies
let hr = v(vcc) - v(iref_a)
if v(vcc) - v(iref_b) < hr
  let hr = v(vcc) - v(iref_b)
end
if v(vcc) - v(iref_c) < hr
  let hr = v(vcc) - v(iref_c)
end
let viref = v(iref_a)
let itl = 57*(v(vcc) - v(cl1))/1.2e3*1e3
echo "vb_v = $&vbv"
echo "vcm_v = $&vcmv"
echo "vcc_minus_vcm_v = $&vcm_below"
echo "iref_node_v = $&viref"
echo "iref_headroom_v = $&hr"
echo "itail_ref_ma = $&itail"
echo "tails_load_ma = $&itl"
echo "vb_droop_tails_mv = $&droop_tails"
echo "vb_droop_500u_mv = $&droop_500u"
echo "ivcc_ma = $&ivcc"
echo "ivddl_ma = $&ivddl"
echo "vce_q1_v = $&vce_q1"
echo "vce_q2_max_v = $&vce_q2_max"
echo "vce_q2_min_v = $&vce_q2_min"
echo "vce_max_v = $&vce_max"
echo "vce_min_v = $&vce_min"
echo "vbc_max_v = $&vbc_max"
echo "load_tail_vce_v = $&vce_l1"
echo "load_tail_vbc_v = $&vbc_l1"
* impedance of vcm and vb (copy a), 1 A ac current into each node in turn
alter iac_vcm ac = 1
ac dec 10 1e6 1e10
meas ac zvcm_10m find vm(vcm_a) at=10e6
meas ac zvcm_100m find vm(vcm_a) at=100e6
meas ac zvcm_1g find vm(vcm_a) at=1e9
if zvcm_10m > 0
  echo "zvcm_10meg_ohm = $&zvcm_10m"
  echo "zvcm_100meg_ohm = $&zvcm_100m"
  echo "zvcm_1g_ohm = $&zvcm_1g"
else
  echo "zvcm_10meg_ohm = failed"
end
alter iac_vcm ac = 0
alter iac_vb ac = 1
ac dec 20 1e4 1e10
meas ac zvb_dc find vm(vb_a) at=1e4
meas ac zvb_10m find vm(vb_a) at=10e6
meas ac zvb_pk max vm(vb_a) from=1e4 to=1e10
if zvb_10m > 0
  echo "zvb_lf_ohm = $&zvb_dc"
  echo "zvb_10meg_ohm = $&zvb_10m"
  echo "zvb_peak_ohm = $&zvb_pk"
else
  echo "zvb_10meg_ohm = failed"
end
alter iac_vb ac = 0
* 0 -> 0.5 mA load step on vb (copy a) at 200 ns, back at 1.2 us
tran 1n 2.4u
meas tran vb0 find v(vb_a) at=190n
meas tran vbmin min v(vb_a) from=200n to=1.2u
meas tran vb1 find v(vb_a) at=1.19u
meas tran vbmax max v(vb_a) from=1.2u to=2.4u
let stepdip = (vb0 - vbmin)*1e3
let stepdc = (vb0 - vb1)*1e3
let stepov = (vbmax - vb0)*1e3
echo "vb_step_dip_mv = $&stepdip"
echo "vb_step_final_mv = $&stepdc"
echo "vb_release_peak_mv = $&stepov"
destroy all
* the knee: first the Vbe for 1 mA at Vce = 1 V, then Vce from 0 to 1.25 V
let vbe1m = -1
dc vbk 0.6 1.1 0.0005
let ick = -i(vck)
meas dc vbe1m when ick=1e-3
if vbe1m < 0
  echo "ERROR: no 1 mA point for the knee device"
  quit 1
end
alter vbk dc = $&vbe1m
dc vck 0 1.25 0.005
let ick = -i(vck)
let vcek = v(ck)
let ia = -1
let ib = -1
meas dc ia find ick at=0.8
meas dc ib find ick at=1.2
if ia < 0 or ib < 0
  echo "ERROR: knee line not measured"
  quit 1
end
let rk = ick/(ia + (vcek - 0.8)*(ib - ia)/0.4)
let vkn = -1
meas dc vkn when rk=0.99 rise=1
if vkn < 0
  echo "ERROR: knee not found"
  quit 1
end
let kbc = vbe1m - vkn
echo "npn_vbe_1ma_v = $&vbe1m"
echo "npn_knee_vce_v = $&vkn"
echo "npn_knee_vbc_v = $&kbc"
.endc
.end
