# Timing of the routed rx_digital at one corner (benches/flow.sh runs it once a corner, so that no
# corner's latency mixes with another's): one Liberty, the flow's 6_final.odb and its extracted
# 6_final.spef, the project's SDC (flow/constraint.sdc), clocks propagated.
# Environment: STA_LIB (the corner's Liberty), STA_ODB, STA_SPEF, STA_SDC, STA_OUT (a file prefix).
# Writes STA_OUT.slack (worst slack, setup and hold, the parasitics' annotation, power), STA_OUT.paths
# (the worst paths of each group, setup and hold) and STA_OUT.drv (slew, capacitance, fanout violators).
foreach v {STA_LIB STA_ODB STA_SPEF STA_SDC STA_OUT} {
  if { ![info exists ::env($v)] || $::env($v) == "" } {
    puts stderr "sta.tcl: $v is unset"
    exit 1
  }
}
read_liberty $::env(STA_LIB)
read_db $::env(STA_ODB)
read_spef $::env(STA_SPEF)
# The tree is built: the SDC's register port and ckw outputs count from the registers' mean clock arrival
# (at_mean_arrival of signoff's SDC helper, SIGNOFF_SDC_TCL), which propagates the clocks itself.
set ::clock_tree_built 1
read_sdc $::env(STA_SDC)
set_propagated_clock [all_clocks]
puts "sta.tcl: register port and ckw outputs counted from: $::at_mean"

set out $::env(STA_OUT)
report_worst_slack -max -digits 4 > $out.slack
report_worst_slack -min -digits 4 >> $out.slack
report_tns -digits 4 >> $out.slack
report_parasitic_annotation >> $out.slack

# Drivers without parasitics that drive a load: none may be left (those that drive nothing, the unused
# register-port bits and the clock tree's dummy loads, are not counted).
report_parasitic_annotation -report_unannotated > $out.annot
set f [open $out.annot]
set annot [split [read $f] "\n"]
close $f
set loaded 0
foreach ln $annot {
  set name [string trim $ln]
  if { $name == "" || [string match "Found *" $name] } {
    continue
  }
  if { [get_pins -quiet $name] != "" } {
    set net [get_nets -quiet -of_objects [get_pins $name]]
  } elseif { [get_ports -quiet $name] != "" } {
    set net [get_nets -quiet $name]
  } else {
    puts stderr "sta.tcl: unannotated driver $name not found"
    exit 1
  }
  if { $net == "" || $net == "NULL" } {
    continue
  }
  set loads [llength [get_pins -quiet -of_objects $net -filter "direction == input"]]
  incr loads [llength [get_ports -quiet -of_objects $net -filter "direction == output"]]
  if { $loads > 0 } {
    incr loaded
    puts "sta.tcl: $name drives $loads pins without parasitics"
  }
}
set f [open $out.slack a]
puts $f "Unannotated drivers with loads: $loaded"
close $f
# OpenSTA's vectorless power at 312.5 MHz (its default activity), this corner's Liberty
report_power -digits 5 >> $out.slack

# The worst paths: setup, one a endpoint, up to 300 a group; hold, 8 a group
report_checks -path_delay max -group_path_count 300 -endpoint_path_count 1 -fields {fanout} \
  -digits 3 > $out.paths
report_checks -path_delay min -group_path_count 8 -endpoint_path_count 1 -fields {fanout} \
  -digits 3 >> $out.paths
report_check_types -max_slew -max_capacitance -max_fanout -violators > $out.drv
