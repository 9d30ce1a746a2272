#!/bin/sh
# seqflow.sh RUN_DIR: rtl/tm_sequencer.sv through the stock OpenROAD-flow-scripts in $FLOW_HOME
# (sky130hd; flow/config.mk, flow/constraint.sdc), to the routed, filled and extracted design, with all
# its files under RUN_DIR/orfs. Then prints the routed DRC count and the worst setup and hold slack at
# the slow and fast corners (flow/reports.py). Exits non-zero if the flow fails or a figure can't be read.
set -eu
[ $# -eq 1 ] || { echo "usage: $0 RUN_DIR" >&2; exit 2; }
: "${FLOW_HOME:?FLOW_HOME is not set}"
here=$(cd "$(dirname "$0")" && pwd)
mkdir -p "$1"
run=$(cd "$1" && pwd)
work="$run/orfs"
rm -rf "$work"          # a fresh flow every time: no step is taken from an earlier run
mkdir -p "$work"
cd "$work"
# Two threads for OpenROAD; yosys-abc writes its temporary files under TMPDIR.
if ! TMPDIR=/tmp make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$here/config.mk" WORK_HOME="$work" \
        NUM_CORES=2 finish > "$run/flow.log" 2>&1; then
    tail -n 40 "$run/flow.log" >&2
    echo "seqflow: the flow failed (log: $run/flow.log)" >&2
    exit 1
fi
exec python3 "$here/reports.py" "$work"
