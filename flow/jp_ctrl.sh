#!/usr/bin/env bash
# Jinpeak controller flow
set -euo pipefail

root="$(cd "$(dirname "$0")/.." && pwd)"
work="$(mkdir -p "${1:-$root/build/flow}" && cd "${1:-$root/build/flow}" && pwd)"

: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"
for tool in yosys openroad klayout; do
    command -v "$tool" >/dev/null || { echo "flow: $tool is missing"; exit 1; }
done

echo "flow: jp_ctrl on sky130hd in $work"
make -C "$FLOW_HOME" --no-print-directory \
    DESIGN_CONFIG="$root/flow/config.mk" \
    JP_ROOT="$root" \
    WORK_HOME="$work" \
    FLOW_VARIANT=base \
    NUM_CORES="${FLOW_CORES:-2}" \
    finish > "$work/flow.log" 2>&1 || { tail -30 "$work/flow.log"; echo "flow: failed, see $work/flow.log"; exit 1; }

echo "flow: finished, results in $work/results/sky130hd/jp_ctrl/base"
