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

# A calling make's flags (-j with its job server, --output-sync) reach the flow's make through the
# environment and leave some of its rules undefined, so the flow starts from a clean make.
unset MAKEFLAGS MFLAGS MAKELEVEL

# Make runs from the output folder, because some steps write into their working folder and that
# must never be FLOW_HOME.
exec make -C "$out" -f "$FLOW_HOME/Makefile" --no-print-directory \
    DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$out" FLOW_VARIANT=base NUM_CORES=2 \
    "$@"
