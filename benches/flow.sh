#!/usr/bin/env bash
# Command bench `flow`: the control logic through the kit's stock OpenROAD flow (flow/config.mk,
# flow/constraint.sdc), routed, then timed at the slow and fast corners with the 5 % derate.
# Prints violations (routing DRC errors plus antenna violations) and slack_ns (the worst of setup
# and hold over both corners); exits non-zero when the flow fails or a figure is missing.
set -euo pipefail
root=$(pwd)
work="${SIGNOFF_DIR:-$root/build/flow}"
mkdir -p "$work"
cd "$work"
export KIESTEP_ROOT="$root"
export TMPDIR=/tmp
export TERM=${TERM:-xterm}
cores=$(nproc)
[ "$cores" -gt 4 ] && cores=4
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
  NUM_CORES="$cores" finish > flow.log 2>&1 || { tail -40 flow.log >&2; echo "flow: the flow failed" >&2; exit 1; }
python3 "$root/flow/figures.py" "$work"
