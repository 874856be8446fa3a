* cmos_div4: divide the 1.25 GHz CMOS clock by 2 and by 4, with a reset synchroniser
*
* Ports: ck (1.25 GHz CMOS clock from cml2cmos), rst_n (active low, CMOS level),
*        ck2 = ck/2 (625 MHz), ck4 = ck/4 (312.5 MHz, the word clock ckw), vddl vss.
*
* Topology (kit standard cells only, all on vddl)
*  - ck enters one sg13g2_inv_1 (the only load on the ck net) and a second sg13g2_inv_1; cki (ck
*    in phase) clocks every flop, so everything here acts on the RISING edge of ck.
*  - Reset synchroniser: two sg13g2_dfrbpq_1 (sync1, sync2) with RESET_B = rst_n and D = vddl.
*    rst_n low clears them at once, and sync2's Q (rsync) clears the counter: ASSERTION IS
*    ASYNCHRONOUS (ck2 and ck4 go low about 0.65 ns after rst_n falls at tt, with or without ck:
*    two flops' reset-to-Q in series plus the output buffer).
*    RELEASE IS SYNCHRONOUS: rsync rises just after the second rising edge of ck that follows
*    rst_n's rise, so the counter leaves reset a clock-to-Q after a ck edge (no recovery race),
*    and ck2 first rises at the THIRD rising edge of ck after rst_n rises (rst_n must rise at
*    least about 0.1 ns before a ck edge for that edge to count; otherwise one edge later).
*  - Two-bit synchronous counter: fa (sg13g2_dfrbp_1) toggles on every rising ck edge
*    (D = its own Q_N): ck2. fb (sg13g2_dfrbp_1) takes D = ck4 xor ck2 (sg13g2_xor2_1): ck4.
*    Both change a clock-to-Q after the same rising ck edge; the count runs
*    (ck2, ck4) = 00, 10, 01, 11, so ck4 rises together with a falling edge of ck2, at every
*    fourth rising edge of ck, and falls two ck periods later.
*  - Outputs: ck2 through sg13g2_buf_2, ck4 through sg13g2_buf_4 (ck4 drives nine cmos_demux4
*    ck4 inputs, each the first of that block's two hand-drawn lv inverters, nmos 0.84/0.13 um and
*    pmos 1.68/0.13 um, the logic's word-clock input and the wire between them; the block bench
*    stands in a sg13g2_buf_1 for each of the nine).
* Delays (tt, bench loads): rising ck (vddl/2) to ck2 rise/fall 0.44/0.41 ns, to ck4 rise/fall
*   0.48/0.43 ns. Current (tt): 0.24 mA from vddl at 1.25 GHz with the bench loads.
.subckt cmos_div4 ck rst_n ck2 ck4 vddl vss
* clock input and in-phase clock for the flops
xib1 ckb ck vddl vss sg13g2_inv_1
xib2 cki ckb vddl vss sg13g2_inv_1
* reset synchroniser: asynchronous assertion, release on the second rising ck edge
xs1 s1 cki vddl rst_n vddl vss sg13g2_dfrbpq_1
xs2 rsync cki s1 rst_n vddl vss sg13g2_dfrbpq_1
* two-bit counter
xfa qa qa_n cki qa_n rsync vddl vss sg13g2_dfrbp_1
xfb qb qb_n cki db rsync vddl vss sg13g2_dfrbp_1
xx db qb qa vddl vss sg13g2_xor2_1
* output buffers
xo2 ck2 qa vddl vss sg13g2_buf_2
xo4 ck4 qb vddl vss sg13g2_buf_4
.ends cmos_div4
