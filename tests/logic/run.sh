#!/usr/bin/env bash
set -euo pipefail

here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)
out=$root/build/rtl/tests
mkdir -p "$out"

total=0
for bench in crlpf_logic_tb crlpf_logic_reset_tb crlpf_model_tb; do
    iverilog -g2012 -Wall -o "$out/$bench.vvp" -s "$bench" \
        "$root/rtl/crlpf_logic.sv" "$root/rtl/crlpf_model.sv" "$here/$bench.sv"
    vvp -n "$out/$bench.vvp" | tee "$out/$bench.log"
    count=$(sed -n "s/^$bench: checks=[0-9]* failed=\([0-9]*\)$/\1/p" "$out/$bench.log")
    if [ -z "$count" ]; then
        echo "$bench gave no result line" >&2
        exit 1
    fi
    total=$((total + count))
done

echo "failures = $total"
