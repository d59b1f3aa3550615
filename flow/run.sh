#!/usr/bin/env bash
# Usage: flow/run.sh WORK_FOLDER
set -euo pipefail

work=$(realpath -m "${1:?usage: flow/run.sh WORK_FOLDER}")
source_folder=$(cd "$(dirname "$0")" && pwd)
: "${FLOW_HOME:?FLOW_HOME must name the OpenROAD flow}"
: "${PDK_ROOT:?PDK_ROOT must name the kit}"
mkdir -p "$work/timing"

# Yosys's abc can hang with a long TMPDIR.
export TMPDIR=/tmp
export NUM_CORES=${NUM_CORES:-3}

# CORNERS
# The kit has no view at 1.71 V and 125 C, so the slow corner takes 1.6 V at 100 C, which is slower,
# and the fast corner 1.95 V at -40 C.
lib="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib"
export SLOW_LIB_FILES="$lib/sky130_fd_sc_hd__ss_100C_1v60.lib"
export FAST_LIB_FILES="$lib/sky130_fd_sc_hd__ff_n40C_1v95.lib"

# FLOW
make --no-print-directory -C "$FLOW_HOME" \
    DESIGN_CONFIG="$source_folder/config.mk" FLOW_SOURCE="$source_folder" WORK_HOME="$work" \
    NUM_CORES="$NUM_CORES" finish > "$work/flow.log" 2>&1 \
    || { tail -n 20 "$work/flow.log" >&2; echo "flow: the OpenROAD flow failed, see $work/flow.log" >&2; exit 1; }

# TIMING
# Each corner is timed alone on the routed design, with its own extraction and the SDC's 5 % derate.
results="$work/results/sky130hd/wicta_ctrl/base"
for corner in slow fast; do
    case $corner in
        slow) liberty=$SLOW_LIB_FILES scale=1.1 ;;
        fast) liberty=$FAST_LIB_FILES scale=0.9 ;;
    esac
    CORNER=$corner LIBERTY=$liberty RC_SCALE=$scale RESULTS="$results" SDC="$source_folder/wicta_ctrl.sdc" \
        REPORT="$work/timing/$corner.rpt" \
        openroad -no_splash -no_init -exit -threads "$NUM_CORES" "$source_folder/timing.tcl" \
        > "$work/timing_$corner.log" 2>&1 \
        || { tail -n 20 "$work/timing_$corner.log" >&2; echo "flow: timing at $corner failed" >&2; exit 1; }
done
