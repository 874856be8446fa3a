# The logic through the stock OpenROAD flow

rx_digital (rtl/, read by Yosys's built-in slang frontend as it is) through the OpenROAD flow scripts as
installed (`$FLOW_HOME`, platform ihp-sg13g2), out of tree: nothing of the flow is copied here and nothing
is written under `$FLOW_HOME`.

| file | what |
|---|---|
| Makefile | calls `$FLOW_HOME/Makefile` with DESIGN_CONFIG = flow/config.mk, WORK_HOME (default build/flow) and NUM_CORES (default 2; the flow would take every core) |
| config.mk | the design: sources, SDC, CORNERS = slow fast, floorplan, tracks, clock tree, repair margins, fill |
| constraint.sdc | the clocks, the port delays, where each counts from and their reasons, the 5% derate |
| post_cts.tcl | after the clock tree (POST_CTS_TCL): the SDC read again with the tree built, timing repair, a second setup pass, hold, legal placement |
| make_tracks.tcl, fastroute.tcl | the tracks on the cells' grid (0.48 um in x, 0.42 um in y on Metal1 to Metal5) and FastRoute's layer adjustment of 0.3 (Metal2 0.5) |
| sta.tcl | OpenSTA on the routed design at one corner: 6_final.odb, 6_final.spef, one Liberty, the SDC |

    make flow                                   the routed design and the flow's final report in build/flow
    make -f flow/Makefile place NUM_CORES=2     one ORFS stage (synth floorplan place cts route ...)
    bash benches/flow.sh                        the bench: the flow in a folder of its own, then each corner

The bench's threads under signoff are the cores it may run on (its CPU affinity: every online core, or the
list of a `taskset -c`), at most 4 (FLOW_CORES is refused there, and
signoff's OMP_NUM_THREADS=1 for a command's one core slot is not followed: on one thread the flow took about an
hour on a slower, busy machine in the clean-clone run at 0567099 and held the whole run up); outside signoff they
are nproc's count, at most 4, or FLOW_CORES. The results do not depend on the threads (the table below).

The bench (`flow` in signoff/ilinkctlerx.toml, a command with no_corners) prints route_violations and the
worst setup and hold slack at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty, each from an
OpenSTA session with that corner's Liberty alone, the extracted SPEF (the platform's one RCX rule set) and
flow/constraint.sdc; then area, cell count and power from the flow's final report, the stages' times and
the worst setup paths at the slow corner (py/ilink/flowreport.py reads the reports; a missing or garbled
report fails the bench).

The slow corner is timed on the one extracted SPEF: the platform has one RCX rule set (the kit's nominal
IHP_rcx_patterns.rules), and the bench does not scale it. As a check outside the bench, the same routed
design with the SPEF's capacitance x1.12 (the spread that `signoff help timing` gives for max RC; resistance
as extracted) is in the runs below. The slow Liberty is the platform's only slow view, at 1.08 V: 60 mV below
the slice's own floor of 1.14 V (vddl 1.2 V less 5 %, the slow corners of signoff/ilinkctlerx.limits.toml), so
the slow figures are taken at a lower supply than the slice ever sees; no Liberty at 1.14 V exists in the
platform and none is made here, so the margin those 60 mV would give is not counted.

## Clocks and ports (constraint.sdc)
- ckw, 3.2 ns (312.5 MHz), the one clock of the logic, on its port; 50 ps of uncertainty.
- ckd: data_ck, made in rx_gearbox as a register on ckw, is a generated clock (divide by 2) on its output
  port, after the register and its port buffer. data and data_vld change where data_ck falls, 3.2 ns before
  it rises, and hold 3.2 ns after the rise: output delay -max 1.0 / -min -1.0 against ckd, and one hold
  multicycle (-start) from ckw, since the timer would otherwise also launch data at the edge where data_ck
  rises.
- Where each window counts from. The register port's inputs (reg_addr, reg_wr, reg_wdata) and every
  output on ckw (codes, status, reg_rdata) count from the registers' mean clock arrival: their far ends
  (the register port's host, the chip's other logic, the slice's DACs) see ckw through the chip's clock
  tree as these registers do. The SDC sources signoff's helper (sdc.tcl beside the signoff command; the
  flow and the bench pass its path as SIGNOFF_SDC_TCL) and uses `at_mean_arrival ckw`: `-clock ckw` before
  the tree, `-clock ckw -reference_pin P` after it, P the register nearest the mean at each corner. Counted
  from the ckw port's edge instead (the flow up to 5e5c7f0), the registers saw their clock 0.73 to 1.04 ns
  after the window and the hold repair padded reg_addr to reg_rdata with two delay gates (1.42 ns at the
  slow corner), which then missed setup. q and e count from the ckw port: cmos_demux4 launches them on ck4,
  the port's own net, ahead of this logic's tree, so their hold repair is real (pin timing).
