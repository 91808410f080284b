#!/bin/sh
# ------------------------------------------------------------------
# logic.sh  controller testbench in Verilator, reset test in Icarus
# ------------------------------------------------------------------

set -u

if [ -z "${SIGNOFF_DIR:-}" ]; then
    echo "logic.sh: SIGNOFF_DIR must name the run folder" >&2
    exit 2
fi

root=$(pwd)
run=$SIGNOFF_DIR
controller=$root/rtl/cisar_ctrl.sv

for tool in verilator iverilog vvp; do
    if ! command -v "$tool" > /dev/null 2>&1; then
        echo "logic.sh: $tool not found" >&2
        exit 1
    fi
done
mkdir -p "$run" || exit 1

# Prints the named figure from a log, or fails when it is missing.
figure() {
    line=$(grep -E "^$1 = [0-9]+$" "$2" | tail -n 1)
    if [ -z "$line" ]; then
        echo "logic.sh: no $1 in $2" >&2
        tail -n 20 "$2" >&2
        exit 1
    fi
    echo "$line"
}

# ------------------------------------------------------------------
# Verilator testbench
# ------------------------------------------------------------------

# The flip-flops start from random values, so the bench does not lean
# on Verilator's zeroed state. The seed is fixed.
rm -rf "$run/bench"
if ! verilator --binary --timing --timescale 1ns/1ps -j 2 \
        --x-assign unique --x-initial unique \
        --Mdir "$run/bench" -o cisar_ctrl_tb -I"$root/verif" \
        "$root/verif/cisar_ctrl_tb.sv" "$controller" > "$run/bench_build.log" 2>&1; then
    echo "logic.sh: Verilator build failed ($run/bench_build.log)" >&2
    tail -n 20 "$run/bench_build.log" >&2
    exit 1
fi

if ! "$run/bench/cisar_ctrl_tb" +verilator+rand+reset+2 +verilator+seed+7 > "$run/bench.log" 2>&1; then
    echo "logic.sh: the testbench stopped ($run/bench.log)" >&2
    tail -n 20 "$run/bench.log" >&2
    exit 1
fi

grep -E '^FAIL' "$run/bench.log" >&2
grep -E '^[a-z_ ]+: [0-9]+ checks' "$run/bench.log"
figure failures "$run/bench.log"
figure checks "$run/bench.log"
figure conversions "$run/bench.log"

# ------------------------------------------------------------------
# Icarus reset test
# ------------------------------------------------------------------

if ! iverilog -g2012 -I "$root/verif" -o "$run/reset.vvp" \
        "$root/verif/cisar_ctrl_reset_tb.sv" "$controller" > "$run/reset_build.log" 2>&1; then
    echo "logic.sh: Icarus build failed ($run/reset_build.log)" >&2
    tail -n 20 "$run/reset_build.log" >&2
    exit 1
fi

if ! vvp -n "$run/reset.vvp" > "$run/reset.log" 2>&1; then
    echo "logic.sh: the reset test stopped ($run/reset.log)" >&2
    tail -n 20 "$run/reset.log" >&2
    exit 1
fi

figure unknown_outputs "$run/reset.log"
figure reset_samples "$run/reset.log"
