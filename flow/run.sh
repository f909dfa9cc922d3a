#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
flow_dir=$root/flow

# under signoff the flow works in the run folder, by hand in build/flow
work=${SIGNOFF_DIR:+$SIGNOFF_DIR/orfs}
work=${work:-$root/build/flow}
jobs=${FLOW_JOBS:-2}

fail() {
    echo "flow: $*" >&2
    exit 1
}

# tools
: "${FLOW_HOME:?FLOW_HOME must name the ORFS flow folder}"
test -f "$FLOW_HOME/Makefile" || fail "no ORFS Makefile in $FLOW_HOME"
for tool in make yosys openroad sta klayout python3; do
    command -v "$tool" >/dev/null || fail "$tool is missing"
done
test -x /usr/bin/time || fail "/usr/bin/time is missing"

orfs=(make -C "$FLOW_HOME" DESIGN_CONFIG="$flow_dir/config.mk" WORK_HOME="$work" NUM_CORES="$jobs")

# the flow's own Liberty files, for timing one corner at a time
declare -A liberty
for corner in slow fast; do
    key=${corner^^}_LIB_FILES
    liberty[$corner]=$("${orfs[@]}" -s "print-$key" | sed -n "s/^$key: //p")
    test -f "${liberty[$corner]}" || fail "no single $corner Liberty file in $key (${liberty[$corner]})"
done

# flow, from a clean folder
rm -rf "$work"
mkdir -p "$work"
if ! /usr/bin/time -f 'wall %e s, user %U s, sys %S s' -o "$work/time.txt" \
        "${orfs[@]}" >"$work/flow.log" 2>&1; then
    tail -n 40 "$work/flow.log" >&2
    fail "the ORFS flow failed, see $work/flow.log"
fi
echo "flow: $(tail -n 1 "$work/time.txt"), log in $work/flow.log" >&2

results=$work/results/ihp-sg13g2/amebrx_seq/base
reports=$work/reports/ihp-sg13g2/amebrx_seq/base
logs=$work/logs/ihp-sg13g2/amebrx_seq/base
for file in "$results/6_final.odb" "$results/6_final.v" "$results/6_final.spef" \
        "$results/6_final.gds" "$logs/5_2_route.log"; do
    test -s "$file" || fail "the flow left no $file"
done

# reads one "name = number" line of a file
figure() {
    local value
    value=$(sed -n "s/^$2 = \(-\?[0-9][0-9.e+-]*\)\$/\1/p" "$1" | tail -n 1)
    [[ -n $value ]] || fail "no $2 in $1"
    echo "$value"
}

# detailed-route DRC, from its report and the router's last count, which must agree
drc_report=$reports/5_route_drc.rpt
test -f "$drc_report" || fail "no DRC report $drc_report"
drc=$(grep -c 'violation type' "$drc_report" || true)
drc_log=$(sed -n 's/.*Number of violations = \([0-9]\+\)\..*/\1/p' "$logs/5_2_route.log" | tail -n 1)
[[ -n $drc_log ]] || fail "no violation count in $logs/5_2_route.log"
[[ $drc == "$drc_log" ]] || fail "the DRC report lists $drc violations, the router counted $drc_log"

# antennas, cells and area on the final database
SEQ_RESULTS=$results openroad -no_init -no_splash -exit "$flow_dir/check.tcl" \
    >"$work/check.log" 2>&1 || fail "the check of the final database failed, see $work/check.log"
antenna=$(figure "$work/check.log" antenna_violations)
cells=$(figure "$work/check.log" cells)
area=$(figure "$work/check.log" cell_area_um2)

# timing, one corner at a time
declare -A setup hold
for corner in slow fast; do
    log=$work/timing_$corner.log
    SEQ_LIBERTY=${liberty[$corner]} SEQ_RESULTS=$results SEQ_SDC=$flow_dir/constraint.sdc \
        sta -no_init -exit "$flow_dir/timing.tcl" >"$log" 2>&1 \
        || fail "timing at the $corner corner failed, see $log"
    setup[$corner]=$(figure "$log" setup_slack)
    hold[$corner]=$(figure "$log" hold_slack)
done

worse() {
    awk -v a="$1" -v b="$2" 'BEGIN { print (a + 0 < b + 0) ? a : b }'
}

echo "violations = $((drc + antenna))"
echo "drc_violations = $drc"
echo "antenna_violations = $antenna"
echo "setup_slack_ns = $(worse "${setup[slow]}" "${setup[fast]}")"
echo "hold_slack_ns = $(worse "${hold[slow]}" "${hold[fast]}")"
for corner in slow fast; do
    echo "setup_slack_${corner}_ns = ${setup[$corner]}"
    echo "hold_slack_${corner}_ns = ${hold[$corner]}"
done
echo "cells = $cells"
echo "cell_area_um2 = $area"
