frontend bench: differential return loss of rx_term with ctle1's input (schematic)
* Pads: rx_term (200 fF pad, diodevdd_2kv and diodevss_2kv, 2 x 50 ohm rppd to vcm) and
*   ctle1's input, ctle1 loaded by ctle2 -> ugbuf -> the summers' inputs (as in the ctle bench).
* Port: 100 ohm differential source (50 ohm each leg) of 1 V differential EMF, common mode at vcm:
*   Sdd11 = (Zd - 100)/(Zd + 100) = 2 * v(pads, differential) - 1.
* Swept 10 MHz to 5 GHz at the codes of least, middle and most boost (0/0, 37/37, 63/63);
*   sdd11_max_db is the worst over frequency and the three codes.
* Models and standard cells: signoff's header and netlist (they replace a deck's own .lib and .include
* lines); a stand-alone run includes the corner's .lib lines from $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models
* and $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice first.
.param vdd=2.5
.param vddl=1.2
.include ../blocks/ctle1.sp
.include ../blocks/ctle2.sp
.include ../blocks/ugbuf.sp
.include ../blocks/bias.sp
.include ../blocks/rx_term.sp
* supplies: one vcc source per block to read its current
vcc vcc 0 {vdd}
vcc1 vcc1 0 {vdd}
vcc2 vcc2 0 {vdd}
vcc3 vcc3 0 {vdd}
vddl vddl 0 {vddl}
* bias block from its 100 uA reference
iref vcc iref 100u
xbias iref vb vcm vcc vddl 0 bias
* pads and termination
xterm in_p in_n vcm vcc 0 rx_term
* source: 100 ohm differential, common mode at vcm
ecmi cmi 0 vcm 0 1
vdp sip cmi dc 0 ac 0.5
edn sin cmi sip cmi -1
rip sip in_p 50
rin sin in_n 50
* codes (set by the control section), each through 1 kohm to its gate
vc1r0 c1r0s 0 0
vc1r1 c1r1s 0 0
vc1r2 c1r2s 0 0
vc1c0 c1c0s 0 0
vc1c1 c1c1s 0 0
vc1c2 c1c2s 0 0
vc2r0 c2r0s 0 0
vc2r1 c2r1s 0 0
vc2r2 c2r2s 0 0
vc2c0 c2c0s 0 0
vc2c1 c2c1s 0 0
vc2c2 c2c2s 0 0
rc1r0 c1r0s c1r0 1k
rc1r1 c1r1s c1r1 1k
rc1r2 c1r2s c1r2 1k
rc1c0 c1c0s c1c0 1k
rc1c1 c1c1s c1c1 1k
rc1c2 c1c2s c1c2 1k
rc2r0 c2r0s c2r0 1k
rc2r1 c2r1s c2r1 1k
rc2r2 c2r2s c2r2 1k
rc2c0 c2c0s c2c0 1k
rc2c1 c2c1s c2c1 1k
rc2c2 c2c2s c2c2 1k
xc1 in_p in_n m_p m_n c1r0 c1r1 c1r2 c1c0 c1c1 c1c2 vb vcc1 vddl 0 ctle1
xc2 m_p m_n n_p n_n c2r0 c2r1 c2r2 c2c0 c2c1 c2c2 vb vcc2 vddl 0 ctle2
xbuf n_p n_n o_p o_n vb vcc3 0 ugbuf
* os_dac stand-in at mid code
ios_p o_p 0 150u
ios_n o_n 0 150u
cos_p o_p 0 10f
cos_n o_n 0 10f
* two dfe_sum main-pair inputs (npn13G2 bases) with 10 fF of wire each
xla1 dca1 o_p lea1 0 npn13G2 Nx=1
xla2 dca2 o_n lea2 0 npn13G2 Nx=1
rlaa vcc dca1 200
rlab vcc dca2 200
rdega lea1 lea2 200
xlsa1 lea1 vb lsa1 0 npn13G2 Nx=1
xlsa2 lea2 vb lsa2 0 npn13G2 Nx=1
rsa1 lsa1 0 160
rsa2 lsa2 0 160
cwa_p o_p 0 10f
cwa_n o_n 0 10f
xlb1 dcb1 o_p leb1 0 npn13G2 Nx=1
xlb2 dcb2 o_n leb2 0 npn13G2 Nx=1
rlba vcc dcb1 200
rlbb vcc dcb2 200
rdegb leb1 leb2 200
xlsb1 leb1 vb lsb1 0 npn13G2 Nx=1
xlsb2 leb2 vb lsb2 0 npn13G2 Nx=1
rsb1 lsb1 0 160
rsb2 lsb2 0 160
cwb_p o_p 0 10f
cwb_n o_n 0 10f
.control
op
let vlx = v(vddl)
set vlv = $&vlx
destroy all
setplot const
let vl = $vlv
let worst = -1000
let ic = 0
while ic < 3
  if ic = 0
    let ca = 0
    set tag = min
  end
  if ic = 1
    let ca = 37
    set tag = mid
  end
  if ic = 2
    let ca = 63
    set tag = max
  end
  let k = 0
  foreach nm r0 r1 r2 c0 c1 c2
    let b1 = floor(ca/2^k) - 2*floor(ca/2^(k+1))
    let v1 = b1*vl
    alter vc1$nm = $&v1
    alter vc2$nm = $&v1
    let k = k + 1
  end
  ac dec 50 1e7 5e9
  let s11 = db(2*(v(in_p)-v(in_n)) - 1)
  let w = vecmax(s11)
  let npt = length(s11)
  set wv = $&w
  set nv = $&npt
  destroy all
  setplot const
  let w = $wv
  if $nv < 100
    echo "ERROR: return-loss sweep incomplete at code $tag"
    quit 1
  end
  echo "sdd11_max_db_$tag = $&w"
  if w > worst
    let worst = w
  end
  let ic = ic + 1
end
echo "sdd11_max_db = $&worst"
.endc
.end
