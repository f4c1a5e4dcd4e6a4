#!/bin/sh
# CPU time of process $1 so far, user and system, as a line of the run's log
set -eu
ticks=$(getconf CLK_TCK)
awk -v ticks="$ticks" '{ sub(/^.*\) /, ""); printf "cpu seconds: %.2f\n", ($12 + $13) / ticks }' "/proc/$1/stat"
