#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."

work=${SIGNOFF_DIR:-build/tb}
mkdir -p "$work"

run() {
    local bench=$1 top=$2 figure=$3
    iverilog -g2012 -Wall -s "$top" -o "$work/$bench.vvp" rtl/hulrx_seq.sv "tb/$bench.sv"
    vvp -n "$work/$bench.vvp" > "$work/$bench.log" || {
        cat "$work/$bench.log"
        echo "run.sh: $bench stopped with an error" >&2
        exit 1
    }
    grep -v '\$finish called' "$work/$bench.log"

    # a bench that stopped early prints no figure, and must not read as clean
    if [ "$(grep -Ec "^$figure = [0-9]+$" "$work/$bench.log")" != 1 ]; then
        echo "run.sh: $bench printed no single $figure line" >&2
        exit 1
    fi
}

run hulrx_seq_tb hulrx_seq_tb bench_failures
run hulrx_seq_reset_tb hulrx_seq_reset_tb reset_unknowns
