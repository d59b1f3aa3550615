export DESIGN_NAME     = wicta_ctrl
export DESIGN_NICKNAME = wicta_ctrl
export PLATFORM        = sky130hd

FLOW_SOURCE ?= $(realpath $(dir $(lastword $(MAKEFILE_LIST))))
WICTA_ROOT  ?= $(realpath $(FLOW_SOURCE)/..)

# SOURCES
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES      = $(sort $(wildcard $(WICTA_ROOT)/rtl/*.sv))
export SDC_FILE           = $(FLOW_SOURCE)/wicta_ctrl.sdc

# CORNERS
# Repair sees the slow and the fast corner together. flow/run.sh names their Liberty files in
# SLOW_LIB_FILES and FAST_LIB_FILES, and times each corner again alone after the flow.
export CORNERS = slow fast

# FLOORPLAN
# Global placement spreads the cells evenly over the core, just above the utilisation, which leaves the
# detailed router the fewest violations to clean up.
export CORE_UTILIZATION      = 50
export PLACE_DENSITY_LB_ADDON = 0.05

# ROUTING
export FASTROUTE_TCL = $(FLOW_SOURCE)/fastroute.tcl

# REPAIR
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.3
export TNS_END_PERCENT    = 100

# REPORTS
# The stage metrics cost minutes at every step. flow/timing.tcl writes every figure that the bench reads.
export SKIP_REPORT_METRICS = 1

# SYNTHESIS
# Each module keeps its own boundary, so that the synthesis report gives its cells, flip-flops and area.
# The constraints name registers by their module path (banks/fine_q).
export SYNTH_HIERARCHICAL = 1

# The loop filter's carry-save trees and prefix adders are kept as gates. Mapped to the kit's adder
# cells they became ripple chains, and the one-cycle path from the TDC word to the bank register took
# 24 ns at the slow corner against 12 ns as gates. abc maps for area, since every path but the div8
# count has a reference period.
export ADDER_MAP_FILE :=
export ABC_AREA = 1

# LEGALISATION
export PRE_DETAIL_PLACE_TCL            = $(FLOW_SOURCE)/padding.tcl
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(FLOW_SOURCE)/padding.tcl
export PRE_CTS_TCL                     = $(FLOW_SOURCE)/padding.tcl
export PRE_GLOBAL_ROUTE_TCL            = $(FLOW_SOURCE)/padding.tcl
