# Routed timing at one corner

read_liberty $::env(WLVM_LIB)
read_db $::env(WLVM_ODB)

# Extract parasitics and scale them to the corner
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(WLVM_RCX_RULES)
set scale $::env(WLVM_RC_SCALE)
adjust_rc -res_factor $scale -cc_factor $scale -gndc_factor $scale
write_spef $::env(WLVM_SPEF)

# Read the parasitics, the constraints as after the tree, and the parasitics again
# The SDC sets port loads, which OpenSTA times wrongly until the SPEF is read once more.
read_spef $::env(WLVM_SPEF)
set ::clock_tree_built 1
source $::env(WLVM_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(WLVM_SPEF)

# Report paths and checks
set report [open $::env(WLVM_REPORT) w]
puts $report "corner $::env(WLVM_CORNER)"
puts $report "lib $::env(WLVM_LIB)"
puts $report "rc_scale $scale"
close $report
set sta_report_default_digits 4
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -fields {slew cap} >> $::env(WLVM_REPORT)
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -fields {slew cap} >> $::env(WLVM_REPORT)
report_checks -path_delay max -through [get_ports {rdata[*]}] -format full_clock_expanded >> $::env(WLVM_REPORT)
set constrained [check_setup -verbose >> $::env(WLVM_REPORT)]
report_check_types -max_slew -max_capacitance -max_fanout -violators >> $::env(WLVM_REPORT)

# Record the figures
set block [ord::get_db_block]
set dbu [expr {double([$block getDefUnits])}]
set die [$block getDieArea]
set core [$block getCoreArea]
set cells 0
foreach inst [$block getInsts] {
  set type [[$inst getMaster] getType]
  if {[string match CORE* $type] && $type ne "CORE_SPACER"} { incr cells }
}
set report [open $::env(WLVM_REPORT) a]
puts $report "check_setup [expr {$constrained ? {clean} : {failed}}]"
puts $report "electrical_violations [expr {[sta::max_slew_violation_count] + [sta::max_capacitance_violation_count] + [sta::max_fanout_violation_count]}]"
puts $report [format "setup_slack_ns %.4f" [sta::time_sta_ui [sta::worst_slack_cmd max]]]
puts $report [format "hold_slack_ns %.4f" [sta::time_sta_ui [sta::worst_slack_cmd min]]]
puts $report [format "die_area_um2 %.1f" [expr {[$die dx] * [$die dy] / $dbu / $dbu}]]
puts $report [format "core_area_um2 %.1f" [expr {[$core dx] * [$core dy] / $dbu / $dbu}]]
puts $report "cell_count $cells"

# Record each output's worst arrival after the rising edge at the clk port
# Only paths launched by clk count, so no path from an input port can set the figure.
foreach port [all_outputs] {
  set line "clock_to_output [get_full_name $port]"
  foreach edge {rise fall} {
    set ends [find_timing_paths -from [get_clocks clk] -${edge}_to $port -path_delay max]
    if {[llength $ends] == 1} {
      append line [format " %.4f" [sta::time_sta_ui [[lindex $ends 0] data_arrival_time]]]
    } else {
      append line " none"
    }
  }
  puts $report $line
}
close $report
