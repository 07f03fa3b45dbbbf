#!/bin/sh
# Stock ORFS flow of the logic, built under build/flow
set -e
AMADCO_ROOT=$(cd "$(dirname "$0")/.." && pwd)
export AMADCO_ROOT
exec make -f "$FLOW_HOME/Makefile" \
    DESIGN_CONFIG="$AMADCO_ROOT/flow/config.mk" \
    WORK_HOME="$AMADCO_ROOT/build/flow" \
    NUM_CORES=4 "${@:-finish}"
