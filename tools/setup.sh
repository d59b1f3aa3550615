#!/usr/bin/env bash
# Installs what the build and the benches import, and stops when a machine tool is missing.
set -euo pipefail

if ! python3 -c 'import numpy, matplotlib, pytest, gdstk' 2>/dev/null; then
    python3 -m pip install -q --disable-pip-version-check -r requirements.txt
fi

# APT PACKAGES
missing=()
command -v patch >/dev/null || missing+=(patch)
test -f /usr/include/gtest/gtest.h || missing+=(libgtest-dev)
if ((${#missing[@]})) && command -v apt-get >/dev/null; then
    apt-get update -qq
    DEBIAN_FRONTEND=noninteractive apt-get install -y -qq "${missing[@]}"
fi

# MACHINE TOOLS
for tool in signoff ngspice iverilog vvp verilator yosys g++ patch openroad klayout make; do
    command -v "$tool" >/dev/null || { echo "setup: missing tool $tool" >&2; exit 1; }
done
test -f "${FLOW_HOME:?setup: FLOW_HOME does not name the OpenROAD flow}/Makefile" \
    || { echo "setup: no OpenROAD flow under $FLOW_HOME" >&2; exit 1; }
test -d "$FLOW_HOME/platforms/sky130hd" || { echo "setup: the OpenROAD flow has no sky130hd platform" >&2; exit 1; }
test -f /usr/include/gtest/gtest.h || { echo "setup: GoogleTest headers are missing" >&2; exit 1; }
test -d "${PDK_ROOT:?setup: PDK_ROOT is not set}/sky130A" || { echo "setup: no sky130A kit under $PDK_ROOT" >&2; exit 1; }
for corner in ss_100C_1v60 ff_n40C_1v95; do
    test -f "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__$corner.lib" \
        || { echo "setup: no sky130_fd_sc_hd Liberty at $corner" >&2; exit 1; }
done
mkdir -p build && touch build/.setup
