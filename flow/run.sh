#!/bin/sh
set -eu

flow_dir=$(cd "$(dirname "$0")" && pwd)
work=${1:-build/flow}
mkdir -p "$work"
work=$(cd "$work" && pwd)

# Yosys's abc can hang under a long TMPDIR.
export TMPDIR=/tmp

cd "$work"
exec make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$flow_dir/config.mk" WORK_HOME="$work" \
    NUM_CORES="${NUM_CORES:-1}" finish
