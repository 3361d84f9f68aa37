#!/usr/bin/env bash
#------------------------------------------------------------------------------
# run.sh   Stock ORFS flow and routed checks of alkif_cal
#------------------------------------------------------------------------------

set -euo pipefail

fail() {
  echo "flow: $*" >&2
  exit 1
}

ROOT=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
FLOW_DIR=$ROOT/flow
cd "$ROOT"

: "${FLOW_HOME:?FLOW_HOME must name the OpenROAD-flow-scripts flow folder}"
PDK_ROOT=${PDK_ROOT:-/opt/pdk}
export PDK_ROOT

RUN=${SIGNOFF_DIR:-$ROOT/build/flow}
mkdir -p "$RUN"
RUN=$(cd "$RUN" && pwd)

# The Liberty files of CORNERS in config.mk
LIB_DIR=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
declare -A LIBERTY=(
  [slow]=$LIB_DIR/sky130_fd_sc_hd__ss_100C_1v60.lib
  [fast]=$LIB_DIR/sky130_fd_sc_hd__ff_n40C_1v95.lib
)

for file in "$FLOW_HOME/Makefile" "$ROOT/rtl/alkif_cal.sv" "${LIBERTY[@]}"; do
  [[ -r $file ]] || fail "missing $file"
done
command -v openroad >/dev/null || fail "openroad is not on PATH"

#------------------------------------------------------------------------------
# Flow
#------------------------------------------------------------------------------

RESULTS=$RUN/results/sky130hd/alkif_cal/base
REPORTS=$RUN/reports/sky130hd/alkif_cal/base
LOGS=$RUN/logs/sky130hd/alkif_cal/base

# Every run starts clean, because make would keep results of an older
# configuration.
rm -rf "$RUN/logs" "$RUN/objects" "$RUN/reports" "$RUN/results"

# make runs in the run folder, so that nothing lands in FLOW_HOME.
start=$(date +%s)
if ! (cd "$RUN" && make --file="$FLOW_HOME/Makefile" \
        DESIGN_CONFIG="$FLOW_DIR/config.mk" WORK_HOME="$RUN" NUM_CORES=2 \
        "$LOGS/6_report.log") >"$RUN/flow.log" 2>&1; then
  tail -n 20 "$RUN/flow.log" >&2
  fail "the ORFS flow failed, see $RUN/flow.log"
fi

for file in "$RESULTS/6_final.odb" "$RESULTS/6_final.spef" "$LOGS/5_2_route.log"; do
  [[ -s $file ]] || fail "the flow left no $file"
done

# A clean route leaves an empty report.
[[ -f $REPORTS/5_route_drc.rpt ]] || fail "the flow left no $REPORTS/5_route_drc.rpt"

#------------------------------------------------------------------------------
# Routing violations
#------------------------------------------------------------------------------

drc_report=$(grep -c '^violation type:' "$REPORTS/5_route_drc.rpt" || true)
drc_log=$(sed -n 's/.*DRT-0199\].*Number of violations = \([0-9]\+\).*/\1/p' \
            "$LOGS/5_2_route.log" | tail -n 1)
[[ $drc_log =~ ^[0-9]+$ ]] || fail "no violation count in $LOGS/5_2_route.log"
[[ $drc_report == "$drc_log" ]] ||
  fail "route DRC report holds $drc_report violations, the route log $drc_log"

#------------------------------------------------------------------------------
# Slack and antennas, one corner at a time
#------------------------------------------------------------------------------

# extreme min|max NUMBER...
extreme() {
  awk 'BEGIN {
    best = ARGV[2]
    for (i = 3; i < ARGC; i++)
      if (ARGV[1] == "min" ? ARGV[i] + 0 < best + 0 : ARGV[i] + 0 > best + 0) best = ARGV[i]
    print best
  }' "$@"
}

declare -A figure

for corner in slow fast; do
  log=$RUN/final_$corner.log

  ALKIF_LIB=${LIBERTY[$corner]} ALKIF_ODB=$RESULTS/6_final.odb ALKIF_SDC=$FLOW_DIR/alkif_cal.sdc \
  ALKIF_SPEF=$RESULTS/6_final.spef \
    openroad -exit -no_init -threads 1 "$FLOW_DIR/final_sta.tcl" >"$log" 2>&1 ||
    fail "routed timing at $corner failed, see $log"

  for key in setup_slack_ns hold_slack_ns antenna_violations; do
    value=$(sed -n "s/^result $key = \(.*\)$/\1/p" "$log")
    [[ $value =~ ^-?[0-9]+(\.[0-9]+)?$ ]] || fail "no $key in $log"
    figure[$key]="${figure[$key]:-} $value"
  done
done

setup=$(extreme min ${figure[setup_slack_ns]})
hold=$(extreme min ${figure[hold_slack_ns]})
antennas=$(extreme max ${figure[antenna_violations]})

echo "elapsed_s = $(( $(date +%s) - start ))" >"$RUN/time.log"

echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
echo "drc_violations = $drc_log"
echo "antenna_violations = $antennas"
