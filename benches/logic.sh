#!/usr/bin/env bash
#------------------------------------------------------------------------------
# logic.sh   Self-checking calibration logic bench in Icarus
#------------------------------------------------------------------------------
# Builds and runs in the folder given, else in $SIGNOFF_DIR, else in
# build/logic/logic. A compile or simulation error, or a missing summary
# line, exits non-zero.
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
folder=${1:-${SIGNOFF_DIR:-$root/build/logic/logic}}
mkdir -p "$folder"
folder=$(cd "$folder" && pwd)

fail() {
    echo "logic: $*" >&2
    exit 1
}

for tool in iverilog vvp; do
    command -v "$tool" >/dev/null || fail "$tool is not on PATH"
done
version=$(iverilog -V 2>&1 | sed -n '1s/.*version \([0-9][0-9]*\)\..*/\1/p' || true)
[ "${version:-0}" -ge 13 ] || fail "$(command -v iverilog) is Icarus ${version:-of unknown version}, 13 is needed"

# the model reads its parameter file relative to the project root
cd "$root"
sources=(benches/alkif_cal_tb.sv rtl/alkif_cal.sv model/alkif_neuron_model.sv)
for file in "${sources[@]}" model/parameters_tt.txt; do
    [ -f "$file" ] || fail "$file is missing"
done

iverilog -g2012 -s alkif_cal_tb -o "$folder/alkif_cal_tb.vvp" "${sources[@]}" \
    || fail "compilation failed"

status=0
vvp -n "$folder/alkif_cal_tb.vvp" > "$folder/logic.log" 2>&1 || status=$?
cat "$folder/logic.log"
[ "$status" -eq 0 ] || fail "vvp exited with status $status"

for figure in failures checks; do
    grep -Eq "^$figure = [0-9]+$" "$folder/logic.log" || fail "no '$figure' line in $folder/logic.log"
done
