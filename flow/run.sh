#!/usr/bin/env bash
# Logic flow: the kit's stock OpenROAD flow on the wire slice and both tops
#
#   flow/run.sh [--to TARGET] [DESIGN ...]    default: armorlane_rx_wire armorlane_rx armorlane_tx
#
# The wire slice runs to its abstract (LEF and the slow and fast views) and its LEF is copied with antenna values
# on its inputs (flow/slice_lef.py), then the transmit top runs; beside them the receive top, still routed flat
# with its slices flattened, so at most two flows run at once. Each run starts afresh in build/flow/DESIGN (the
# flow's WORK_HOME) with a thread for every core that it may use (nproc, which follows taskset), at least two;
# its whole output goes to build/flow/DESIGN/flow.log, and its stages are printed as they start and end.
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
target=finish
tops=()
while [ $# -gt 0 ]; do
    case "$1" in
        --to) target=$2; shift 2 ;;
        -h|--help) sed -n 2,10p "${BASH_SOURCE[0]}"; exit 0 ;;
        *) tops+=("$1"); shift ;;
    esac
done
[ ${#tops[@]} -gt 0 ] || tops=(armorlane_rx_wire armorlane_rx armorlane_tx)
for top in "${tops[@]}"; do
    case "$top" in
        armorlane_rx_wire|armorlane_rx|armorlane_tx) ;;
        *) echo "flow: no design $top" >&2; exit 2 ;;
    esac
done
wanted() { [[ " ${tops[*]} " == *" $1 "* ]]; }

# Threads that wait sleep: spinning ones take CPU from the other benches that share the cores
export OMP_WAIT_POLICY=PASSIVE
# Detailed routing of the receive top outlasts every bench beside it under make signoff, and then has the cores
# to itself
threads=$(nproc)
[ "$threads" -ge 2 ] || threads=2

# Tools and kit
: "${FLOW_HOME:?flow: FLOW_HOME is not set}"
: "${PDK_ROOT:?flow: PDK_ROOT is not set}"
for tool in make openroad yosys python3; do
    command -v "$tool" >/dev/null || { echo "flow: $tool not found" >&2; exit 2; }
done

# One top: a fresh work folder, then the flow up to the target
run_top() {
    local top=$1
    local target=$2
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

# The slice to its abstract and its antenna copy. The receive top is still routed flat (wire_slice_flow in
# signoff/pending), so it runs beside the slice and the transmit top after it.
slice_run() {
    local slice_target=generate_abstract
    [ "$target" = synth ] && slice_target=synth
    run_top armorlane_rx_wire $slice_target || return
    [ "$slice_target" = generate_abstract ] || return 0
    local results=$root/build/flow/armorlane_rx_wire/results/sky130hd/armorlane_rx_wire/base
    rm -rf "$root/build/flow/slice_views"
    python3 "$root/flow/slice_lef.py" --lef "$results/armorlane_rx_wire.lef" --def "$results/6_final.def" \
        --cell-lef "$FLOW_HOME/platforms/sky130hd/lef/sky130_fd_sc_hd_merged.lef" \
        --out "$root/build/flow/slice_views/armorlane_rx_wire.lef" --no-diode ck4 ck250 ck125
}

side() {
    local status=0
    for top in "$@"; do
        case "$top" in
            armorlane_rx_wire) slice_run || status=1 ;;
            *) run_top "$top" "$target" || status=1 ;;
        esac
    done
    return $status
}

# Two sides at once: the receive top, and the slice then the transmit top
first=() second=()
wanted armorlane_rx && first+=(armorlane_rx)
wanted armorlane_rx_wire && second+=(armorlane_rx_wire)
wanted armorlane_tx && second+=(armorlane_tx)
pids=()
for group in first second; do
    declare -n members=$group
    [ ${#members[@]} -gt 0 ] || continue
    side "${members[@]}" &
    pids+=($!)
done
status=0
for pid in "${pids[@]}"; do
    wait "$pid" || status=1
done
exit $status
