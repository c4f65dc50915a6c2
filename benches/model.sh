#!/usr/bin/env bash
set -euo pipefail
root=$(pwd)
dir=${SIGNOFF_DIR:?model.sh runs under signoff: no SIGNOFF_DIR}
header=${SIGNOFF_HEADER:?no SIGNOFF_HEADER}
netlist=${SIGNOFF_NETLIST:?no SIGNOFF_NETLIST}
kitcells=${PDK_ROOT:-/opt/pdk}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
words=build/rom/expected.txt
for f in "$header" "$netlist" "$kitcells" "$words"; do
  [ -s "$f" ] || { echo "model.sh: no $f" >&2; exit 1; }
done

fail() { echo "model.sh: $*" >&2; exit 1; }

# ngspice as the kit wants it, one thread a run
cat > "$dir/.spiceinit" <<INIT
set num_threads=1
set ng_nomodcheck
set ngbehavior=hsa
INIT
export SPICE_USERINIT_DIR=$dir

# a deck from benches/, on this corner's models and netlists, with NAME=VALUE in place of the
# value on its .param line
spice() {
  local name=$1 set=""; shift
  for p in "$@"; do set="$set; /^\.param /s/\b${p%%=*}=[^ ]*/$p/"; done
  {
    sed -n 1p "benches/$name.sp"
    echo ".include $header"
    echo ".include $netlist"
    echo ".include $kitcells"
    sed "1d; s#\\\$ROOT#$root#g$set" "benches/$name.sp"
  } > "$dir/$name.sp"
  (cd "$dir" && ngspice -b "$name.sp" > "$name.log" 2>&1) || fail "$name.sp failed (see $dir/$name.log)"
  ! grep -q '^Error' "$dir/$name.log" || fail "$name.sp: errors in $dir/$name.log"
}

# a figure that a log printed, once
figure() { tclsh benches/model_post.tcl figure "$dir/$1.log" "$2"; }

# block benches
spice model_path
spice model_replica
spice model_column
spice model_sa
spice sa_offset

# the model's parameters
params=$dir/model_params.txt
tclsh benches/model_post.tcl params "$dir" "${SIGNOFF_CORNER:?no SIGNOFF_CORNER}" "${SIGNOFF_VDD:?no SIGNOFF_VDD}" \
  > "$params" || fail "the block benches left a parameter out"

# the model through the search and a read of words 2 and 3
iverilog -g2012 -Wall -Wno-timescale -o "$dir/model_read_tb.vvp" rtl/rom_model.sv rtl/rom_trim.sv tb/model_read_tb.sv ||
  fail "the model does not compile"
vvp -n "$dir/model_read_tb.vvp" +model_params="$params" +rom_words="$words" > "$dir/model_read_tb.log" ||
  fail "the model's run failed (see $dir/model_read_tb.log)"
code=$(figure model_read_tb trim_code)

# the macro at the model's landing code
spice model_read "code=$code"

# the macro's reference reads at the model's first pass and the code below it
[ "$(figure model_read_tb trim_fail)" = 0 ] || fail "the model's search ended in trim_fail"
hi=$((code - 1))
lo=$(( code >= 2 ? code - 2 : 0 ))
spice model_landing "lo=$lo" "hi=$hi"
tclsh benches/model_post.tcl compare "$dir" || fail "no comparison of the model's read with the macro's"
