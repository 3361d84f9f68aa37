#!/usr/bin/env bash
#------------------------------------------------------------------------------
# logic.sh   Calibration logic testbenches in Icarus
#------------------------------------------------------------------------------
# bash benches/logic.sh TESTBENCH FIGURE... runs benches/TESTBENCH.sv with the
# logic and the model in $SIGNOFF_DIR, else in build/logic/TESTBENCH. A
# compile or simulation error, or a missing "FIGURE = N" line, exits non-zero.
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)

fail() {
    echo "logic: $*" >&2
    exit 1
}

[ $# -ge 2 ] || fail "usage: logic.sh TESTBENCH FIGURE..."
bench=$1
shift
folder=${SIGNOFF_DIR:-$root/build/logic/$bench}
mkdir -p "$folder"
folder=$(cd "$folder" && pwd)

for tool in iverilog vvp; do
    command -v "$tool" >/dev/null || fail "$tool is not on PATH"
done
version=$(iverilog -V 2>&1 | sed -n '1s/.*version \([0-9][0-9]*\)\..*/\1/p' || true)
[ "${version:-0}" -ge 13 ] || fail "$(command -v iverilog) is Icarus ${version:-of unknown version}, 13 is needed"

# the model reads its parameter file relative to the project root
cd "$root"
sources=("benches/$bench.sv" rtl/alkif_cal.sv model/alkif_neuron_model.sv)
for file in "${sources[@]}" model/parameters_tt.txt; do
    [ -f "$file" ] || fail "$file is missing"
done

iverilog -g2012 -s "$bench" -o "$folder/$bench.vvp" "${sources[@]}" || fail "compilation failed"

status=0
vvp -n "$folder/$bench.vvp" > "$folder/$bench.log" 2>&1 || status=$?
cat "$folder/$bench.log"
[ "$status" -eq 0 ] || fail "vvp exited with status $status"

for figure in "$@"; do
    grep -Eq "^$figure = [0-9]+$" "$folder/$bench.log" || fail "no '$figure' line in $folder/$bench.log"
done
