* cml_demux2: CML 1:2 demultiplexer with aligned outputs (parent; cml_latch only).
*
* Ports: d_p d_n ck_p ck_n a_p a_n b_p b_n vb vcc vss (all CML level A).
* A cml_latch is transparent while its ck_p is above its ck_n.
*   a: master (transparent while ck is low) and slave (while ck is high): a takes the bit present
*      at each rising edge of ck (ck_p going above ck_n).
*   b: master (transparent while ck is high) and slave (while ck is low) take the bit present at
*      each falling edge; a third latch (transparent while ck is high) moves it on at the next
*      rising edge, so a and b change together, one latch delay after each rising edge.
* After a rising edge, b holds the bit sampled at the falling edge before it and a the bit at that
* rising edge: b is the EARLIER bit of the pair, by half a clock period.
* Both outputs are held for one whole clock period: the next stage samples them anywhere in it.
* DC: with the clock standing still, the latches that hold (two or three of the five, by the
*   clock's level) are bistable; a deck that needs one operating point gives them a .nodeset (the
*   deserialiser's notes list the lane's).
* Current: five latches (see cml_latch).
* Wire loads (estimates): 3 fF on each leg of the three local nets between latches.
.subckt cml_demux2 d_p d_n ck_p ck_n a_p a_n b_p b_n vb vcc vss
xam d_p d_n ck_n ck_p am_p am_n vb vcc vss cml_latch
xas am_p am_n ck_p ck_n a_p a_n vb vcc vss cml_latch
xbm d_p d_n ck_p ck_n bm_p bm_n vb vcc vss cml_latch
xbs bm_p bm_n ck_n ck_p bs_p bs_n vb vcc vss cml_latch
xbr bs_p bs_n ck_p ck_n b_p b_n vb vcc vss cml_latch
* estimated wire loads (local nets)
cw_am_p am_p vss 3f
cw_am_n am_n vss 3f
cw_bm_p bm_p vss 3f
cw_bm_n bm_n vss 3f
cw_bs_p bs_p vss 3f
cw_bs_n bs_n vss 3f
.ends cml_demux2
