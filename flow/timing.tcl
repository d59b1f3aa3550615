# Run by flow/run.sh with CORNER, LIBERTY, RC_SCALE, RESULTS, SDC and REPORT in the environment.

# DESIGN
read_db $::env(RESULTS)/6_final.odb
read_liberty $::env(LIBERTY)
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]
source $::env(FLOW_HOME)/platforms/sky130hd/setRC.tcl

# PARASITICS
# The flow's extraction rules are for the typical process. Resistance and capacitance are scaled up by
# 10 % at the slow corner and down by 10 % at the fast one, about the spread of the kit's corner rules.
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(FLOW_HOME)/platforms/sky130hd/rcx_patterns.rules
adjust_rc -res_factor $::env(RC_SCALE) -cc_factor $::env(RC_SCALE) -gndc_factor $::env(RC_SCALE)
set spef [file rootname $::env(REPORT)].spef
write_spef $spef
read_spef $spef

# LOADS OF A DRIVER
proc driver_loads { block name } {
  set term [$block findITerm $name]
  if { $term == "NULL" } {
    set term [$block findBTerm $name]
  }
  if { $term == "NULL" } {
    error "no pin or port named $name"
  }
  set net [$term getNet]
  if { $net == "NULL" } {
    return 0
  }
  set loads 0
  foreach iterm [$net getITerms] {
    if { [$iterm getIoType] == "INPUT" } {
      incr loads
    }
  }
  foreach bterm [$net getBTerms] {
    if { [$bterm getIoType] == "OUTPUT" } {
      incr loads
    }
  }
  return $loads
}

# SIZE
set block [ord::get_db_block]
set micron [expr { double([$block getDbUnitsPerMicron]) }]
set core [$block getCoreArea]
set core_area [expr { [$core dx] / $micron * [$core dy] / $micron }]
set cells 0
set cell_area 0.0
set clock_gates {}
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  set type [$master getType]
  if { $type == "CORE_SPACER" } {
    continue
  }
  set cell_area [expr { $cell_area + [$master getWidth] / $micron * [$master getHeight] / $micron }]
  if { $type != "CORE_WELLTAP" } {
    incr cells
  }
  if { [string match sky130_fd_sc_hd__dlclkp_* [$master getName]] } {
    lappend clock_gates [$inst getName]
  }
}

# REPORTS
set report [open $::env(REPORT) w]
puts $report "corner $::env(CORNER)"
puts $report "liberty $::env(LIBERTY)"
puts $report "rc_scale $::env(RC_SCALE)"
puts $report "setup_slack_ns [sta::format_time [sta::worst_slack_cmd max] 4]"
puts $report "hold_slack_ns [sta::format_time [sta::worst_slack_cmd min] 4]"
puts $report "cells $cells"
puts $report "cell_area_um2 [format %.1f $cell_area]"
puts $report "core_area_um2 [format %.1f $core_area]"
puts $report "utilisation_pct [format %.2f [expr { 100.0 * $cell_area / $core_area }]]"

# Gating checks end on the gate's GATE pin, and the worst slacks above include them.
puts $report "clock_gates [llength $clock_gates]"
if { [llength $clock_gates] > 0 } {
  set setup {}
  set hold {}
  foreach gate $clock_gates {
    set pin [sta::find_pin $gate/GATE]
    lappend setup [get_property $pin slack_max]
    lappend hold [get_property $pin slack_min]
  }
  puts $report "clock_gate_setup_slack_ns [format %.4f [lindex [lsort -real $setup] 0]]"
  puts $report "clock_gate_hold_slack_ns [format %.4f [lindex [lsort -real $hold] 0]]"
}

# Every driver that extraction left unannotated is listed with the loads on its net, so that the bench
# can tell a cell that drives nothing (a clock-tree load cell, a tie cell's spare output) from a failed
# extraction.
sta::redirect_string_begin
report_parasitic_annotation -report_unannotated
set annotation [sta::redirect_string_end]
puts -nonewline $report $annotation
foreach line [split $annotation "\n"] {
  if { [string match " *" $line] } {
    set name [string trim $line]
    puts $report "driver_loads $name [driver_loads $block $name]"
  }
}
close $report

report_checks -path_delay max -group_path_count 3 -fields {slew cap fanout} -digits 3 > [file rootname $::env(REPORT)]_setup.rpt
report_checks -path_delay min -group_path_count 3 -fields {slew cap fanout} -digits 3 > [file rootname $::env(REPORT)]_hold.rpt
report_check_types -max_slew -max_capacitance -max_fanout -violators > [file rootname $::env(REPORT)]_electrical.rpt
report_power > [file rootname $::env(REPORT)]_power.rpt
