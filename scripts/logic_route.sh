#!/usr/bin/env bash
# Route sar_logic through the stock OpenROAD flow in the given folder.
set -euo pipefail
cd "$(dirname "$0")/.."

export PROJECT_ROOT="$PWD"
work="$(realpath -m "$1")"

rm -rf "$work"
mkdir -p "$work"
cd "$work"
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$PROJECT_ROOT/flow/config.mk" WORK_HOME="$work" \
    NUM_CORES=2 finish > "$work/flow.log" 2>&1 || { tail -40 "$work/flow.log"; exit 1; }
