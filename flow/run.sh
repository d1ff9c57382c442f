#!/bin/bash
set -euo pipefail

root=$PWD
work=${SIGNOFF_DIR:-build/flow}
mkdir -p "$work"
work=$(cd "$work" && pwd)
reports=$work/reports/sky130hd/hostrim_tmc/base

# Keep TMPDIR short because Yosys's abc hangs when TERM is unset and TMPDIR is long.
export TMPDIR=/tmp

# FLOW
rm -rf "$work"/logs "$work"/objects "$work"/reports "$work"/results
if ! make -C "$work" -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
        NUM_CORES=2 finish > "$work/flow.log" 2>&1; then
    tail -n 30 "$work/flow.log" >&2
    echo "flow failed, see $work/flow.log" >&2
    exit 1
fi

# REPORTS
for report in 5_route_drc.rpt 6_finish.rpt; do
    [[ -f $reports/$report ]] || { echo "missing $reports/$report" >&2; exit 1; }
done

# Worst slack over every path group of one report_checks section. Without -scenes the
# flow's final report takes each group's worst path over both corners.
worst_slack() {
    awk -v section="finish report_checks -path_delay $1" '
        /^finish / { inside = ($0 == section) }
        inside && / slack \((MET|VIOLATED)\)$/ { print $1 }
    ' "$reports/6_finish.rpt" | sort -g | head -n 1
}

violations=$(grep -c '^violation type' "$reports/5_route_drc.rpt" || true)
setup=$(worst_slack max)
hold=$(worst_slack min)

# FIGURES
number='^-?[0-9]+(\.[0-9]+)?$'
for value in "$violations" "$setup" "$hold"; do
    [[ $value =~ $number ]] || { echo "unparsed figure '$value'" >&2; exit 1; }
done
echo "violations = $violations"
echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
