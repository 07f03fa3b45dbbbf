#!/bin/sh
# Stock ORFS flow of the logic, built under build/flow, on every core of the machine: plain nproc
# follows OMP_NUM_THREADS, which the sign-off sets to 1 for its benches, so the count is nproc --all.
set -e
AMADCO_ROOT=$(cd "$(dirname "$0")/.." && pwd)
export AMADCO_ROOT

# Waiting OpenMP threads sleep instead of spinning. The placer's parallel loops are
# too short on this small design to share out, and spinning threads multiplied its
# CPU on a busy machine without moving a cell.
export OMP_WAIT_POLICY=PASSIVE

exec make -f "$FLOW_HOME/Makefile" \
    DESIGN_CONFIG="$AMADCO_ROOT/flow/config.mk" \
    WORK_HOME="$AMADCO_ROOT/build/flow" \
    NUM_CORES="$(nproc --all)" "${@:-finish}"
