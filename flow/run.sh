#!/bin/bash
# usage: flow/run.sh RUN_FOLDER
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
run=${1:?run folder}
mkdir -p "$run"
run=$(cd "$run" && pwd)
results=$run/results/sky130hd/wake_seq/base
logs=$run/logs/sky130hd/wake_seq/base

# stock flow, two threads, every file under the run folder
rm -rf "$run/results" "$run/logs" "$run/reports" "$run/objects"
start=$(date +%s)
cd "$run"
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$run" NUM_CORES=2 \
  "$results/6_final.v" "$results/6_final.sdc" > "$run/flow.log" 2>&1 || {
  tail -30 "$run/flow.log"
  echo "the flow stopped"
  exit 1
}
echo "flow_seconds = $(($(date +%s) - start))"

for file in 6_final.odb 6_final.v 6_final.sdc 6_final.spef; do
  test -s "$results/$file" || { echo "the flow wrote no $file"; exit 1; }
done

# routing
violations=$(sed -n 's/.*Number of violations = \([0-9][0-9]*\).*/\1/p' "$logs/5_2_route.log" | tail -1)
test -n "$violations" || { echo "no violation count in 5_2_route.log"; exit 1; }
echo "route_violations = $violations"

# slack, each corner on its own
setup=""
hold=""
for corner in slow fast; do
  key=$(echo "$corner" | tr a-z A-Z)_LIB_FILES
  lib=$(make -s -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$run" "print-$key" | sed -n "s/^$key: *//p")
  test -s "$lib" || { echo "no Liberty for $corner"; exit 1; }
  FLOW_RESULTS=$results CORNER_LIB=$lib openroad -no_init -no_splash -threads 2 -exit "$root/flow/slack.tcl" \
    > "$run/slack_$corner.log" 2>&1 || { tail -20 "$run/slack_$corner.log"; echo "timing at $corner failed"; exit 1; }
  corner_setup=$(sed -n 's/^corner_setup_slack_ns = //p' "$run/slack_$corner.log")
  corner_hold=$(sed -n 's/^corner_hold_slack_ns = //p' "$run/slack_$corner.log")
  test -n "$corner_setup" -a -n "$corner_hold" || { echo "no slack at $corner"; exit 1; }
  echo "$corner: setup $corner_setup ns, hold $corner_hold ns"
  setup=$(python3 -c "print(min(float(v) for v in '$setup $corner_setup'.split()))")
  hold=$(python3 -c "print(min(float(v) for v in '$hold $corner_hold'.split()))")
done
echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
