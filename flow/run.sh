#!/usr/bin/env bash
# SQUEF sequencer through OpenROAD-flow-scripts

set -euo pipefail

project=$(cd "$(dirname "$0")/.." && pwd)
: "${FLOW_HOME:?FLOW_HOME must name the flow folder of OpenROAD-flow-scripts}"
output=${FLOW_OUTPUT:-$project/build/flow}
partial=$output.partial

# Start from an empty work folder
rm -rf "$partial"
mkdir -p "$partial"

# Run synthesis to the final layout
# The flow's own lvs target fails as installed, so it is not run; finish stops at the GDS.
echo "flow: running OpenROAD-flow-scripts into $output"
start=$SECONDS
make -C "$FLOW_HOME" --no-print-directory \
  DESIGN_CONFIG="$project/flow/config.mk" WORK_HOME="$partial" finish \
  >"$partial/make.log" 2>&1 || {
  echo "flow: make failed, see $partial/make.log" >&2
  tail -n 20 "$partial/make.log" >&2
  exit 1
}
echo "flow: finished in $((SECONDS - start)) s"

# Replace the previous run
rm -rf "$output"
mv "$partial" "$output"
