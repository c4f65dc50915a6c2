#!/usr/bin/env bash
# logic bench (a command bench, no corners): the Icarus reset test of rom_trim.
# Prints reset_unknowns = N, the output bits seen unknown after reset. The self-checking bench
# around the real-number model (figure failures) is not built yet: it stays on signoff/pending.
set -euo pipefail
out=${SIGNOFF_DIR:-build/logic}
mkdir -p "$out"
iverilog -g2012 -Wall -Wno-timescale -o "$out/rom_trim_reset_tb.vvp" rtl/rom_trim.sv tb/rom_trim_reset_tb.sv
vvp -n "$out/rom_trim_reset_tb.vvp" > "$out/rom_trim_reset_tb.log"
grep -E '^reset_unknowns = [0-9]+$' "$out/rom_trim_reset_tb.log" || {
  echo "logic.sh: the reset bench printed no reset_unknowns line" >&2; exit 1; }
