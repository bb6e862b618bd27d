#!/usr/bin/env bash
# logic: the control logic's self-checking testbench and reset test in Icarus
set -euo pipefail
out="${SIGNOFF_DIR:-build/logic}"
mkdir -p "$out"
iverilog -g2012 -Wall -o "$out/tb_kiestep_ctrl.vvp" rtl/kiestep_constants_pkg.sv tests/logic/tb_kiestep_ctrl.sv \
  rtl/kiestep_ctrl.sv
vvp -n "$out/tb_kiestep_ctrl.vvp" > "$out/logic.log"
grep -E '^(FAIL|UNKNOWN)' "$out/logic.log" | head -20 >&2 || true
for fig in failures unknown_outputs checks; do
  line=$(grep -E "^$fig = [0-9]+$" "$out/logic.log" | tail -1) || { echo "logic: no '$fig' in $out/logic.log" >&2; exit 1; }
  echo "$line"
done
