* rx_term: pad, ESD and 100 ohm differential on-die termination of the ilinkctlerx input.
*
* Ports: pad_p pad_n vcm vcc vss
* Topology, per leg: cpad (200 fF to vss), diodevdd_2kv (pad to vcc) and diodevss_2kv (vss to
* pad) from the kit's ESD library, and a 50 ohm rppd resistor from the pad to vcm. A MIM
* capacitor (52 x 52 um, about 4 pF) from vcm to vss makes vcm an AC ground for the
* termination's common mode beside the bias block's own decoupling; for the differential
* signal vcm is a virtual ground.
* Pad capacitance: the kit's bondpad model is an empty placeholder, so the pad's 200 fF is the
* explicit capacitor cpad_p / cpad_n here (an estimate of the pad, not a kit device).
* Bias: no current of its own; DC level of the pads = vcm (vcc - 0.35 V, from bias).
* Swing: the 800 mVppd transmitter, after the channel, gives at most +-0.2 V per pad around
* vcm, which keeps both ESD diodes reverse biased (pad 0.15 V or more below vcc).
* Sizes:
*   rterm: rppd, chosen over rsil for its corner spread (+-10 % against +-14 %) and its
*   temperature coefficient (170 ppm/K against 3100 ppm/K), the terms that set the
*   termination's part of the return loss. w = 20 um for current and a small head share;
*   l = 3.58 um gives 50.0 ohm at tt including both heads (kit fit at w = 20 um:
*   R = 3.5 + 12.99 * l[um] ohm). Its own capacitance is about 7 fF.
*   ESD: the 2 kV diodes, about 30 fF each at the pad's reverse bias.
.subckt rx_term pad_p pad_n vcm vcc vss
* rterm = 50 ohm, rppd w = 20 um: l = (50 - 3.5)/12.99 um
.param l_rterm = 3.58u
* cvcm = 4 pF: s = sqrt(4 pF / 1.5 fF/um2) = 51.6 um, drawn 52 um (4.06 pF)
.param s_cvcm = 52u
cpad_p pad_p vss 200f
cpad_n pad_n vss 200f
xesdp_vdd vcc pad_p vss diodevdd_2kv
xesdp_vss vcc pad_p vss diodevss_2kv
xesdn_vdd vcc pad_n vss diodevdd_2kv
xesdn_vss vcc pad_n vss diodevss_2kv
xrterm_p pad_p vcm vss rppd w=20u l={l_rterm}
xrterm_n pad_n vcm vss rppd w=20u l={l_rterm}
xcvcm vcm vss cap_cmim w={s_cvcm} l={s_cvcm}
.ends rx_term
