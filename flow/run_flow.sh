#!/usr/bin/env bash
# kolvi_ctrl through the stock OpenROAD flow, results in build/flow
set -euo pipefail
root="$(cd "$(dirname "$0")/.." && pwd)"
work="$root/build/flow"

: "${FLOW_HOME:?FLOW_HOME must name the OpenROAD flow}"
: "${PDK_ROOT:?PDK_ROOT must hold sky130A}"

rm -rf "$work"
mkdir -p "$work"

# The benches compare these copies with the tree to refuse results of older sources.
for file in rtl/kolvi_ctrl.sv flow/config.mk flow/constraint.sdc; do
    mkdir -p "$work/source/$(dirname "$file")"
    cp "$root/$file" "$work/source/$file"
done

make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" KOLVI_ROOT="$root" WORK_HOME="$work" \
    NUM_CORES=2 finish > "$work/flow.log" 2>&1 || {
    tail -n 40 "$work/flow.log" >&2
    exit 1
}
echo "kolvi_ctrl flow done, log in $work/flow.log"
