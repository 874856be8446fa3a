# The sign-off run's cost and the datasheet's budget: long analyses of design failures

The full text of the entries of docs/failures.md on the clean-clone runs' wall and CPU, their scheduling and the
datasheet's current budget, moved here unchanged under each entry's own heading; docs/failures.md keeps each entry's
cause, fix and run in a short note that points here.

## The current budget at four corners: generated, complete at no corner yet (run time-outs)
- Seen: the datasheet's budget was typed by hand at tt from block benches of earlier commits and left out
  the five clkbuf, epre_dummy and the level DAC's reference; the other corners had no budget at all.
- Fix (b00ae4f, c8529af, e2f0586, e348df2, ef735ec): scripts/budget.py counts every leaf instance of
  rx_slice from the parents' netlists (81, each in exactly one row) and takes each row's current from a
  named block-bench figure; a missing figure or an unfinished log fails the corner. Prints added where a
  block had none: rx_term (ivcc_ma), epre_dummy (slicer bench), ctle1/ctle2 vddl, one low-current
  cml_latch (clkbuf bench's 22 loads). tests/test_budget.py: known sum, missing figure, unclaimed leaf.
- Run: `taskset -c 6,7 signoff sim benches/blocks.toml BENCH... --corner tt,ss_hot,ss_cold,ff_cold -j 2`
  in four runs (slicer, lvl_dac at e2f0586; the rest at e348df2, the same decks), schematics, beside a CI
  run at nice 19. The slicer bench finished at tt only: ss_hot, ss_cold, ff_cold hit signoff's default 30
  minutes of wall (two runs on two cores); lvl_dac printed its currents at tt but did not finish;
  cml_demux2, os_dac, trim_dac, cmos_demux4, cmos_div4 ran at tt only. So no corner has a complete table.
  tt, the finished rows (all but lvl_dac): 66.37 mA vcc, 4.17 mA vddl, 17.09 pJ/bit; with lvl_dac's
  printed 1.53 / 0.066 mA (unfinished run), 67.90 / 4.24 mA, 17.48 pJ/bit, against the lane's
  68.27 / 3.68 mA, 17.51 pJ/bit (0ac77a2). The vddl excess: the tap DACs at their greatest code.
- Open: the tables at ss_hot, ss_cold, ff_cold and a finished lvl_dac at tt (`make blocks`, minutes now 60
  for the slicer and lvl_dac benches), then `make datasheet` with the sign-off run's folder.

## The clean-clone run at 0567099 over CI's 120 minutes on this machine (its scheduling repaired, not rerun whole)
- Seen: `.ci/run` on a fresh clone of 0567099 (the shared folder beside it, empty HOME, CI=true, 8 cores; block
  benches at nice 19 beside it for its first 35 minutes): every row but the pending flow_setup_slow met at four
  corners (SIGNOFF OPEN, 25 of 26 spec items), but signoff's rows took 109 minutes and the whole run over 120.
  The machine's CPU second is about 1.7 times the 0ac77a2 run's (a lane segment 2,300 to 2,700 CPU s against
  about 1,300). The run waited on the flow: signoff starts its runs in the locked rows' order with one slot a
  command, the flow's rows come last, so the flow (one thread) began 48 minutes in and ran 54.6 minutes; then
  the trim fault's four model benches ran two at a time (its run's -j 2) for about 30 minutes.
- Fix (scheduling only; no figure moves): the flow on the machine's cores, at most 4, under signoff (82850a8:
  the same routed design and slacks as on one thread, 1,301 s against 3,275 s, `taskset -c 4-7 signoff sim
  signoff/ilinkctlerx.toml flow`) and at nice -10; the lane at nice -5; twice as many signoff slots as cores
  (scripts/test.sh); four characterisation runs at once (1cd2289: the same tt parameter file and training, 370 s
  of wall against 866 s, `taskset -c 0-3 signoff sim signoff/ilinkctlerx.toml model --corner tt`); longer
  minutes for the lane (150), model (90), offset (40) and flow (90) benches.
- Not shown: the whole `.ci/run` on the tree with these changes (the session's time); its wall is an estimate.
  The CPU itself (lane 23,043 CPU s, offset 5,854, model 4,395 in the rows) is not reduced by any of these.

## The sign-off run's cost at 0cb8f09: shorter, not cheaper
- Seen: the clean-clone `.ci/run` at 0cb8f09 (8 cores, 16 signoff slots, empty HOME, CI=true; `/usr/bin/time -v`
  around it) took 108.1 minutes and 756.6 CPU minutes, exit 0, every row met but the pending flow_setup_slow
  (-0.075 ns). At 0567099: 137.7 minutes and 692 CPU minutes.
- Cause of the shorter wall: the flow on up to 4 threads (1,427 s against 3,300 s) and started beside the lanes
  (twice as many slots as cores); the trim fault's model benches 689 s for the three faults against 1,471 s.
- Cause of the higher CPU: the machine ran at a load of 20 to 26 for its first 80 minutes (16 slots on 8 cores), and
  each bench's CPU seconds grew with it: the model bench at tt 865 CPU s against 769 with the same codes and
  training, the offset samples 185 to 287 CPU s against 148 to 341, the lane at ff_cold 6,961 against 6,319 at the
  same 3 ps step. The one saving of this tree, ss_hot's lane at 5 ps, shows as 5,222 against 5,691 CPU s.
- Not fixed: the 60 minutes, the 180 CPU minutes and the per-bench costs (README, "What the run cost"). Fewer slots
  would cut the CPU the load adds but lengthen the wall; not tried in a whole run.

## The block benches at four corners: the trim DAC's bench finds no operating point at ss_hot
- Seen: `make blocks J=8` (signoff sim benches/blocks.toml, the 17 benches that print a supply current, four
  corners, -j 8) at ce4f521, on this machine alone, 29 minutes: every bench ran at every corner but
  blk_trim_dac at ss_hot, whose first analysis (`dc vin -0.01 0.01 0.01`, the slicers' threshold sweep with the
  level DAC and the trim DAC on the error slicer) reached no operating point: gmin stepping, true gmin stepping,
  source stepping and ngspice's transient op all failed ("trouble with xbias.xq1"), so the bench printed none of
  its figures there and signoff sim exited 1.
- Effect: scripts/budget.py refuses a corner with a missing figure (none counts as zero), so the datasheet's current
  budget holds tt, ss_cold and ff_cold (`make datasheet BUDGET=1 BUDGET_CORNERS=tt,ss_cold,ff_cold`), where the
  sum of the blocks is within 1.0 % of the lane's whole-slice vcc current (-0.5 % at tt) and 3.6 to 35 % over its
  vddl current (the block benches hold their DACs' decoders at their largest current over the codes).
- Not fixed: the bench's start at ss_hot (a .nodeset from a settling transient, as the characterisation's decks
  do, is the likely repair; not tried). An earlier run on two cores at nice 19 beside the work of this round
  finished the slicer and level-DAC benches at four corners and was stopped; nothing of it is used.
