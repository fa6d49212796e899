#!/bin/sh
# ------------------------------------------------------------------
# run.sh
# Runs the OpenROAD flow of thr_search
# ------------------------------------------------------------------
# usage: flow/run.sh [work folder]   (default build/flow)
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
work=${1:-$root/build/flow}
mkdir -p "$work"
work=$(cd "$work" && pwd)

# Yosys's ABC needs a writable TMPDIR.
TMPDIR=/tmp exec make -C "${FLOW_HOME:?FLOW_HOME is not set}" \
    DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$work" \
    NUM_CORES=3 \
    finish
