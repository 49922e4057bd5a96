#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."

export TMPDIR=/tmp
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
export FLOW_HOME=${FLOW_HOME:-/opt/orfs/flow}
export HULRX_ROOT=$PWD
export HULRX_SDC=$PWD/flow/hulrx_seq.sdc

work=$(realpath -m "${SIGNOFF_DIR:-build/flow}")
results=$work/results/sky130hd/hulrx_seq/base
rm -rf "$work"/{logs,objects,reports,results}
mkdir -p "$work"

# ends of 1.62 to 1.98 V and -40 to 85 C as near as the kit has them
library=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
export SLOW_LIB_FILES=$library/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES=$library/sky130_fd_sc_hd__ff_n40C_1v95.lib
typical=$library/sky130_fd_sc_hd__tt_025C_1v80.lib

started=$(date +%s)
if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$PWD/flow/config.mk" WORK_HOME="$work" NUM_CORES=2 \
        > "$work/flow.log" 2>&1; then
    tail -n 40 "$work/flow.log"
    echo "run.sh: the flow failed, see $work/flow.log" >&2
    exit 1
fi
echo "flow took $(( $(date +%s) - started )) s"

session() {
    local script=$1 liberty=$2 log=$3
    HULRX_RESULTS=$results HULRX_LIBERTY=$liberty HULRX_REPORT=$work/$log.rpt \
        openroad -exit -no_init -no_splash "flow/$script" > "$work/$log.log" 2>&1 || {
        cat "$work/$log.log"
        echo "run.sh: $script failed on $liberty" >&2
        exit 1
    }
}

session timing.tcl "$SLOW_LIB_FILES" timing_slow
session timing.tcl "$FAST_LIB_FILES" timing_fast
session typical.tcl "$typical" typical

python3 -m hulrx.flow_report "$work"
