# Blocks and parents: long analyses of design failures

The full text of the entries of docs/failures.md on the blocks and parents (device voltages, DACs, the slicers, the
DFE loop, the bias, clocks and the drawn ctle1), moved here unchanged under each entry's own heading;
docs/failures.md keeps each entry's cause, fix and run in a short note that points here. Each block's own figures
are in its note, docs/notes/<block>.md.

## Front end and bias: device voltages and headers

### ctle2: its tails at 1.415 V of Vce at ff_cold, unseen.
- **ctle2: its tails at 1.415 V of Vce at ff_cold, unseen.** ctle2 had no block bench, and the ctle bench reads
  Vce only at equal code pairs (0/0, 37/37, 63/63). The new blk_ctle2 puts ctle1 at code 0 (the largest swing
  into ctle2) and ctle2 at 0, 37, 63: the tail reached 1.415 V at codes 0 / 63 at ff_cold. Cause: each emitter
  follows its own base, and the tail's collector sat on the emitter at 1.42 V at rest. Fix: Rt = 50 ohm between
  each emitter and its tail's collector (0.1 V at 2 mA). blk_ctle2: Vce 0.63 to 1.315 V, Vbc at most 0.35 V;
  the response per code moved by at most 0.006 dB at DC and 0.063 dB at 5 GHz over 64 codes and four corners.
  The ctle bench still reads ctle2's tails as v(ep) - v(et1), which now holds Rt's drop (1.397 V at ff_cold,
  no device's Vce): its tail lines need v(xc2.tp) and v(xc2.tn). `signoff sim signoff/ilinkctlerx.toml ctle
  --corner tt,ss_hot,ss_cold,ff_cold -j 1` on the same tree: boost 1.04 to 1.33 dB least, 17.33 to 19.64 dB most
  (rows met); frontend at ss_hot -13.10 dB (row met).

## Logic: CTLE codes from a one-dimensional ladder of boost

### Clocks driven straight from the bench, no wire loads on the slicer outputs, latch outputs and clocks.
- **Clocks driven straight from the bench, no wire loads on the slicer outputs, latch outputs and clocks.**
  The design review of the first lane found the bench's 25 ohm clock sources driving the three slicers and
  the first divider directly, the divider outputs driving up to 21 latch clock inputs and a converter, and
  no estimated wire load on the slicer outputs, the latch outputs or the five clock nets. Cause: the
  parents had no clock buffers and no cw_ capacitors. Fix: a CML clock buffer leaf, clkbuf (one pair, 1 mA,
  300 ohm loads, level A in and out); rx_slice puts one on ck5i (to the slicers) and one on ck5q (to
  clkgen), clkgen one on each divider output that drives the deserialiser (c25i, c25q, c125q); cw_
  capacitors (estimates) on every net between blocks in cml_div2, cml_demux2, clkgen, deser and rx_slice.
  ck5q now enters clkgen without the inversion: with the buffers' delay the inverted clock would have
  put the 2.5 GHz edges about 30 ps before the end of the slicers' bits (the non-inverted one puts them
  about 30 ps before their middle). Shown by `signoff sim benches/blocks.toml blk_clkbuf --corner
  tt,ss_hot,ss_cold,ff_cold -j 1` (uncommitted tree on top of c8d8db9): 7 to 11 ps into three slicers at
  5 GHz, 19 to 29 ps into twenty latch clock inputs at 1.25 GHz, duty 49.9 to 50.0 % (docs/notes/clkbuf.md).

### The lane had no DC operating point.
- **The lane had no DC operating point.** The review found 41 regenerative latches with three solutions
  each, C2MOS slave nodes tri-stated while the clock stands still, and the dividers with no reset; the
  lane ran from uic with ramped supplies. Fix: the dividers are made of cml_latch_r, a cml_latch with a
  reset branch (a cascoded npn13G2 that takes the tail into q_n while rst_n is low) and its own level
  shifter from the CMOS rst_n (a resistor divider of vcc switched by an hv NMOS); cml_div2, clkgen and
  rx_slice carry rst_n; cmos_demux4 got rst_n and eight NMOS that clear its slave nodes while rst_n is low
  (the clocks stand still during the reset, ck = 0 and ck4 = 0, so those are the undriven nodes); the
  latches of the 1:2 tree that hold while the clocks stand still get .nodeset lines in the deck. Shown by
  `signoff sim benches/blocks.toml blk_cml_latch --corner tt,ss_hot,ss_cold,ff_cold -j 1` (uncommitted
  tree on top of c8d8db9): the reset operating point found at the four corners with every divider output
  forced to +0.24 .. +0.29 V, and the dividers running after the release. Not met: an operating point of
  clkgen with the whole deser. Scratch op runs at tt (decks in the run folder): clkgen alone, clkgen with
  the CML 1:2 tree and error path, and with the ten cml2cmos added, converge (gmin stepping); the three
  CMOS blocks alone from ideal CML sources converge; the CML part together with cmos_div4 or with the nine
  cmos_demux4 does not (dynamic and true gmin stepping and source stepping fail, the transient-op
  fallback did not finish within 100 to 150 s), the same with gmin = 1e-10, itl1 = 1000, KLU, rshunt =
  1e10, noopiter, and with the npn13G2's self-heating switched off in a copy. Also seen: the .nodeset
  lines had no effect on a single cml_demux2's operating point (it found the balanced solution of its
  holding latches with or without them). Cause not found; open.

### The tap pair saturated at full tap, so the tap range could not be used.
- **The tap pair saturated at full tap, so the tap range could not be used.** Seen (a design review of
  the first lane): at the lane's tap code 8 itap sat at 1.7 V and the tap_dac's sinks saw 1.44 to 1.76 V
  of Vce; at full tap at ss_hot the tap pair's on device had Vce 0.26 V and its base-collector junction
  forward by 0.61 V, and the main pair saturated too. Cause: the feedback came from the slicer at level A
  (its high level is vcc) straight onto the tap pair's bases, while the summer's output, the tap device's
  collector, goes down to vcc - 0.65 V at full tap and full signal. Fix: dfe_sum drives the tap bases from
  an emitter follower and a divider to vcc (the base at vcc - Vbe/2: a whole Vbe would put the off tap
  device above 1.4 V of Vce at ff_cold and leave the tap_dac no headroom at ss_cold), and tap_dac is an
  lv NMOS DAC under an npn13G2 cascode. Run: `taskset -c 1 signoff sim benches/blocks.toml blk_tap_dac
  --corner tt,ss_hot,ss_cold,ff_cold -j 1` (vce/vbc figures over all codes), uncommitted tree on top of
  c8d8db9, schematic.

### A major-carry step of the tap code glitched 31 LSB.
- **A major-carry step of the tap code glitched 31 LSB.** Seen (the same review): tap changes during
  data (SS-LMS), and the HBT sink DAC switched at its bases glitched 31 LSB at 31 -> 32 (about 150 mV at
  the summer); its 1.5 uA sinks were where ngspice's time steps collapsed. Cause: binary sinks that turn
  on and off at slightly different instants, nothing to smooth the sum. Fix: tap_dac redrawn as a steered
  lv NMOS binary DAC at 1/12 scale into a diode with 0.5 pF, mirrored x12 (a two-pole low-pass copy) into
  one output NMOS under one npn13G2 cascode. On the way: switching the cells off (no dump) left 5.2 to
  5.8 LSB at 31 <-> 32 (the off cells' drains collapsed and drew charge from the filter node on turn-on);
  cells sized by width gave a 42 uA LSB and a DNL of 9 (narrow-width effect; unit devices with m = 2^k
  fixed it); one 1 um switch for every bit cost bit 5 3 % and a non-monotonic step (4 um fixed it). Run:
  the blk_tap_dac command above (glitch_carry_max_lsb, monotonic), uncommitted tree on top of c8d8db9.

## Offset, trim and level DACs (design review of the first lane)

### A major-carry step of os_dac and trim_dac glitched 56 to 130 LSB; the DACs' smallest HBT sinks stalled ngspice.
- **A major-carry step of os_dac and trim_dac glitched 56 to 130 LSB; the DACs' smallest HBT sinks stalled ngspice.**
  Seen by the review in the old block benches (glitch_mid_lsb 55.6 to 130 on os_dac, 59.9 to 127.6 on
  trim_dac, 16 to 33 on lvl_dac, at commit 5e9ae8e) and in the lane, whose time steps collapsed on os_dac's
  1.5 uA LSB sink. Cause: every bit switched its own HBT sink's base, from a driver sized to the bit, so the
  bits turned at different instants and the full binary weight swapped at the carry; the lowest bits were
  single HBTs at 1 to 5 uA. Fix: an lv NMOS current-steering DAC under one npn13G2 cascode per side, the
  upper three bits thermometer-decoded into seven identical elements, every element with the same switch
  pair and driver, each switch gate on a 0.65 ns divider edge (vddl/3 to vddl). Shown by
  `signoff sim benches/blocks.toml blk_lvl_dac --corner tt,ss_hot,ss_cold,ff_cold -j 1` (and blk_os_dac,
  blk_trim_dac the same), uncommitted tree on top of c8d8db9: worst one-LSB step glitch 0.88 to 1.09 LSB
  (lvl_dac), 0.66 to 1.10 LSB (trim_dac) at tt, ss_cold and ff_cold, 2.79 to 3.54 LSB (os_dac) at all four corners;
  monotonic over every code.

### slicer: a sampled bit lost to the next one during the hold.
- **slicer: a sampled bit lost to the next one during the hold.** The design review of the first lane
  found the slicer's master flipping to the following (opposite) 10 Gb/s bit half-way through its
  hold: with +-0.3 V at the input (the summer's own range) 13 of 13 decisions came out as the next
  bit at tt, ss_hot and ff_cold; at +-0.25 V 7 of 13 failed at ss_hot with +60 uA of trim; the error
  slicer (trim_dac and lvl_dac on it_p/it_n) failed 7 of 13 at +-0.2 V with its level at +70 mV.
  Cause: the master's always-on input pair (0.9 mA) and the trim and level currents (up to 0.36 mA,
  sunk from the master's own nodes) pulled against a 1.3 mA hold pair, whose held difference is
  capped near 0.3 V by its own base-collector junction. A first fix with only a larger hold tail
  (2.1 mA, 95 ohm, trim still in the master) still lost the held state at tt against the input
  alone, and a DC hold test put the hold pair's usable strength at about 0.3 of its tail at ss_hot.
  Fix: a limiting stage ahead of the master. The trim and level now sink from the outputs of an
  always-on degenerated preamplifier (0.9 mA, 292 ohm a side, 200 ohm loads; it_p/it_n are those
  nodes, the 0 V ammeters are gone), which keeps the threshold per uA (0.38 mV/uA at tt, +-115 mV
  for +-300 uA); the master's input pair is undegenerated with a 0.25 mA tail, so nothing can pull
  more than 0.25 mA against the 2.0 mA hold tail (Nx=2 hold pair, 124 ohm loads). Shown by
  `signoff sim benches/blocks.toml blk_slicer --corner tt,ss_hot,ss_cold,ff_cold -j 1` on the
  uncommitted tree on top of c8d8db9 (the bench drives the half-rate pattern 1 0 0 1 at +-0.35 V
  with trim_dac's full scale on either side and the error slicer's full level plus trim on either
  side): 0 wrong of 13 decisions in every case at all four corners, also at +-10 mV; clock-to-q at
  10 mV 39.6 ps and the DFE loop 68 ps at ss_hot (the slicer's notes). Cost: 4.4 mA at tt from vcc
  instead of 3.4 mA. Left: the clocked stacks' tails reach 0.59 V of forward Vbc at ss_cold at the
  clock's crossing (the switching devices 0.30 V).

### slicer bench: a starved bias reference, a stalled DC sweep and a thermal offset.
- **slicer bench: a starved bias reference, a stalled DC sweep and a thermal offset.** Met while
  redesigning the slicer: the diode reference for vb, unbuffered, lost a third of its 100 uA to nine
  slicers' base currents (vb 0.994 V instead of 1.03 V at tt); a nested DC sweep of the whole deck
  stalled in gmin stepping at ss_hot for over 9 minutes; the thresholds read on a slow 0.6 V
  triangle in the transient carried 8 mV of self-heating history as offset at tt (a DC sweep gave
  0.004 mV); and six tracking slicers on one 300 ohm source shifted each other's inputs by their
  base currents. Fix: a buffered reference; thresholds from short triangles about each threshold,
  from an operating point near it (within 1 mV of a DC sweep at +300 uA at tt, 0.01 mV at zero trim
  at every corner); each tracking slicer on its own legs. Same run as the entry above.

## DFE loop, odd slicer -> even summer at ss_hot: "not closed" was a slicer decision after a 16 ns run of one bit
- Seen: in blk_dfe_loop at ss_hot (one transient, the even slicer toggling first, then the odd one, uncommitted
  tree on top of 5d3ea48), toggles_ok_o2e = 0. The waveforms (the bench's own deck at ss_hot with a `write` of the
  slicer, summer and feedback nodes) show that the first wrong decision was the odd slicer's, at its first 10 mV
  toggle (18.1 ns): its summer's output was -11.2 mV and settled at the sampling instant (its preamplifier's output
  -5 mV, its master -2 mV), and it resolved +1; the odd slicer had held +1 for 16 ns through the first phase.
  The even summer's settling was not the cause.
- Cause: the slicer's history-dependent offset (the earlier entry "a slicer resolved a 9 mV decision as the
  previous bit"): the npn13G2's self-heating (Nx=1: rth 11.3 kK/W, cth 0.43 pF, about 5 ns) leaves a slicer that
  held one bit for many time constants with an offset toward that bit. A 16 ns (160-bit) run is no part of the
  data; the slicer's bench does not measure this offset.
- Fix: blk_dfe_loop runs two transients, one a direction (the second with the clock's legs swapped, so the odd
  slicer samples at the even slicer's instants); in each the toggling slicer toggles on +-50 mV from 1 ns on before
  its 10 mV decisions. Run: `taskset -c 1 signoff sim benches/blocks.toml blk_dfe_loop --corner ss_hot`
  (toggles_ok_o2e = 1, margin_ps_o2e = 45.8), uncommitted tree on top of 6b1c21f. Open for the slicer: its offset
  after a long run of one bit at ss_hot.

## Offset deck (and the noise deck's operating point): no DC operating point at tt and ss_hot
- Seen: the offset deck's netlist (`signoff sim signoff/ilinkctlerx.toml offset --corner C --samples 0`, its control
  section cut to one `op`, ngspice-45 on one core, schematic, uncommitted trees on top of 6a633fd and of 302b4f0):
  dynamic gmin, true gmin and source stepping all fail at tt and ss_hot and the transient op does not end within 60 to
  90 s; at ss_cold and ff_cold the same op converges by dynamic gmin in 13.1 s and 14.5 s. Not helped: `.options
  gminsteps=50`, `gminsteps=0 srcsteps=50`, `itl1=1000`, `gmin=1e-10`, `gshunt=1e-7`, `gminfactor=100` (all fail at
  tt), `gmin=1e-11 pivrel=1e-2` (13.0 s at tt, fails at ss_hot), `.nodeset` of all six slicer outputs and of the odd
  master's mp/mn in a latched state (converges at tt in 25 s but back at the symmetric point: the nodesets are let go
  at the first large-gmin step, where no latch has gain), a transient op of 3 ns in 10 ps steps (not done in 90 s).
- Cause: the slicers' regenerative pairs. With static clocks the even and error slicers' slaves and the odd slicer's
  master hold, and each is a bistable with no defined DC state; every converged solution found sits at the symmetric
  (metastable) point of all three, which the gmin and source homotopies reach only through the pitchfork where each
  latch's loop gain passes 1. Bisection at tt, one block back at its c8d8db9 version in the current netlist: the old
  slicer converges (12.3 s), and so, by a narrow margin, do the old dfe_sum (9.0 s), the old ctle2 (12.5 s) and the
  old front end as a whole; at ss_hot the old slicer alone does not, the four old DACs together do (15.2 s). Taking
  the slicer's two regenerative pairs out (xqh_p/n and xqk_p/n, a diagnostic copy only) makes the op converge at every
  corner: tt 7.8 s, ss_hot 12.1 s, ss_cold 7.2 s, ff_cold 10.1 s; at tt either pair out is enough (xqk out 7.4 s, xqh
  out 13.1 s), at ss_hot xqk out alone is not, xqh out is (14.8 s), and both pairs out of the odd slicer alone are
  not. A mismatch sample does not break the tie: tt_sample_1 converges (12.6 s), tt_sample_2 does not (`--samples 2`).
  No DC-floating node was found to be the cause: a 10 Mohm keep-alive on tap_dac's pf or ce (its chain is without
  current at code 0) did not help, nor did 500 kohm from each slicer's tail nodes eh, ek and es to vss (off in one
  clock phase or the other), tt and ss_hot; the HICUM "temperature limiting function received NaN" message comes in
  converged and failed runs alike. m = v(ite_p) - v(ite_n) is the same with and without the regenerative pairs (67.022
  and 67.024 uV at tt), so the figure does not depend on which state the latches take.
- Fix: none found within a block's DC path or the deck's options and nodeset lines. An op from a full nodeset of a
  converged solution (all 1483 nodes, written by a scratch script) is plain Newton in 7.5 s at tt, but the tt values
  fail at ss_hot and take 49.6 s at ff_cold: it would need one set a corner. Open: a way for the slicer or the deck to
  give the holding latches a state at DC.

## The statistical eye without the slicer's own noise

### cml2cmos: the input pair's tail PMOS was a resistor at the slow corners.
- **cml2cmos: the input pair's tail PMOS was a resistor at the slow corners.** Seen: 0.039 V of Vsd
  at ss_cold in an op run of the block with its input balanced (24 uA instead of about 50), 0.05 V in
  the bench's transient at ss_cold and ss_hot (tail_vsd_min_v). Run: `signoff sim benches/blocks.toml
  blk_cml2cmos --corner C` at the four corners and op decks of the block (run folder), uncommitted tree
  on top of 57ba750, schematic. Cause: lp's common mode at 0.43 to 0.53 V left the pair's Vsg and the
  tail too little of vddl (1.14 V at the slow corners). Attempts: sinks 3.5:1 (Vsd 0.13 V at ss_hot,
  under the tail's 0.165 V saturation voltage; duty 42 % at ss_cold with the 1:1 mirror); mn1 1.4 um
  (duty 57.5 %). Fix: sinks 4:1 (lp at 0.20 to 0.26 V) and mn1 1.2 um: tail Vsd at least 0.21 V at
  every corner (0.22 V at ss_hot against a vdss of 0.17 V), duty 46.0 to 52.5 %, no errors; 45 uA more
  from vcc an instance at tt (0.45 mA for the slice's ten).

### dfe_sum at full tap: the main pair 0.2 V beyond its Vbc limit.
- **dfe_sum at full tap: the main pair 0.2 V beyond its Vbc limit.** Seen: the summer's new device
  check at the extremes (benches/blocks/dfe_sum.sp, a second summer at DC: input +-0.2 V x tap code 0,
  32, 63 x feedback +-1) with the tap_dac at K = 12: the main pair's internal Vbc 0.658 / 0.606 / 0.647 /
  0.713 V at code 63 (tt / ss_hot / ss_cold / ff_cold), limits 0.54 / 0.41 / 0.62 / 0.62 V (knee - 0.1 V);
  0.50 V already at code 32 at ss_hot; the off tap device's Vce 1.415 V at ff_cold. Run: `signoff sim
  benches/blocks.toml blk_dfe_sum --corner C` at the four corners, uncommitted tree on top of 57ba750,
  schematic. Cause: the conducting main device has its base at the input's top (vcc - 0.15 V) and its
  collector at vcc - RL * (1.74 mA + itap); with no tap it is already at 0.34 to 0.39 V, and h1 adds
  about 1.2 V per V. A first bench version ran its DC sweeps after the transient and read a false
  solution (40 mA from the summer's supply): the sweeps now run right after the first operating point.
  Fix: the tap range, tap_dac K 12 -> 2 (h1 at code 63 0.31 V -> 53 mV at tt, 45 mV at ss_hot), its
  cascode Nx=4 -> 1: Vbc at most 0.399 / 0.393 / 0.434 / 0.402 V, Vce 0.41 to 1.34 V at every corner.
  The conventions' stricter 0.3 V is not met by the main pair even at code 0 (0.34 to 0.39 V): open.

### cml_latch: the clocked tail's base-collector junction forward by 0.54 V at ss_cold with the clocks static (not repaired).
- **cml_latch: the clocked tail's base-collector junction forward by 0.54 V at ss_cold with the clocks
  static (not repaired).** Seen: op runs of single cml_latch copies (data and clock held, vb from the
  real bias block), run folder decks with signoff's header of each corner, uncommitted tree on top of
  0b45a2c, schematic: qt's internal Vbc 0.540 V (full speed) and 0.483 V (low current) at ss_cold, 0.20 V
  or less at the other corners; under the knee rule (0.62 V at ss_cold), over the conventions' 0.3 V.
  Cause: three HBT levels under a level-A input at vcc = 2.375 V and -40 C: the tail's collector is two
  Vbe (0.93 V each) under the clock's top, its base at vb = 1.13 V; a tail of npn13G2 needs its base a
  Vbe above its emitter resistor's drop, so no lower vb reaches 0.3 V (0.37 V at the least with the
  clock pair itself at 0.3 V). The tail current does not droop 25 % at ss_hot with the real bias (re
  drop 0.216 V against 0.201 V at tt); the benches' vb stand-in gives 0.191 V there. Next step: a tail
  that needs no Vbe (an lv NMOS source with a gate bias the latch's ports would have to carry) or one
  level fewer.

## Error slicer: the level's threshold near the summer's limit at ss_hot, its steps growing at the ends
- Seen: the error slicer (then the data slicer's sizes: 0.9 mA preamplifier, 292 ohm a side, 200 ohm loads)
  with the real bias block, lvl_dac and trim_dac on its it_p / it_n, clock held low (master tracking), a
  bench servo holding v(mp) = v(mn) while the level code is swept (stand-alone ngspice with the corner's
  .lib lines, uncommitted tree on top of fc3e3a3, schematic; a scratch deck outside the repository):
  at ss_hot the threshold at level 63 with trim 63 was +349.3 mV and at level 0 with trim 0 -365.4 mV
  (the summer's swing is +-0.35 V, less at ss_hot), and 7 codes moved it by 65 to 88 mV; at tt one
  code moved it by 6.8 mV near the middle and 11.9 mV at the ends. The slicer bench's level cases
  still used 369 uA ideal sinks (lvl_dac's 306 uA of an earlier range plus 63 uA), not today's 0.70 mA
  plus 90 uA.
- Cause: the level DAC's 0.70 mA plus the trim's 90 uA (up to 0.82 mA of difference at ff_cold) has
  to be balanced by the preamplifier's pair, whose tail is 0.9 mA: near the end codes the weak side is
  nearly off, the threshold's Vt term grows and the gain near the threshold drops.
- Fix: the error slicer's preamplifier carries 1.6 mA (qtp Nx=2, rep 108 ohm), 300 ohm a side, 120 ohm
  loads (slicer instance parameters rdg=300 rlp=120 rep=108 ntp=2 in parents/dfe.sp; the data slicers
  are unchanged). Attempts in the same scratch deck (level codes every 7th, trims 0, 32, 63): rdg 342
  ohm, rlp 110 ohm: +-0.337 V at ss_hot, too near the summer's limit; rdg 312 ohm, rlp 120 ohm: +313 /
  -324 mV at ss_hot; rdg 300 ohm: +304.5 / -314.8 mV at ss_hot, +281 / -291 mV at tt, +278 / -288 mV
  at ss_cold, +263 / -272 mV at ff_cold, 51 to 64 mV per 7 codes. The four-corner figures of the final
  sizes are in docs/notes/slicer.md and docs/notes/lvl_dac.md.
- Cost: 0.65 mA more from vcc at tt for the error slicer (the slicer bench's idd_err_added_ma), and 1.6 mA
  for the dummy of its input stage on the odd summer (epre_dummy, below).

## Slicer bench: the real trim and level DACs on the slicers' nodes leave the deck without an operating point
- Seen: `signoff sim benches/blocks.toml blk_slicer --corner tt`, uncommitted tree on top of fc3e3a3,
  schematic, the bench with a real trim_dac (and lvl_dac on the error cases) on each case's it_p / it_n,
  the real bias block: dynamic gmin stepping, true gmin stepping and source stepping failed and the
  transient op did not finish within minutes (the runs were stopped). Op-only copies of the deck
  (stand-alone ngspice, tt): the DACs alone with their outputs held by sources converged at once; the
  slicers with ideal sinks in place of the DACs converged (true gmin stepping); the DACs held at the
  slicers' node voltages by bench VCVS, with their currents copied into the slicers by bench CCCS, did
  not; neither did two DACs on one extra tracking slicer.
- Cause: not found in the time (the DACs' MOS sources and decoders with the deck's thirty-odd CML
  latches under gmin stepping).
- Fix (bench): the slicer bench keeps ideal sinks, now at today's DAC currents at their end codes at
  the corner where they are largest (ff_cold: trim 126 / 16 uA at code 63, level plus trim 856 / 40 uA
  at codes 63 / 63), so at the other corners its level cases are harder than the real DACs; the error
  slicer's threshold at every level code on the real DACs moved to the lvl_dac bench, whose first
  analyses (servo on) find their operating points at every corner.

## Fault patch dfe_trime_outputs_crossed: a zero-context hunk

### DFE loop at ss_hot with the earlier tap range: the wrong sign at code 63.
- **DFE loop at ss_hot with the earlier tap range: the wrong sign at code 63.** Seen: the loop bench's
  deck (codes 8, 32, 63) at ss_hot with tap_dac K = 12 and its Nx=4 cascode put back in a copy of the
  netlist (run folder, `taskset -c 7 ngspice -b`, signoff's header of ss_hot, uncommitted tree on top of
  1465956 for everything else, schematic), code 63 only: h1 250.6 mV, the other summer at the other
  slicer's sampling instant -7.19 mV (e2o) and -6.14 mV (o2e) where it holds +1, 18 mV from its settled
  value, while the bench's old loop figure read 32 ps of margin. Cause: the slicer's output dips as its
  slave closes, and the dip reaches the other summer through the tap pair in proportion to h1. Fix:
  the tap range (tap_dac K = 2, h1 45 mV at code 63 at ss_hot): +8.8 mV there, right sign at every
  code, corner and direction.

## Slicer at ss_cold with the real bias block: the hold and slave pairs at 0.33 V of forward Vbc
- Seen: `signoff sim benches/blocks.toml blk_slicer --corner ss_cold`, the blocks and bench of 0b1e209,
  schematic (the bench's vb now from the real bias block, 1.126 V at ss_cold; the old stand-in gave
  1.105 V): every slicer's hold pair qh at 0.329 V and the slave's pairs qk / qs at 0.328 / 0.311 V of
  forward base-collector voltage, q swinging 340 mV a side (314 mV with the stand-in); the clocked
  stacks' tails qtm / qts at 0.61 V forward at the clock's crossing (known, 0.59 V before); at ff_cold
  the tails reach 0.30 V. Every decision of every case was still right.
- Cause: the tails follow vb, which the bias block sets higher at ss_cold than the stand-in did; the
  held swing (ih + iin) * rlm and the slave's 0.9 mA * rls grow with them, and those swings are the
  hold and slave pairs' Vbc.
- Not fixed: the master and slave are the three slicers' (a smaller rlm and rls changes the hold margin
  and the DFE loop of the data path); open for the slicer's next revision.

## The slicer's threshold after a run of one bit: the HBTs' self-heating, the hold pair's above all
- Seen: after a run of one bit the data slicer's tracking threshold moves toward that bit, 1.96 mV after
  3 ns and 6.80 mV after 20 ns at ss_hot, 2.34 / 8.12 mV at tt (the slicer bench's new thermal lines, +-0.35 V
  runs, half the difference between a run of ones and one of zeros). The clocked decision moves further:
  8.7 mV after 3 ns and 19.2 mV after 20 ns of ones at ss_hot, 8.7 / 20.9 mV at tt (against an alternating
  history ending in the same bit, read on a slow ramp to 1.74 mV a decision). This is the "history-dependent
  offset" of the entries "A slicer resolved a 9 mV decision as the previous bit after a long run of that bit"
  and "DFE loop, odd slicer -> even summer at ss_hot".
- Run: `taskset -c 7 signoff sim benches/blocks.toml blk_slicer --corner tt --out RUNFOLDER` (uncommitted tree
  on top of 33153ef, hold pair Nx=2) and `--corner ss_hot` (on top of 2eac70a, hold pair Nx=4), schematic; the
  other corners, the clocked figures with Nx=2 and the attribution from stand-alone decks of the bench's
  thermal lines with the bias block (self-heating off per group through the kit's selft parameter on a copy
  of the block).
- Cause: each npn13G2 has its own thermal node (rth 11.35 kK/W at Nx=1, 6.08 at Nx=2; a 125 C step response
  of about 10 ns at Nx=1, 6 ns at Nx=2). In a fully switched pair the conducting device dissipates I * Vce and
  the other nothing, so the held side runs hotter and its lower Vbe favours the held bit. Tracking, 20 ns at
  ss_hot: the preamplifier pair 3.76 mV (4.4 K apart), the master input pair 3.06 mV (1.5 K apart, divided by
  the preamplifier's gain); the tails' power does not depend on the bit. Clocked: the hold pair, whose held
  device carries the 2 mA hold tail every hold phase (3.0 K apart after 20 ns at ss_hot), and whose offset is
  divided by the tracking gain (0.17 at ss_hot); with its self-heating off the clocked shift there was 4 to
  8 mV. No bias point balances a fully switched pair (the idle device dissipates nothing; the conducting one
  already has its Vbc forward, 0.1 V in the preamplifier), and a cascode can only raise the pair's Vce here.
- Fix: the hold pair qh Nx=4 (rth halved, no current added): the clocked shift after 3 ns 8.7 -> 5.2 mV at
  tt and ss_hot, 7.0 -> 5.2 at ss_cold and ff_cold; after 20 ns 20.9 -> 14.0 (tt), 19.2 -> 14.0 (ss_hot),
  17.4 -> 14.0 (ss_cold), 19.2 -> 15.7 (ff_cold). Cost: no current; clock-to-q 0.2 to 2.3 ps longer, the DFE loop 0.7 to 3.7 ps longer (66.1 ps at ss_hot), setup one
  2.5 ps step later at tt and ss_cold (the slicer's notes have the table; the bench's first transient run stand-alone
  with ngspice on each corner's models with only the hold pair changed, uncommitted tree on top of 2eac70a). Every case of the slicer bench right at tt,
  ss_hot, ss_cold and ff_cold with it.
- Tried, not taken: the preamplifier pair and the master input pair at Nx=2 took the tracking shift after
  20 ns from 6.8 to 4.2 mV at ss_hot but after 3 ns only from 1.96 to 1.78 mV (the larger device's thermal
  rise is faster), at the price of the data slicer's input capacitance and an error-slicer instance parameter.
- Open: the remaining tracking shift (2 to 2.6 mV after 3 ns, 7 to 9 mV after 20 ns) and about 7 mV of the
  hold pair's after 20 ns; the error slicer (its 1.6 mA preamplifier) was not measured.

## The error slicer's threshold at the lane's start: the level DAC's reference, started late by the bias
- Seen (the entry on the error slicer's disagreements at the lane's start): until about 24 to 27 ns the error
  slicer's decisions put its threshold up to 58 mV under the model's at tt, ss_cold and ss_hot.
- Run: the saved segment deck of the clean-clone lane at 9b2d03f (ss_hot, segment 0, schematic, its header and
  netlist of that run), the first 35 ns, with the error slicer's preamplifier outputs, tail and emitters, the level
  and trim DACs' reference and emitter nodes, vb and the thermal nodes of the error slicer's, the level DAC's and the
  bias block's npn13G2 saved; ngspice alone, one core each (913 s and 896 s CPU). The threshold is the summer's
  output where the error slicer's preamplifier outputs (its it_p / it_n) cross, the characterisation's own
  definition, the median of the crossings in each ns (4 ps of preamplifier delay taken out, the delay at which the
  rising and falling crossings agree after 25 ns); the model's threshold at the lane's codes (level 50, trim 33) is
  162.3 mV.
- Seen, the threshold less the model's: -162 mV at 13 and 14 ns (no level current at all), -155 at 15, -129 at 17,
  -94 at 19, -59 at 21, -43 at 23, -24 at 25, -17 at 27, -11 at 29, -5 at 31, -2 to -1 mV at 33 to 35 ns. The level
  DAC's mirror gate vbn: 0.06 V at 12 ns, 0.16 at 14, 0.35 at 18, 0.47 at 22, 0.515 at 26, 0.532 at 30, 0.538 V at
  35 ns (a slew of about 0.05 V/ns, then a 3.7 ns tail); vb: 0.55 V at 8 ns, 0.83 at 10, 0.93 at 12, 0.974 V at 16 ns.
- Thermal: the same deck with the error slicer's self-heating off (selft = 0 on its npn13G2 instances, a
  diagnosis copy only) gives the same threshold within 1.5 mV in every ns from 11 to 35 ns. Its preamplifier pair
  heats by 6.7 and 6.3 K at 35 ns (0.4 K apart), its tail by 8.5 K (the kit's rth and cth: a 4.9 ns time constant for
  Nx=1, 5.0 ns for Nx=2). So the error slicer's self-heating is not the cause.
- Cause: the level DAC's reference. Its 87.5 uA charges vbn (cref 1 pF and the 73 units' gates) and starts only
  when vb comes up; vb comes up at 8 to 16 ns because the bias block's 100 uA charges its own cc and the iref node
  to 1.7 to 2.0 V.
- Fix: the bias block's start-up pair (vb within 10 mV 4.6 to 8.4 ns after the supplies at the four corners,
  against 11.2 to 15.0 ns; docs/notes/bias.md; commit 646293e) and the level DAC's reference at four times the
  current into a four times wider diode (350 uA, qref Nx=4, the PMOS mirror 160u, mref 32 units; the unit current
  and LSB the same to 0.1 % at tt). A start-up deck at ss_hot (scratch, bias and lvl_dac with 57 tails, supplies
  ramped over 1 ns): the DAC's current within 1 % 35.0 ns after the supplies before, 28.2 ns with the bias fix
  alone, 12.3 ns with both. The lane's deck of 9b2d03f at ss_hot with those two blocks put in (the first 26 ns, one
  core, 635 s CPU, schematic): vbn within 2.5 mV of its value at 12 ns, vb within 1 mV at 8 ns, and the error
  slicer's threshold within 4 mV of the model's in every ns from 13 to 25 ns (2 to 10 crossings a ns).
- Cost: the level DAC draws 0.80 mA from vcc instead of 0.28 mA (tt), the bias block 20 uA more.
- Seen beside it, not mended here: the error slicer's trim DAC's vbn (trim_dac, its reference resistor from vcc)
  still rises at 35 ns (0.29 V at 12 ns, 0.43 V at 26 ns, 0.46 V at 35 ns), so each trim DAC's current settles over
  tens of ns; at the lane's trim codes (31 to 33) it moves a threshold by well under 1 mV, at a trim code far from
  mid by more.

## The bias block's start-up pair (the entry above): withdrawn, the ss_hot DC sweep of the level DAC's bench
- Run: `signoff sim benches/blocks.toml blk_lvl_dac --corner ss_hot`, one core (core 6), 758 s CPU, tree at 0436334's
  blocks with the bias block's start-up pair of 646293e, schematic.
- Seen: the transfer's DC sweep stopped at code 61 ("Timestep too small; vca = 61: trouble with xbias.xq1"), its
  figures wrong (i_codemax_ua 597), the later analyses without an operating point. The same run.sp with the bias
  block without the pair (ngspice alone, core 6): that sweep passes (lsb_ua 21.40).
- Cause: not found in the time; the pair (qsu on the iref node, its base node ns set by qsd on vb) adds a second
  loop around the reference that Newton must solve in every DC analysis.
- Fix: the pair is reverted (a4ce02c); the level DAC's faster reference (0436334) stays. So in the lane the error
  slicer's level now settles about 1.6 ns after vb, and vb (the bias block as before) within 1 mV 12 to 18 ns after
  the supplies in a start-up deck (scratch: tt 14.3, ss_hot 17.7, ss_cold 17.4, ff_cold 12.3 ns; within 10 mV 11.2 to
  15.0 ns). Open: a start-up for the bias block that leaves every bench's DC analyses converging.
- (The entry above, with the level DAC's faster reference alone, the bias block as committed.) Start-up deck
  (scratch, ss_hot and the other three corners, one core): the level DAC's current within 1 % 16.8 / 19.3 / 18.9 /
  15.0 ns after the supplies at tt / ss_hot / ss_cold / ff_cold (29.2 / 35.0 / 31.4 / 24.9 ns before); at ss_hot 41 %
  of its value at 12 ns, 86 % at 14 ns. So the lane's error threshold still moves in its first 4 to 6 ns of eye
  window until the bias block starts sooner or the lane's window opens later.

## ctle1's layout (layout/ctle1.py): DRC and LVS problems met, and the emitter capacitance over its estimate

### The emitter nodes came out at 22.4 fF of wiring, against the 4 fF estimated
- **The emitter nodes came out at 22.4 fF of wiring, against the 4 fF estimated** (signoff extract
  signoff/ctle1.toml ctle1 and scripts/ctle1_caps.py, at e8ca266): the first floor plan ran the ep bus (Metal2)
  the whole height of the arrays (77 um, one branch a row between the buses at +-23.5 um), rs0's wires 21 um
  each side, and the bus carried the pair's 2.5 mA to a tail at the bottom. A wire's fringe to the
  substrate is 30 to 40 aF per um of edge on every metal in the extraction, so length counts, not width:
  the bus at 0.3 um instead of 0.8 um saved 0.6 fF. Fix (ab37e21): the pair on top of its tail, the bus 7 um
  from the axis with no bias current, the MIMs outside it, rs0 and the branch halves on it, the pmos switches
  below: 17.6 fF (11.4 fF to vss, 6.2 fF to other nets, of which 3.5 fF to the branches' own bottom plates).
  Still 4.4 times the estimate: a scratch variant of the first floor plan with the MIMs' top plates cut from
  the bus read 3.5 fF less to the substrate (the plates' own edges, as Magic extracts them), and 55 um of
  bus stay.
  The return loss on the extracted stage is met (worst -12.79 dB at ss_hot); the rows that the emitter
  capacitance moves (the CTLE's least boost) are judged in signoff/ilinkctlerx.toml only once that
  configuration takes the drawn ctle1.

## ctle1's layout: the tail's collector bar fed through 4 Via1 cuts, over the kit's current per cut
- Seen (a reading of layout/ctle1.py against the kit's process specification, SG13G2 Process Specification
  Rev. 1.2, section 2.15 "Maximum Current Densities", 11 years at 105 C: Via1 0.4 mA a cut): the pair's
  emitter strap (Metal2) landed its 2.5 to 2.6 mA on the tail's collector bar through one row of 4 Via1 cuts,
  0.65 mA a cut. No deck checks current density, so DRC and LVS passed with it.
- Cause: the bar is the PCell's, 0.44 um tall (one row of cuts), and the strap was drawn 2.5 um wide, so only 4
  cuts fitted under it; the header assumed about 1 mA per um of metal and had not read the table.
- Fix: the bar's Metal1 drawn 0.47 um higher and the strap widened over it (0.3 um from RE's Metal2), 2 rows of 7
  cuts, 0.19 mA a cut; the script's header now tables every DC path of a half against the specification's limits
  (the highest use 87 %, the collector's 3 um of Metal1). `signoff run -j 2 signoff/ctle1.toml` on the changed
  tree (on top of 6c7d169): SIGNOFF PASS (drc, lvs, pex, return_loss at four corners, the Via1 fault caught);
  ep's extracted wiring 17.94 fF against 17.67 (scripts/ctle1_caps.py). The table is at 105 C; the hot corners'
  125 C has no figure there. The fault patch tests/faults/ctle1_tail_via_left_out.patch was made again by git
  diff against the new script.
