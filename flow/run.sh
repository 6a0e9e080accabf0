#!/bin/sh
# logic place and route
set -eu

flow=$(cd "$(dirname "$0")" && pwd)
run=${1:-}
if [ -z "$run" ] && [ -n "${SIGNOFF_DIR:-}" ]; then
  run=$SIGNOFF_DIR/flow
fi
if [ -z "$run" ]; then
  echo "run.sh: give a run folder, or run it from signoff" >&2
  exit 1
fi
: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"
for tool in make yosys openroad; do
  command -v $tool > /dev/null || { echo "run.sh: $tool is not on the PATH" >&2; exit 1; }
done

# Start from an empty run folder
rm -rf "$run"
mkdir -p "$run"
run=$(cd "$run" && pwd)
export TMPDIR=/tmp PDK_ROOT

# Run the stock flow stage by stage
for stage in synth floorplan place cts route finish; do
  echo "flow stage $stage"
  if ! make -C "$FLOW_HOME" DESIGN_CONFIG="$flow/config.mk" WORK_HOME="$run" NUM_CORES=2 $stage \
      > "$run/$stage.log" 2>&1; then
    tail -20 "$run/$stage.log"
    echo "run.sh: flow stage $stage failed, see $run/$stage.log" >&2
    exit 1
  fi
done

# Check the final design with the flow's own views and rules
setting() {
  make -s -C "$FLOW_HOME" DESIGN_CONFIG="$flow/config.mk" WORK_HOME="$run" print-$1 | sed -n "s/^$1: //p"
}
results=$run/results/sky130hd/hoypix_logic/base
echo "checking routes and timing of $results/6_final.odb"
if ! HOYPIX_RESULTS=$results HOYPIX_SDC=$flow/constraint.sdc \
    SLOW_LIB=$(setting SLOW_LIB_FILES) FAST_LIB=$(setting FAST_LIB_FILES) RCX_RULES=$(setting RCX_RULES) \
    openroad -no_splash -exit "$flow/report.tcl" > "$run/report.log" 2>&1; then
  tail -20 "$run/report.log"
  echo "run.sh: the check of the final design failed, see $run/report.log" >&2
  exit 1
fi
grep -E '^(Found [0-9]+ |(slow|fast) (setup|hold) slack )' "$run/report.log"
for figure in route_violations worst_slack_ns; do
  grep -E "^$figure = -?[0-9.]+$" "$run/report.log" || { echo "run.sh: no $figure in the check" >&2; exit 1; }
done
