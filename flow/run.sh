#!/usr/bin/env bash
# ==============================================================================
# run.sh    encoder through the stock OpenROAD flow, then its figures
# ==============================================================================

set -euo pipefail
cd "$(dirname "$0")/.."

build=build/flow
reports=$build/reports/sky130hd/encoder/base

[ -f "${FLOW_HOME:-}/Makefile" ] || { echo "flow: no OpenROAD flow scripts at FLOW_HOME" >&2; exit 1; }
rm -rf "$build"
mkdir -p "$build"

# The flow's output goes to a file, because signoff would take its many
# "name = value" lines for figures. For the same reason the error lines shown
# on failure have '=' turned into ':'. Yosys's abc hangs when TMPDIR is long.
export TMPDIR=/tmp
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG=flow/config.mk > "$build/flow.log" 2>&1; then
  echo "flow: the OpenROAD flow failed, see $build/flow.log" >&2
  grep -m 5 'ERROR' "$build/flow.log" | tr '=' ':' >&2 || true
  exit 1
fi

# The timer only warns when the SDC names a clock or port that is missing, and
# the paths it meant are then left untimed, so any such warning fails the run.
if grep -m 5 '\[WARNING STA' "$build/flow.log" | tr '=' ':' >&2; then
  echo "flow: the timer warned on the constraints, see $build/flow.log" >&2
  exit 1
fi

python3 -m wolvane.flow_reports "$reports"
