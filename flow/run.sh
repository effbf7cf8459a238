#!/bin/bash
# usage: flow/run.sh RUN_FOLDER
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
run=${1:?run folder}
mkdir -p "$run"
run=$(cd "$run" && pwd)
results=$run/results/sky130hd/channel_logic/base
logs=$run/logs/sky130hd/channel_logic/base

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
echo "flow run time: $(($(date +%s) - start)) s"

for file in 6_final.odb 6_final.v 6_final.sdc 6_final.spef; do
  test -s "$results/$file" || { echo "the flow wrote no $file"; exit 1; }
done

# slack, each corner on its own
for corner in slow fast; do
  key=$(echo "$corner" | tr a-z A-Z)_LIB_FILES
  lib=$(make -s -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$run" "print-$key" | sed -n "s/^$key: *//p")
  test -s "$lib" || { echo "no Liberty for $corner"; exit 1; }
  FLOW_RESULTS=$results CORNER_LIB=$lib openroad -no_init -no_splash -threads 2 -exit "$root/flow/slack.tcl" \
    > "$run/slack_$corner.log" 2>&1 || { tail -20 "$run/slack_$corner.log"; echo "timing at $corner failed"; exit 1; }
  sed -n "s/^corner_\([a-z]*\)_slack_ns = \(.*\)/$corner corner: \1 slack \2 ns/p" "$run/slack_$corner.log"
done

python3 "$root/scripts/flow_figures.py" "$logs/5_2_route.log" "$run/slack_slow.log" "$run/slack_fast.log"
