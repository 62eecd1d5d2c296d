#!/usr/bin/env bash
set -euo pipefail

here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/.." && pwd)
work=$root/build/flow

# every run starts clean, so a report left from an earlier run is never read
rm -rf "$work"
mkdir -p "$work"

make -f "$FLOW_HOME/Makefile" \
    DESIGN_CONFIG="$here/config.mk" \
    WORK_HOME="$work" \
    NUM_CORES=2 \
    finish > "$work/make.log" 2>&1 || {
    tail -n 40 "$work/make.log" >&2
    exit 1
}
