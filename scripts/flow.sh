#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)

# one run for each macro size, in a folder of its own
size=${1:-256}
case $size in
    256) work=$root/build/flow row_bits=4 ;;
    1k) work=$root/build/flow_1k row_bits=6 ;;
    *) echo "flow: unknown size $size, give 256 or 1k" >&2; exit 2 ;;
esac

: "${FLOW_HOME:=/opt/orfs/flow}"
: "${PDK_ROOT:=/opt/pdk}"
export PDK_ROOT

# abc hangs when TMPDIR is long and TERM is unset or dumb
export TMPDIR=/tmp TERM=xterm

# from clean, since the stock makefile does not track the config or the constraints
rm -rf "$work"/{logs,objects,reports,results} "$work"/flow.log
mkdir -p "$work"
log=$work/flow.log
start=$(date +%s)

# stock targets, one at a time to show progress
for target in synth floorplan place cts route finish; do
    echo "=== flow $target at $(date +%T)"
    if ! make -C "$FLOW_HOME" \
        DESIGN_CONFIG="$root/flow/config.mk" \
        WORK_HOME="$work" \
        SEQUENCER_ROW_BITS="$row_bits" \
        NUM_CORES="$(nproc)" \
        "$target" >> "$log" 2>&1; then
        tail -n 40 "$log"
        echo "flow: $target failed, see $log" >&2
        exit 1
    fi
done

results=$work/results/sky130hd/sequencer/base
for file in 6_final.odb 6_final.v 6_final.spef; do
    if [ ! -s "$results/$file" ]; then
        echo "flow: no $file in $results" >&2
        exit 1
    fi
done
echo "=== flow done in $(( $(date +%s) - start )) s"
