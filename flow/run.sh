#!/usr/bin/env bash
# trim_decoder through the stock OpenROAD flow: flow/run.sh [WORK_FOLDER]
set -u
cd "$(dirname "$0")/.."
work=$(realpath -m "${1:-build/flow}")
: "${FLOW_HOME:?FLOW_HOME must name the OpenROAD flow}"
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}

# A stale run would leave its reports behind for the figures to read.
rm -rf "$work"
mkdir -p "$work"

# The flow's own LVS target is broken as installed, so only finish and drc run.
start=$(date +%s)
if ! make -C "$FLOW_HOME" --no-print-directory DESIGN_CONFIG="$PWD/flow/config.mk" \
    WORK_HOME="$work" NUM_CORES=1 finish drc >"$work/flow.log" 2>&1; then
  tail -n 40 "$work/flow.log" >&2
  echo "flow: the OpenROAD flow failed, see $work/flow.log" >&2
  exit 1
fi
echo "flow: finished in $(( $(date +%s) - start )) s, log in $work/flow.log"
