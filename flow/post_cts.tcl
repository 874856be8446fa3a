# After the clock tree (POST_CTS_TCL of flow/config.mk; the stock repair after the tree is skipped with
# SKIP_CTS_REPAIR_TIMING): the tree is built, so the project's SDC, read again, counts the register
# port's and the outputs' budgets from the registers' mean clock arrival (at_mean_arrival, a
# -reference_pin at each corner), then timing repair (the flow's own helper: setup, then hold, with
# SETUP_SLACK_MARGIN and HOLD_SLACK_MARGIN) and legal placement of what it inserted; then a second setup
# pass to ILINK_SETUP_MARGIN2 without the buffering move, a hold pass for what it upset, and legal
# placement again. The flow writes 4_cts.sdc after this script, so the later stages keep these constraints.
# SDC_FILE is unset by the flow at this stage: the path comes as ILINK_SDC_FILE.
if { ![info exists ::env(ILINK_SDC_FILE)] || ![file readable $::env(ILINK_SDC_FILE)] } {
  error "post_cts.tcl: ILINK_SDC_FILE does not name the project's SDC"
}
set ::clock_tree_built 1
uplevel #0 [list source $::env(ILINK_SDC_FILE)]
# the loads set again by the SDC: parasitics estimated again before timing
estimate_parasitics -placement
foreach clk [all_clocks] {
  puts "post_cts.tcl: clock [get_name $clk] propagated [$clk is_propagated]"
}
puts "post_cts.tcl: register port and ckw outputs counted from: $::at_mean"
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3

repair_timing_helper

set_placement_padding -global \
  -left $::env(CELL_PAD_IN_SITES_DETAIL_PLACEMENT) \
  -right $::env(CELL_PAD_IN_SITES_DETAIL_PLACEMENT)
detailed_placement

# The second setup pass: routing moved near-zero paths by up to 0.1 ns either way against the placement's
# estimate (rtl/ of 54a147c, flow/ of 93e42e5: u_seq.f_idx to u_seq.cur1 from above 0 to -0.078 ns), so the
# legal placement's paths are pushed to ILINK_SETUP_MARGIN2 by sizing, pin swaps, cloning and load splits.
# Without the buffering move: with a margin it put chains of buf_1 into the critical paths
# (docs/failures.md). Then hold with its margin again (sizing up shortens hold paths too) and legalise.
foreach v {ILINK_SETUP_MARGIN2 HOLD_SLACK_MARGIN} {
  if { ![info exists ::env($v)] || ![string is double -strict $::env($v)] } {
    error "post_cts.tcl: $v is not a number"
  }
}
estimate_parasitics -placement
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3
repair_timing -setup -setup_margin $::env(ILINK_SETUP_MARGIN2) -sequence unbuffer,sizeup,swap,clone,split \
  -repair_tns 100 -match_cell_footprint -verbose
estimate_parasitics -placement
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3
repair_timing -hold -hold_margin $::env(HOLD_SLACK_MARGIN) -match_cell_footprint -verbose
detailed_placement
check_placement -verbose
estimate_parasitics -placement
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3
