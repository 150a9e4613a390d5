#!/usr/bin/env bash
# Logic flow: the kit's stock OpenROAD flow on each top
#
#   flow/run.sh [--to synth] [TOP ...]    default: armorlane_tx armorlane_rx, side by side
#
# Each top runs afresh in build/flow/TOP (the flow's WORK_HOME) with a thread for every core that the run may use
# (nproc, which follows taskset), at least two; its whole output goes to
# build/flow/TOP/flow.log, and its stages are printed as they start and end.
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
target=finish
tops=()
while [ $# -gt 0 ]; do
    case "$1" in
        --to) target=$2; shift 2 ;;
        -h|--help) sed -n 2,8p "${BASH_SOURCE[0]}"; exit 0 ;;
        *) tops+=("$1"); shift ;;
    esac
done
[ ${#tops[@]} -gt 0 ] || tops=(armorlane_tx armorlane_rx)
# never more than two flows at once
if [ ${#tops[@]} -gt 2 ]; then
    echo "flow: at most two tops at once" >&2
    exit 2
fi

# Threads that wait sleep: spinning ones take CPU from the other benches that share the cores
export OMP_WAIT_POLICY=PASSIVE
# Detailed routing of the receive top outlasts every bench beside it under make signoff, and then has the cores
# to itself
threads=$(nproc)
[ "$threads" -ge 2 ] || threads=2

# Tools and kit
: "${FLOW_HOME:?flow: FLOW_HOME is not set}"
: "${PDK_ROOT:?flow: PDK_ROOT is not set}"
for tool in make openroad yosys; do
    command -v "$tool" >/dev/null || { echo "flow: $tool not found" >&2; exit 2; }
done

# One top: a fresh work folder, then the flow up to the target
run_top() {
    local top=$1
    local config=$root/flow/$top/config.mk
    local work=$root/build/flow/$top
    [ -f "$config" ] || { echo "flow: no $config" >&2; return 2; }
    rm -rf "$work"
    mkdir -p "$work"
    echo "flow: $top to $target in build/flow/$top"
    local started=$SECONDS
    local status=0
    make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$config" WORK_HOME="$work" NUM_CORES="$threads" "$target" \
        >"$work/flow.log" 2>&1 &
    local pid=$!
    # progress from the log while the flow runs
    tail -n +1 --pid=$pid -F "$work/flow.log" 2>/dev/null \
        | grep --line-buffered -E '^(Running .*stage|Elapsed time)' \
        | sed -u "s/^/flow: $top: /" &
    local watcher=$!
    wait $pid || status=$?
    wait $watcher 2>/dev/null || true
    local minutes=$(( (SECONDS - started) / 60 ))
    if [ $status -ne 0 ]; then
        echo "flow: $top failed (exit $status) after $minutes minutes; the end of build/flow/$top/flow.log:"
        tail -n 20 "$work/flow.log"
        return $status
    fi
    echo "flow: $top reached $target in $minutes minutes"
}

pids=()
for top in "${tops[@]}"; do
    run_top "$top" &
    pids+=($!)
done
status=0
for pid in "${pids[@]}"; do
    wait "$pid" || status=1
done
exit $status
