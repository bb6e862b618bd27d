#!/usr/bin/env bash
# flow: the control logic through the kit's OpenROAD flow, timed at the slow and fast corners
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
  NUM_CORES="$cores" finish > flow.log 2>&1 || { echo "flow: the flow failed, see $work/flow.log" >&2; exit 1; }
python3 "$root/flow/figures.py" "$work"
