#!/usr/bin/env bash
# =============================================================================
# run_flow.sh  -  wurl_ramp_seq through the kit's OpenROAD flow
# =============================================================================
#
# Everything that the flow writes goes under build/flow, which is emptied
# first. The flow's own `make lvs` fails as installed, so it is not called
# here, and LVS is left to signoff.

set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow

: "${FLOW_HOME:?FLOW_HOME must name the OpenROAD flow scripts}"

# Yosys's abc hangs with a long TMPDIR and no TERM.
export TMPDIR=/tmp
export PROJECT_ROOT=$root

rm -rf "$work"
mkdir -p "$work"

make -C "$FLOW_HOME" \
    DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$work" \
    finish 2>&1 | tee "$work/flow.log"
