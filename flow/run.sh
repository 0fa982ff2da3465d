#!/usr/bin/env bash
# Wake sequencer place and route

set -euo pipefail

project=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
work=${SIGNOFF_DIR:-$project/build/flow}
work=$(mkdir -p "$work" && cd "$work" && pwd)
: "${FLOW_HOME:?FLOW_HOME must point to OpenROAD-flow-scripts/flow}"
: "${PDK_ROOT:?PDK_ROOT must hold sky130A}"

orfs=(make -f "$FLOW_HOME/Makefile" -C "$work"
      DESIGN_CONFIG="$project/flow/config.mk" WORK_HOME="$work"
      NUM_CORES=2)
results=$work/results/sky130hd/wake_sequencer/base

fail() {
    echo "flow: $*" >&2
    exit 1
}

# Start from a clean folder
rm -rf "$work"/logs "$work"/objects "$work"/reports "$work"/results
start=$SECONDS

# Run the stock flow step by step
for step in synth floorplan place cts route finish; do
    echo "flow: $step"
    if ! "${orfs[@]}" "$step" > "$work/make_$step.log" 2>&1; then
        tail -n 30 "$work/make_$step.log" >&2
        fail "$step failed, see $work/make_$step.log"
    fi
done
[[ -f $results/6_final.odb && -f $results/6_final.spef ]] || fail "final database or SPEF missing"
echo "flow: finished in $((SECONDS - start)) s"

# Read the routed block
echo "flow: timing and checks on 6_final.odb"
"${orfs[@]}" run RUN_SCRIPT="$project/flow/report.tcl" RUN_LOG_NAME_STEM=lervia_report \
    > "$work/make_report.log" 2>&1 || fail "final report failed, see $work/make_report.log"

# Print the figures
number='^-?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?$'
for name in setup_slack_ns hold_slack_ns violations; do
    value=$(sed -n "s/^lervia_$name \(.*\)\$/\1/p" "$work/make_report.log" | tail -n 1)
    [[ $value =~ $number ]] || fail "no number for $name in $work/make_report.log"
    printf -v "$name" '%s' "$value"
done
echo "setup_slack_ns = $setup_slack_ns"
echo "hold_slack_ns = $hold_slack_ns"
echo "violations = $violations"
