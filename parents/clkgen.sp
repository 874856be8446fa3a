* clkgen: the CML clock dividers (parent; leaf blocks only).
* ck (5 GHz from the bench) -> first cml_div2 -> 2.5 GHz I and Q; 2.5 GHz I ->
* second cml_div2 -> 1.25 GHz I and Q. The dividers have no reset: each starts
* in either state, which shifts the deserialised word by whole bits only
* (every demultiplexer output is ordered by its sampling edge).
.subckt clkgen ck_p ck_n c25i_p c25i_n c25q_p c25q_n c125i_p c125i_n c125q_p c125q_n vb vcc vss
xdiv1 ck_p ck_n c25i_p c25i_n c25q_p c25q_n vb vcc vss cml_div2
xdiv2 c25i_p c25i_n c125i_p c125i_n c125q_p c125q_n vb vcc vss cml_div2
.ends clkgen
