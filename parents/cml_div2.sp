* cml_div2: divide-by-two of two cml_latch_r in a loop, I/Q outputs at half the clock rate
*
* Ports: ck_p ck_n i_p i_n q_p q_n rst_n vb vcc vss (CML level A; rst_n CMOS, active low)
* xm (master) is transparent while ck_p > ck_n and drives i; xs (slave) is transparent while
* ck_p < ck_n, samples i and drives q; q is fed back crossed (q_n to d_p) into the master, so
* the loop inverts once per clock period and i, q toggle at f(ck)/2.
* Phase: i changes a latch delay after each rising edge of ck (ck_p going above ck_n), q a latch
* delay after each falling edge: q lags i by a quarter of the output period (half a clock
* period).
* Reset: while rst_n is low both latches are forced to 1 (i_p and q_p high), a state of the
* count (i, q) = 11 -> 01 -> 00 -> 10 -> 11, so the operating point is unique with the clock
* running or stopped. After rst_n rises the divider counts on from 11; which clock edge is the
* first it takes depends on when the reset releases, so the output phase against the clock is
* either of two (the deserialiser gives the same bit order from either: its notes).
* Current: two latches, 1.5 mA at tt, plus the reset shifters (about 60 uA in run).
* Wire loads: the loop nets are local (a few um) and carry 3 fF estimates each.
.subckt cml_div2 ck_p ck_n i_p i_n q_p q_n rst_n vb vcc vss
xm q_n q_p ck_p ck_n i_p i_n rst_n vb vcc vss cml_latch_r
xs i_p i_n ck_n ck_p q_p q_n rst_n vb vcc vss cml_latch_r
* estimated wire loads (local loop nets)
cw_i_p i_p vss 3f
cw_i_n i_n vss 3f
cw_q_p q_p vss 3f
cw_q_n q_n vss 3f
.ends cml_div2
