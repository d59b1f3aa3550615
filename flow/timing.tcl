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

# REPORTS
set report [open $::env(REPORT) w]
puts $report "corner $::env(CORNER)"
puts $report "liberty $::env(LIBERTY)"
puts $report "rc_scale $::env(RC_SCALE)"
puts $report "setup_slack_ns [sta::format_time [sta::worst_slack_cmd max] 4]"
puts $report "hold_slack_ns [sta::format_time [sta::worst_slack_cmd min] 4]"
close $report
report_parasitic_annotation >> $::env(REPORT)

report_checks -path_delay max -group_path_count 3 -fields {slew cap fanout} -digits 3 > [file rootname $::env(REPORT)]_setup.rpt
report_checks -path_delay min -group_path_count 3 -fields {slew cap fanout} -digits 3 > [file rootname $::env(REPORT)]_hold.rpt
report_check_types -max_slew -max_capacitance -max_fanout -violators > [file rootname $::env(REPORT)]_electrical.rpt
