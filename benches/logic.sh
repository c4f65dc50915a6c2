#!/usr/bin/env bash
set -euo pipefail
out=${SIGNOFF_DIR:-build/logic}
mkdir -p "$out"
iverilog -g2012 -Wall -Wno-timescale -o "$out/rom_trim_reset_tb.vvp" rtl/rom_trim.sv tb/rom_trim_reset_tb.sv
vvp -n "$out/rom_trim_reset_tb.vvp" > "$out/rom_trim_reset_tb.log"
grep -E '^reset_unknowns = [0-9]+$' "$out/rom_trim_reset_tb.log" || {
  echo "logic.sh: the reset bench printed no reset_unknowns line" >&2; exit 1; }
