#!/usr/bin/env bash
set -euo pipefail
out=${SIGNOFF_DIR:-build/logic}
mkdir -p "$out"
iverilog -g2012 -Wall -Wno-timescale -o "$out/rom_trim_reset_tb.vvp" rtl/rom_trim.sv tb/rom_trim_reset_tb.sv
vvp -n "$out/rom_trim_reset_tb.vvp" > "$out/rom_trim_reset_tb.log"
grep -E '^reset_unknowns = [0-9]+$' "$out/rom_trim_reset_tb.log" || {
  echo "logic.sh: the reset bench printed no reset_unknowns line" >&2; exit 1; }

# search bench around the model, once for each parameter file
words=build/rom/expected.txt
corner_params=(tests/cases/model/*.txt)
logic_params=(tests/cases/model_logic/*.txt)
[ -f "$words" ] || { echo "logic.sh: no $words (make array)" >&2; exit 1; }
iverilog -g2012 -Wall -Wno-timescale -o "$out/rom_trim_model_tb.vvp" \
  rtl/rom_trim.sv rtl/rom_model.sv tb/rom_trim_model_tb.sv

# a file under model_logic is named for its first passing code: no_pass or pass_at_N
failures=0
for p in "${corner_params[@]}" "${logic_params[@]}"; do
  [ -f "$p" ] || { echo "logic.sh: no parameter file $p" >&2; exit 1; }
  name=$(basename "$p" .txt)
  declared=()
  case $p in
    tests/cases/model_logic/no_pass.txt)        declared=(+first_pass=-1) ;;
    tests/cases/model_logic/pass_at_[0-7].txt)  declared=("+first_pass=${name#pass_at_}") ;;
    tests/cases/model_logic/*)
      echo "logic.sh: $p is named for no first pass" >&2; exit 1 ;;
  esac
  log=$out/rom_trim_model_tb.$(basename "$(dirname "$p")").$name.log
  if ! vvp -n "$out/rom_trim_model_tb.vvp" +model_params="$p" +rom_words="$words" \
       "${declared[@]}" > "$log" 2>&1; then
    tail -5 "$log" >&2
    echo "logic.sh: the model bench did not run on $p" >&2
    exit 1
  fi
  n=$(grep -E '^failures = [0-9]+$' "$log" | tail -1 | cut -d' ' -f3)
  if [ -z "$n" ] || [ "$(grep -cE '^failures = ' "$log")" -ne 1 ]; then
    echo "logic.sh: the model bench printed no single failures line on $p" >&2
    exit 1
  fi
  grep -E '^ *FAIL ' "$log" || true
  echo "$name: $(grep -E '^[0-9]+ passed, [0-9]+ failed$' "$log")"
  failures=$((failures + n))
done
echo "failures = $failures"
