# Routed timing at one Liberty corner
foreach name {KT_LIB KT_CORNER KT_RESULTS KT_SDC} {
  if {![info exists ::env($name)]} { puts stderr "sta.tcl: $name is not set"; exit 1 }
}
set results $::env(KT_RESULTS)
set corner $::env(KT_CORNER)

read_liberty $::env(KT_LIB)
read_db $results/6_final.odb
read_spef $results/6_final.spef

# the SDC as built after the tree: propagated clocks, port budgets at the mean clock arrival
set ::clock_tree_built 1
source $::env(KT_SDC)
set_propagated_clock [all_clocks]
# the 5% derate, early and late (the SDC sets it too)
set_timing_derate -early 0.95
set_timing_derate -late 1.05
# a load set after the SPEF is timed wrongly until the SPEF is read again
read_spef $results/6_final.spef

check_setup -verbose
report_checks -path_delay max -format full_clock_expanded -fields {slew cap fanout} -digits 3
report_checks -path_delay min -format full_clock_expanded -fields {slew cap fanout} -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

# for the low-supply estimate (flow/estimate_075.py): the longest register-to-register path into a
# D pin, and the longest clock-to-output path, as JSON beside the log
if {[info exists ::env(KT_JSON)]} {
  set d_pins {}
  foreach pin [all_registers -data_pins] {
    if {[get_property $pin lib_pin_name] eq "D"} { lappend d_pins $pin }
  }
  sta::redirect_file_begin $::env(KT_JSON)_reg.json
  report_checks -from [all_registers -clock_pins] -to $d_pins -path_delay max -format json -fields {slew cap}
  sta::redirect_file_end
  sta::redirect_file_begin $::env(KT_JSON)_in.json
  report_checks -from [get_ports decision] -path_delay max -format json -fields {slew cap}
  sta::redirect_file_end
  sta::redirect_file_begin $::env(KT_JSON)_out.json
  report_checks -to [all_outputs] -path_delay max -group_path_count 20 -endpoint_path_count 1 -format json -fields {slew cap}
  sta::redirect_file_end
}

set setup [sta::worst_slack_cmd max]
set hold [sta::worst_slack_cmd min]
foreach {label value} [list setup $setup hold $hold] {
  if {abs($value) > 1e29} { puts stderr "sta.tcl: no $label path is timed at $corner"; exit 1 }
}
puts [format "KT_FIGURE setup_slack_ns_%s = %.4f" $corner [sta::time_sta_ui $setup]]
puts [format "KT_FIGURE hold_slack_ns_%s = %.4f" $corner [sta::time_sta_ui $hold]]

# cell area of the routed design: every placed instance but fillers (no decaps are placed)
set area 0.0
set dbu [[ord::get_db_block] getDbUnitsPerMicron]
foreach inst [[ord::get_db_block] getInsts] {
  set master [$inst getMaster]
  if {[$master isFiller]} continue
  set area [expr {$area + double([$master getWidth]) * [$master getHeight] / $dbu / $dbu}]
}
set core [[ord::get_db_block] getCoreArea]
puts [format "KT_FIGURE cell_area_um2 = %.2f" $area]
puts [format "KT_FIGURE core_area_um2 = %.2f" \
  [expr {double([$core dx]) * [$core dy] / $dbu / $dbu}]]
