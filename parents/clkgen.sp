* clkgen: the CML clock dividers and their clock buffers (parent; leaf blocks only).
*
* Ports: ck_p ck_n (5 GHz, level A, from rx_slice's ck5q clock buffer), c25i_p c25i_n c25q_p c25q_n
*   (2.5 GHz I and Q, buffered), c125i_p c125i_n (1.25 GHz I, unbuffered: nothing in the slice
*   loads it but its wire), c125q_p c125q_n (1.25 GHz Q, buffered), rst_n (CMOS, active low),
*   vb vcc vss.
* ck -> xdiv1 (cml_div2) -> d25i, d25q; d25i -> xdiv2 (cml_div2) -> c125i, d125q. Each divider output
* that drives the deserialiser goes through its own clkbuf: d25i -> xb25i -> c25i (the even 1:2 and
* the error path's first flip-flop, seven latch clock inputs), d25q -> xb25q -> c25q (the odd 1:2,
* five), d125q -> xb125q -> c125q (the four second-level 1:2, the error path's second flip-flop
* and the CMOS clock's converter: 22 latch clock inputs and a cml2cmos). The second divider is
* clocked by the raw d25i (its two latches and xb25i's pair sit on a short local net), so the
* buffers' delay does not add up along the chain.
* Reset: rst_n low forces both dividers to i = q = 1 (cml_latch_r); the outputs then stand still
* (c25i, c25q, c125i, c125q all high on their _p side), which gives the deserialiser static clocks
* at its DC operating point. After rst_n rises each divider starts from 11 at its first clock edge
* (the divider's notes).
* Phases: c25i changes a latch delay plus a buffer delay after each rising edge of ck, c25q after
* each falling edge; c125q a quarter of the 1.25 GHz period after c125i.
* Current (tt): two dividers 3.0 mA, three clock buffers 3.0 mA.
* Wire loads (estimates): 5 fF on each leg of the local nets d25i, d25q, d125q (divider to its
* buffer, a few tens of um); the outputs carry theirs in rx_slice.
.subckt clkgen ck_p ck_n c25i_p c25i_n c25q_p c25q_n c125i_p c125i_n c125q_p c125q_n rst_n vb vcc vss
xdiv1 ck_p ck_n d25i_p d25i_n d25q_p d25q_n rst_n vb vcc vss cml_div2
xdiv2 d25i_p d25i_n c125i_p c125i_n d125q_p d125q_n rst_n vb vcc vss cml_div2
xb25i d25i_p d25i_n c25i_p c25i_n vb vcc vss clkbuf
xb25q d25q_p d25q_n c25q_p c25q_n vb vcc vss clkbuf
xb125q d125q_p d125q_n c125q_p c125q_n vb vcc vss clkbuf
* estimated wire loads (local nets, divider to buffer)
cw_d25i_p d25i_p vss 5f
cw_d25i_n d25i_n vss 5f
cw_d25q_p d25q_p vss 5f
cw_d25q_n d25q_n vss 5f
cw_d125q_p d125q_p vss 5f
cw_d125q_n d125q_n vss 5f
.ends clkgen
