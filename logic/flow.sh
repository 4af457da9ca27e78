#!/usr/bin/env bash
# halrail_ctrl through the stock flow
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow

# check the tools
: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"
for tool in yosys openroad klayout make; do
  command -v "$tool" >/dev/null || { echo "flow: $tool is not installed" >&2; exit 1; }
done

# start from an empty folder, so that no step of an earlier run is reused
rm -rf "$work"
mkdir -p "$work"

# The stock flow's makefile is not safe under a parallel make, so it must not
# inherit a job server from a caller running with -j.
unset MAKEFLAGS MFLAGS

# Yosys's abc hangs with a long TMPDIR or a dumb terminal, so both are set.
export TMPDIR=/tmp
export TERM=xterm
export WORK_HOME=$work
export FLOW_VARIANT=base
export NUM_CORES=3
export OR_SEED=17

echo "flow: running halrail_ctrl into $work" >&2
start=$SECONDS
if ! (cd "$work" && make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/logic/flow/config.mk" \
      WORK_HOME="$work" FLOW_VARIANT=base NUM_CORES=3 OR_SEED=17 finish) > "$work/flow.log" 2>&1; then
  tail -n 30 "$work/flow.log" >&2
  echo "flow: failed, see $work/flow.log" >&2
  exit 1
fi

# the routed layout and the netlist must both be there
results=$work/results/sky130hd/halrail_ctrl/base
for file in 6_final.gds 6_final.v 6_final.odb; do
  test -s "$results/$file" || { echo "flow: $results/$file is missing" >&2; exit 1; }
done
echo "flow: done in $((SECONDS - start)) s, layout in $results/6_final.gds" >&2
