* cml_div2: divide-by-two of two cml_latch in a loop, I/Q outputs at half the clock rate
*
* Ports: ck_p ck_n i_p i_n q_p q_n vb vcc vss (all CML level A)
* xm (master) is transparent while ck_p > ck_n and drives i; xs (slave) is transparent while
* ck_p < ck_n, samples i and drives q; q is fed back crossed (q_n to d_p) into the master, so
* the loop inverts once per clock period and i, q toggle at f(ck)/2.
* Phase: i changes a latch delay after each rising edge of ck (ck_p going above ck_n), q a latch
* delay after each falling edge: q lags i by a quarter of the output period (half a clock
* period). No reset: it starts in either state (i and q may both be inverted).
* Current: two latches, 1.5 mA at tt.
.subckt cml_div2 ck_p ck_n i_p i_n q_p q_n vb vcc vss
xm q_n q_p ck_p ck_n i_p i_n vb vcc vss cml_latch
xs i_p i_n ck_n ck_p q_p q_n vb vcc vss cml_latch
.ends cml_div2
