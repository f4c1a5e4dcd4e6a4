#!/bin/sh
# Stock ORFS flow of plavon_ready for ihp-sg13g2. Usage: flow/run.sh [OUT [TARGET...]]
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
out=${1:-$root/build/flow}
[ $# -gt 0 ] && shift
[ $# -gt 0 ] || set -- finish
: "${FLOW_HOME:?FLOW_HOME must name the OpenROAD-flow-scripts flow folder}"
mkdir -p "$out"
out=$(cd "$out" && pwd)

# Make runs from the output folder, because some steps write into their working folder and that
# must never be FLOW_HOME.
exec make -C "$out" -f "$FLOW_HOME/Makefile" --no-print-directory \
    DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$out" FLOW_VARIANT=base NUM_CORES=2 \
    "$@"
