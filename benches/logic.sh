#!/bin/sh
# Calibration logic testbenches
set -u

out=${SIGNOFF_DIR:-build/logic}
mkdir -p "$out"

fail() {
    echo "logic: $*" >&2
    exit 1
}

# Print the one result line NAME = N of a log, or fail
result() {
    count=$(grep -c "^$1 = [0-9][0-9]*\$" "$2")
    [ "$count" = 1 ] || fail "$2 holds $count result lines '$1 = N', one expected"
    sed -n "s/^$1 = \([0-9][0-9]*\)\$/\1/p" "$2"
}

for tool in iverilog vvp; do
    command -v "$tool" >/dev/null 2>&1 || fail "$tool is missing"
done

for bench in cal_sar_tb cal_sar_reset_tb; do
    # Compile the RTL, the bias loop model and the testbench
    echo "logic: compiling $bench"
    iverilog -g2012 -s "$bench" -o "$out/$bench.vvp" \
        rtl/cal_sar.sv benches/cal_sar_analog.sv "benches/$bench.sv" >"$out/$bench.compile.log" 2>&1 \
        || { cat "$out/$bench.compile.log" >&2; fail "$bench did not compile"; }

    # Refuse constructs that Icarus accepts with a 'sorry' and then simulates differently
    if grep -q "sorry" "$out/$bench.compile.log"; then
        cat "$out/$bench.compile.log" >&2
        fail "Icarus does not support every construct of $bench"
    fi

    # Run it, keeping the log in the run folder
    echo "logic: running $bench"
    vvp -n "$out/$bench.vvp" >"$out/$bench.log" 2>&1 \
        || { tail -n 20 "$out/$bench.log" >&2; fail "$bench stopped with an error"; }
    grep "^$bench:" "$out/$bench.log"
done

# Print the figures only once both benches have given their result
failures=$(result failures "$out/cal_sar_tb.log") || exit 1
unknown=$(result reset_unknown_outputs "$out/cal_sar_reset_tb.log") || exit 1
grep "^FAIL" "$out/cal_sar_tb.log"
echo "failures = $failures"
echo "reset_unknown_outputs = $unknown"
