#!/bin/sh
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
work="$root/build/flow"
rm -rf "$work"
mkdir -p "$work"

make -C "$FLOW_HOME" \
    DESIGN_CONFIG="$root/flow/config.mk" \
    BUNLO_ROOT="$root" \
    WORK_HOME="$work" \
    FLOW_VARIANT=base \
    NUM_CORES=2 \
    finish >"$work/flow.log" 2>&1 || {
    tail -n 40 "$work/flow.log" >&2
    echo "flow: OpenROAD flow failed, log in $work/flow.log" >&2
    exit 1
}

cd "$root"
python3 -m bunlo.logic flow "$work"
