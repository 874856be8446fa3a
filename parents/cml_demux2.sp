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
* Parameters: itail, ifol, vsw, passed to its five latches (cml_latch's; the defaults are the
*   latch's full-speed setting). deser sets its second stage (2.5 Gb/s data on 1.25 GHz) to the
*   low-current setting, itail 0.2 mA, ifol 0.1 mA, vsw 0.28 V.
* Current: five latches (see cml_latch): 3.7 mA at the full-speed setting, 2.0 mA at the
*   low-current one (tt).
* Wire loads (estimates): 3 fF on each leg of the three local nets between latches.
.subckt cml_demux2 d_p d_n ck_p ck_n a_p a_n b_p b_n vb vcc vss params: itail=0.45m ifol=0.15m vsw=0.293
xam d_p d_n ck_n ck_p am_p am_n vb vcc vss cml_latch itail={itail} ifol={ifol} vsw={vsw}
xas am_p am_n ck_p ck_n a_p a_n vb vcc vss cml_latch itail={itail} ifol={ifol} vsw={vsw}
xbm d_p d_n ck_p ck_n bm_p bm_n vb vcc vss cml_latch itail={itail} ifol={ifol} vsw={vsw}
xbs bm_p bm_n ck_n ck_p bs_p bs_n vb vcc vss cml_latch itail={itail} ifol={ifol} vsw={vsw}
xbr bs_p bs_n ck_p ck_n b_p b_n vb vcc vss cml_latch itail={itail} ifol={ifol} vsw={vsw}
* estimated wire loads (local nets)
cw_am_p am_p vss 3f
cw_am_n am_n vss 3f
cw_bm_p bm_p vss 3f
cw_bm_n bm_n vss 3f
cw_bs_p bs_p vss 3f
cw_bs_n bs_n vss 3f
.ends cml_demux2
