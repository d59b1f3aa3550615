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

set registers 0
set annotated 0
foreach cell [get_cells -hierarchical *] {
  if {![regexp {^sky130_fd_sc_hd__(df|edf|sdf|dl)} [get_property $cell ref_name]]} continue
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

report_power -digits 6
