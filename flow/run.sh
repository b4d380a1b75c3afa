#!/bin/bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
out=${1:?usage: flow/run.sh DIR}
mkdir -p "$out"
out=$(cd "$out" && pwd)

# Old results would be taken as up to date
rm -rf "$out/results" "$out/logs" "$out/reports" "$out/objects"

export ALTCOR_ROOT=$root
flow=(make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$out" NUM_CORES=1)

# Only the reader prints figures, so the tools' output goes to a log, and what is echoed of it
# on failure has its '=' signs replaced.
fail() {
  echo "flow failed in $1, see $out/flow.log:"
  tail -n 30 "$out/flow.log" | tr '=' ':'
  exit 1
}

echo "running the stock flow into $out"
"${flow[@]}" >> "$out/flow.log" 2>&1 || fail "the stock flow"

echo "timing the routed design at each corner"
"${flow[@]}" run RUN_SCRIPT="$root/flow/corners.tcl" RUN_LOG_NAME_STEM=7_corners \
  >> "$out/flow.log" 2>&1 || fail "the corner timing"
