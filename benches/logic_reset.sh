#!/usr/bin/env bash
#------------------------------------------------------------------------------
# logic_reset.sh   Icarus reset test of the calibration logic
#------------------------------------------------------------------------------
# Builds and runs in the folder given, else in $SIGNOFF_DIR, else in
# build/logic/reset. A compile or simulation error, or a missing summary
# line, exits non-zero.
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
folder=${1:-${SIGNOFF_DIR:-$root/build/logic/reset}}
mkdir -p "$folder"
folder=$(cd "$folder" && pwd)

fail() {
    echo "logic_reset: $*" >&2
    exit 1
}

for tool in iverilog vvp; do
    command -v "$tool" >/dev/null || fail "$tool is not on PATH"
done
version=$(iverilog -V 2>&1 | sed -n '1s/.*version \([0-9][0-9]*\)\..*/\1/p' || true)
[ "${version:-0}" -ge 13 ] || fail "$(command -v iverilog) is Icarus ${version:-of unknown version}, 13 is needed"

cd "$root"
sources=(benches/alkif_cal_reset_tb.sv rtl/alkif_cal.sv)
for file in "${sources[@]}"; do
    [ -f "$file" ] || fail "$file is missing"
done

iverilog -g2012 -s alkif_cal_reset_tb -o "$folder/alkif_cal_reset_tb.vvp" "${sources[@]}" \
    || fail "compilation failed"

status=0
vvp -n "$folder/alkif_cal_reset_tb.vvp" > "$folder/logic_reset.log" 2>&1 || status=$?
cat "$folder/logic_reset.log"
[ "$status" -eq 0 ] || fail "vvp exited with status $status"

grep -Eq '^unknown_outputs = [0-9]+$' "$folder/logic_reset.log" \
    || fail "no 'unknown_outputs' line in $folder/logic_reset.log"
