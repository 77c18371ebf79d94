#!/usr/bin/env bash
# ----------------------------------------------------------------------
# run.sh   Stock ORFS flow of pll_ctrl, RTL to routed layout
# ----------------------------------------------------------------------
set -euo pipefail
cd "$(dirname "$0")/.."

# abc hangs with a long TMPDIR or a dumb terminal
export TMPDIR=/tmp
export TERM="${TERM:-xterm}"
[ "$TERM" = dumb ] && export TERM=xterm

: "${FLOW_HOME:?FLOW_HOME must name the ORFS flow folder}"
WORK_HOME="${WORK_HOME:-$PWD/build/flow}"
NUM_CORES="${NUM_CORES:-2}"
mkdir -p "$WORK_HOME"

# Routed layout, then KLayout's DRC of the final GDS
[ $# -eq 0 ] && set -- finish drc

make -C "$WORK_HOME" -f "$FLOW_HOME/Makefile" \
    DESIGN_CONFIG="$PWD/flow/config.mk" \
    WORK_HOME="$WORK_HOME" \
    NUM_CORES="$NUM_CORES" \
    "$@"
