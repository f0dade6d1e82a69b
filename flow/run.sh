#!/usr/bin/env bash
# usage: flow/run.sh WORK_HOME
set -euo pipefail

flow_dir=$(cd "$(dirname "$0")" && pwd)
work_home=$(mkdir -p "$1" && cd "$1" && pwd)
: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"

# a fresh run every time, so no figure comes from an earlier one
for folder in logs objects reports results; do
  rm -rf "$work_home/$folder/sky130hd/lifecap_sequencer"
done

# the flow's stages up to the final report, no further
make -C "$FLOW_HOME" \
  DESIGN_CONFIG="$flow_dir/config.mk" \
  WORK_HOME="$work_home" \
  NUM_CORES="${FLOW_CORES:-2}" \
  OPENROAD_EXE="$(command -v openroad)" \
  YOSYS_EXE="$(command -v yosys)" \
  synth floorplan place cts route finish
