#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."

export PALMAC_ROOT=$PWD
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
work=$PALMAC_ROOT/build/flow

# slowest and fastest Liberty over 1.6 to 1.95 V and -40 to 85 C; the hot
# corners gave 0.3 ns more setup and 0.02 ns more hold slack
libs=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
export SLOW_LIB_FILES=$libs/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES=$libs/sky130_fd_sc_hd__ff_n40C_1v95.lib

# one thread, since the flow shares the machine with the column's benches
rm -rf "$work"
mkdir -p "$work"
make -f "$FLOW_HOME/Makefile" --no-print-directory \
    DESIGN_CONFIG="$PALMAC_ROOT/flow/config.mk" WORK_HOME="$work" NUM_CORES=1 finish \
    >"$work/flow.log" 2>&1 || { tail -30 "$work/flow.log" >&2; exit 1; }

# slacks of the routed design on its extracted parasitics, both corners
export FLOW_RESULTS=$work/results/sky130hd/palmac_seq/base
export FLOW_SLACKS=$work/slack.rpt
openroad -no_init -no_splash -exit flow/timing.tcl >"$work/timing.log" 2>&1 \
    || { tail -30 "$work/timing.log" >&2; exit 1; }
tclsh tools/flow_figures.tcl "$FLOW_SLACKS" "$work/logs/sky130hd/palmac_seq/base/5_2_route.json"
