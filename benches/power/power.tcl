read_liberty @LIBERTY@
read_verilog @NETLIST@
link_design wicta_ctrl

# CLOCKS
create_clock -name ref_clk -period 20 [get_ports ref_clk]
create_clock -name div8_clk -period 5 [get_ports div8_clk]
set_clock_groups -asynchronous -group ref_clk -group div8_clk

# ACTIVITY OF THE LOCKED RUN
# STA's read_vcd annotates pins only, and the trace names nets, so each traced bit goes to the output pin
# of the register that drives its net and to the input ports. The combinational logic takes its activity
# from them by propagation.
set activity [dict create]
set table [open @ACTIVITY@]
while {[gets $table line] >= 0} {
  dict set activity [lindex $line 0] [lrange $line 1 2]
}
close $table

proc plain {name} { return [string map {"\\" ""} $name] }

set inputs 0
foreach port [get_ports *] {
  if {[get_property $port direction] != "input"} continue
  if {[lsearch {ref_clk div8_clk} [get_full_name $port]] >= 0} continue
  set name [plain [get_full_name $port]]
  if {[dict exists $activity $name]} {
    lassign [dict get $activity $name] density duty
    set_power_activity -input_ports $port -density $density -duty $duty
    incr inputs
  }
}

set register_cells {^sky130_fd_sc_hd__(df|edf|sdf|dlx|dlr)}
set gate_cells {^sky130_fd_sc_hd__s?dlclkp}

set registers 0
set annotated 0
foreach cell [get_cells -hierarchical *] {
  if {![regexp $register_cells [get_property $cell ref_name]]} continue
  incr registers
  foreach pin [get_pins -quiet -of_objects $cell -filter "direction == output"] {
    set net [get_nets -quiet -of_objects $pin]
    if {$net == ""} continue
    set name [plain [get_full_name $net]]
    if {[dict exists $activity $name]} {
      lassign [dict get $activity $name] density duty
      set_power_activity -pins $pin -density $density -duty $duty
      incr annotated
      break
    }
  }
}
puts "registers = $registers"
puts "registers_annotated = $annotated"
puts "inputs_annotated = $inputs"

# GATED CLOCKS
# STA would give a gated clock the activity of the clock itself, or a probabilistic guess from its
# enable. Each gate's output takes the traced duty of its enable times the clock's activity instead, and
# the registers behind it take theirs from there.
set gates 0
set gates_annotated 0
foreach cell [get_cells -hierarchical *] {
  if {![regexp $gate_cells [get_property $cell ref_name]]} continue
  incr gates
  set name [get_full_name $cell]
  set enable [get_pins -quiet $name/GATE]
  set clock [get_pins -quiet $name/CLK]
  set gated [get_pins -quiet $name/GCLK]
  if {$enable == "" || $clock == "" || $gated == ""} continue
  set net [plain [get_full_name [get_nets -quiet -of_objects $enable]]]
  if {![dict exists $activity $net]} continue
  lassign [dict get $activity $net] density duty
  set_power_activity -pins $enable -density $density -duty $duty
  lassign [get_property $clock activity] clock_density clock_duty origin
  if {$origin != "clock"} continue
  set gated_density [expr {$duty * $clock_density * 1e-9}]
  set gated_duty [expr {$duty * $clock_duty}]
  set_power_activity -pins $gated -density $gated_density -duty $gated_duty
  puts "gated_clock [plain $name] $gated_density $gated_duty"
  incr gates_annotated
}
puts "clock_gates = $gates"
puts "clock_gates_annotated = $gates_annotated"

report_power -digits 6

# MODULES
# Leaf cells and flip-flops of each instance below the top. Cells of the top itself are listed as the
# top.
set modules [dict create top wicta_ctrl]
set instances {}
foreach instance [get_cells *] {
  if {[get_property $instance is_hierarchical]} {
    dict set modules [plain [get_full_name $instance]] [get_property $instance ref_name]
    lappend instances $instance
  }
}
set tally [dict create]
foreach cell [get_cells -hierarchical *] {
  if {[get_property $cell is_hierarchical]} continue
  set path [split [plain [get_full_name $cell]] /]
  set owner [expr {[llength $path] > 1 ? [lindex $path 0] : "top"}]
  dict incr tally "$owner cells"
  if {[regexp $register_cells [get_property $cell ref_name]]} { dict incr tally "$owner flops" }
}
puts "modules"
dict for {owner module} $modules {
  set cells [expr {[dict exists $tally "$owner cells"] ? [dict get $tally "$owner cells"] : 0}]
  set flops [expr {[dict exists $tally "$owner flops"] ? [dict get $tally "$owner flops"] : 0}]
  puts "module $owner $module $cells $flops"
}
puts "module_power"
report_power -instances $instances -digits 6
puts "end_module_power"