- q and e: input delay -max 0.45 ns, -min 0.15 ns against ckw at the port (cmos_demux4's outputs change
  165 ps at ff_cold to 388 ps at ss_hot after ck4 rises; docs/notes/cmos_demux4.md).
- The register port's inputs -max 1.0 / -min 0.1 ns; outputs on ckw (codes, status, reg_rdata) -max 1.0 /
  -min 0 ns, both from the mean arrival; 10 fF on every output.
- rst_n and idle are asynchronous into two-flop synchronisers: a bound of one period from the pin to the
  first flop without the clock's latency (set_max_delay -ignore_clock_latency, as `signoff help timing`
  asks of asynchronous inputs), no hold.
- set_timing_derate -early 0.95 -late 1.05 (cells and nets).

## Repair (config.mk, post_cts.tcl)
- The stock repair after the clock tree is skipped (SKIP_CTS_REPAIR_TIMING = 1); post_cts.tcl sets
  ::clock_tree_built, sources the SDC again (its path as ILINK_SDC_FILE: the flow unsets SDC_FILE there), so
  that the port budgets follow the built tree, then runs the flow's own repair (setup to SETUP_SLACK_MARGIN
  0, hold to HOLD_SLACK_MARGIN 0.1 ns, its misses at the fast corner) and legalises. The flow writes
  4_cts.sdc after it, so global and detailed routing and the final report keep these constraints.
- Then a second setup pass to ILINK_SETUP_MARGIN2 (0.1 ns) without the repair's buffering move, a hold pass
  (HOLD_SLACK_MARGIN) for what it upset, and legal placement again: routing moved near-zero paths by about
  0.1 ns against the placement's estimate (docs/failures.md). In the first pass the margin stays 0: with
  0.15 ns the buffering move put chains of 11 to 16 sg13g2_buf_1 into the critical paths and the repair
  ended 0.08 ns worse (docs/failures.md).
- No repair after global routing (SKIP_INCREMENTAL_REPAIR = 1): it crashed (DRT-9419) and, tried again,
  took 20 minutes of global routing (docs/failures.md).

