# After the clock tree (POST_CTS_TCL of flow/config.mk; the stock repair after the tree is skipped with
# SKIP_CTS_REPAIR_TIMING): the tree is built, so the project's SDC, read again, counts the register
# port's and the outputs' budgets from the registers' mean clock arrival (at_mean_arrival, a
# -reference_pin at each corner), then timing repair (hold, then setup, the flow's own helper with
# HOLD_SLACK_MARGIN and SETUP_SLACK_MARGIN) and legal placement of what it inserted. The flow writes
# 4_cts.sdc after this script, so the later stages keep these constraints.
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
check_placement -verbose
estimate_parasitics -placement
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3
