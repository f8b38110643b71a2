#!/bin/sh
# ------------------------------------------------------------------------------
# run.sh : dll_logic through the stock ORFS flow
# ------------------------------------------------------------------------------
# Usage: flow/run.sh [WORK]   (work, logs, reports and results under WORK,
# build/flow by default)

set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
work=${1:-$root/build/flow}

# make runs inside FLOW_HOME, so a relative folder would land there
case $work in
    /*) ;;
    *)  work=$(pwd)/$work ;;
esac

if [ -z "${FLOW_HOME:-}" ] || [ ! -f "$FLOW_HOME/Makefile" ]; then
    echo "run.sh: FLOW_HOME does not hold the ORFS flow" >&2
    exit 1
fi

# A run starts clean, so no stage is taken from an earlier one.
rm -rf "$work"
mkdir -p "$work"

exec make -C "$FLOW_HOME" \
    DESIGN_CONFIG="$root/flow/config.mk" \
    PROJECT_ROOT="$root" \
    WORK_HOME="$work" \
    NUM_CORES=2 \
    finish