## Runs (routed, OpenSTA one corner a session; vectorless power at OpenSTA's default activity)
| rtl/ at | run | route violations | setup slow / fast (ns) | hold slow / fast (ns) | area um2 | cells | wall, CPU |
|---|---|---|---|---|---|---|---|
| 8beda61 | `make -f flow/Makefile NUM_CORES=2` (c24a870's flow: repair after global routing, hold margin 50 ps) and flow/sta.tcl | 0 | -3.587 / 0.343 | 0.223 / 0.065 | 127,850 | 8,869 | 20.9 min, 35.5 min (2 threads) |
| 551db78 | `signoff sim signoff/ilinkctlerx.toml flow` in an export of 16434fa | 0 | -0.449 / 1.104 | 0.303 / 0.093 | 147,057 | 9,595 | 36.0 min, 35.7 min (1 thread) |
| 0d422ee | `FLOW_CORES=4 bash benches/flow.sh` in an export of 6eb893d | 0 | -0.467 / 1.102 | 0.301 / 0.095 | 145,936 | 9,366 | 10.0 min, 30.0 min (4 threads) |
| 0d422ee | `signoff sim signoff/ilinkctlerx.toml flow` in an export of 6eb893d | 0 | -0.467 / 1.102 | 0.301 / 0.095 | 145,936 | 9,366 | 27.6 min, 27.0 min (1 thread) |
| a053b10 | `signoff sim signoff/ilinkctlerx.toml flow` in an export of 367c7c8 (Metal2 adjustment 0.5) | 0 | -0.195 / 1.216 | 0.115 / 0.029 | 145,424 | 9,126 | 24.8 min, 24.6 min (1 thread) |
| a053b10 | `FLOW_CORES=3 bash benches/flow.sh` in an export of 367c7c8 | 0 | -0.195 / 1.216 | 0.115 / 0.029 | 145,424 | 9,126 | 11.0 min, 26.3 min (3 threads) |
| 54a147c (rtl/ of a053b10) | `.ci/run` at 0567099 (signoff, one thread; a slower machine, every core busy) | 0 | -0.195 / 1.216 | 0.115 / 0.029 | 145,424 | 9,126 | 54.6 min (one thread) |
| 54a147c (rtl/ of a053b10) | `taskset -c 4-7 signoff sim signoff/ilinkctlerx.toml flow` at 82850a8 (4 threads under signoff) | 0 | -0.195 / 1.216 | 0.115 / 0.029 | 145,424 | 9,126 | 21.7 min (4 threads) |
| 54a147c (rtl/ of a053b10) | `taskset -c 5,6 signoff sim signoff/ilinkctlerx.toml flow` at 93e42e5 (port budgets from the mean clock arrival; 2 threads) | 0 | -0.078 / 1.256 | 0.280 / 0.085 | 144,350 | 9,064 | 28.6 min, 48.4 min (2 threads, cores shared for 20 min) |
| 54a147c (rtl/ of a053b10) | `taskset -c 5,6 signoff sim signoff/ilinkctlerx.toml flow` at e5d8c43 (the tree of 91d392f: and the second setup pass; 2 threads) | 0 | -0.075 / 1.255 | 0.285 / 0.086 | 144,980 | 9,065 | 33.6 min, 59.7 min (2 threads) |
| 69c00bd (q and e registered at the port, the CTLE score judged a cycle later, the e_pos test registered, d_os on its own tree) | `taskset -c 6,7 signoff sim signoff/ilinkctlerx.toml flow` at 0b37c01 (rtl/*.sv of 69c00bd; 2 threads, the model bench beside it on the same cores) | 0 | -0.146 / 1.202 | 0.297 / 0.092 | 145,090 | 9,074 | 25.5 min (1,529 s), 39.2 CPU min (flow stages, user and sys; 2 threads) |

The flow's results do not depend on its threads. At 0d422ee, 4 threads: synthesis 16 s, floorplan 9 s, placement 41 s, clock tree 19 s, global routing 44 s,
detailed routing 7.0 min (1,476 CPU s, most of the CPU time), final report 22 s. The worst setup paths at
the slow corner there: reg_addr[3] to u_regs.reg_rdata[9] (-0.467 ns, 11 cells), u_off.u_os.d_acc[1] to
u_off.u_os.rev[1] (-0.431 ns, 12 cells), q[16] to u_ws.d_os[4] (-0.339 ns, 16 cells), u_gb.mp_d[0] to
u_gb.c_ok (-0.113 ns); the others within 0.05 ns of zero or met.
At a053b10 on one thread (signoff): synthesis 22 s, placement 50 s, clock tree 31 s, global routing 144 s,
detailed routing 19.1 min, final report 35 s; the worst setup path at the slow corner reg_addr[4] to
u_regs.reg_rdata[10] (-0.195 ns, 10 cells, from the port), then u_lms.a_tap[0] to u_lms.tap[1] (-0.057 ns),
u_lms.lvl[2] to u_seq.best_thr[4] (-0.053 ns), q[3] to u_ws.v_tap[2] (-0.041 ns), u_seq.f_idx[2] to
u_seq.cur1[5] (-0.040 ns).
At 93e42e5 (the port budgets from the mean clock arrival, 2 threads under signoff): clock tree 79 s, global
routing 204 s, detailed routing 19.1 min; no delay gate left on the register port; the worst setup paths at the
slow corner u_seq.f_idx[2] to u_seq.cur1[5] (-0.078 ns, 10 cells), q[3] to u_ws.v_tap[2] (-0.075 ns, through
two delay gates of q's hold repair), u_seq.adiff[20] to u_seq.phase[1] (-0.057 ns), u_lms.a_tap[0] to
u_lms.tap[1] (-0.052 ns), reg_addr[2] to u_regs.reg_rdata[0] (-0.034 ns).

Max RC, a check outside the bench (the routed design's 6_final.spef with `*C_UNIT 1.12 PF`, flow/sta.tcl at the
slow Liberty, one openroad session on core 6): setup slow -0.284 ns for the clean-clone run's design at 0567099
(its own SDC and sta.tcl), -0.174 ns for 93e42e5's, -0.149 ns for e5d8c43's.
At e5d8c43 the worst setup paths at the slow corner: q[3] to u_ws.v_tap[2] (-0.075 ns, 14 cells, two delay
gates of q's hold repair), u_seq.sc_rel[0] to u_seq.best_thr[4] (-0.068 ns), u_lms.a_tap[0] to u_lms.tap[1]
(-0.011 ns); the register port's worst +0.002 ns.
At 0b37c01 (rtl/*.sv of 69c00bd, the run in the last row): q's and e's paths from the port end in their
registers (q_r[16] to u_ws.d_os[3] +0.051 ns from the register), the CTLE score's judging and the e_pos test
are met (u_lms.lvl[0] to u_seq.score_m[10] +0.114, u_ws.agree[1] to u_seq.adiff[43] +0.138); the worst setup
paths at the slow corner: reg_addr[2] to u_regs.reg_rdata[5] (-0.146 ns, 9 cells, from the register port),
u_off.u_os.d_acc[2] to u_off.u_os.d_acc[6] (-0.131 ns, 18 cells: 9 sg13g2_buf_1 of the setup repair's
rebuffering in series after the tree), u_ws.v_lvl[1] to u_lms.lvl[5] (-0.113 ns, 12 cells), u_lms.a_lvl[1] to
u_lms.lvl_rc[1] (-0.095 ns, 12 cells); the others +0.04 ns or more. Stages: synthesis 25 s, placement 92 s,
clock tree 101 s, global routing 152 s, detailed routing 17.6 min (1,812 CPU s), final report 50 s.
