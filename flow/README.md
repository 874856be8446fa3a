# The logic through the stock OpenROAD flow

rx_digital (rtl/, read by Yosys's built-in slang frontend as it is) through the OpenROAD flow scripts as
installed (`$FLOW_HOME`, platform ihp-sg13g2), out of tree: nothing of the flow is copied here and nothing
is written under `$FLOW_HOME`.

| file | what |
|---|---|
| Makefile | calls `$FLOW_HOME/Makefile` with DESIGN_CONFIG = flow/config.mk, WORK_HOME (default build/flow) and NUM_CORES (default 2; the flow would take every core) |
| config.mk | the design: sources, SDC, CORNERS = slow fast, floorplan, tracks, clock tree, repair margins, fill |
| constraint.sdc | the clocks, the port delays and their reasons, the 5% derate |
| make_tracks.tcl, fastroute.tcl | the tracks on the cells' grid (0.48 um in x, 0.42 um in y on Metal1 to Metal5) and FastRoute's layer adjustment of 0.3 |
| sta.tcl | OpenSTA on the routed design at one corner: 6_final.odb, 6_final.spef, one Liberty, the SDC |

    make flow                                   the routed design and the flow's final report in build/flow
    make -f flow/Makefile place NUM_CORES=2     one ORFS stage (synth floorplan place cts route ...)
    bash benches/flow.sh                        the bench: the flow in a folder of its own, then each corner

The bench's threads are nproc's count, at most 4 (FLOW_CORES sets them): under signoff one, since signoff
sets OMP_NUM_THREADS to the one core it allots a command, so there its wall time is its CPU time.

The bench (`flow` in signoff/ilinkctlerx.toml, a command with no_corners) prints route_violations and the
worst setup and hold slack at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty, each from an
OpenSTA session with that corner's Liberty alone, the extracted SPEF (the platform's one RCX rule set) and
flow/constraint.sdc; then area, cell count and power from the flow's final report, the stages' times and
the worst setup paths at the slow corner (py/ilink/flowreport.py reads the reports; a missing or garbled
report fails the bench).

## Clocks and ports (constraint.sdc)
- ckw, 3.2 ns (312.5 MHz), the one clock of the logic, on its port; 50 ps of uncertainty.
- ckd: data_ck, made in rx_gearbox as a register on ckw, is a generated clock (divide by 2) on its output
  port, after the register and its port buffer. data and data_vld change where data_ck falls, 3.2 ns before
  it rises, and hold 3.2 ns after the rise: output delay -max 1.0 / -min -1.0 against ckd, and one hold
  multicycle (-start) from ckw, since the timer would otherwise also launch data at the edge where data_ck
  rises.
- q and e: input delay -max 0.45 ns, -min 0.15 ns against ckw (cmos_demux4's outputs change 165 ps at
  ff_cold to 388 ps at ss_hot after ck4 rises, the same net as ckw; docs/notes/cmos_demux4.md).
- The register port's inputs -max 1.0 / -min 0.1 ns; outputs on ckw (codes, status, reg_rdata) -max 1.0 /
  -min 0 ns; 10 fF on every output.
- rst_n and idle are asynchronous into two-flop synchronisers: a bound of one period, no hold.
- set_timing_derate -early 0.95 -late 1.05 (cells and nets).
