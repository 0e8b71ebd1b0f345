#!/bin/sh
set -eu

rtl=rtl/los_filter.sv
bench=benches/los_filter_tb.sv
reset_bench=benches/los_filter_reset_tb.sv
work="${SIGNOFF_DIR:-build/logic/bench}"
mkdir -p "$work"

for file in "$rtl" "$bench" "$reset_bench"; do
  [ -f "$file" ] || { echo "logic: $file is missing" >&2; exit 1; }
done

# DEFAULT COUNTS
# The testbenches run at the counts that the RTL declares, so a new default is tested as it lands.
assert_count=$(sed -n 's/^ *parameter int ASSERT_COUNT = \([0-9][0-9]*\).*/\1/p' "$rtl")
deassert_count=$(sed -n 's/^ *parameter int DEASSERT_COUNT = \([0-9][0-9]*\).*/\1/p' "$rtl")
[ -n "$assert_count" ] && [ -n "$deassert_count" ] || { echo "logic: no default counts in $rtl" >&2; exit 1; }

# LINT AND SYNTHESIS
verilator --lint-only -Wall "$rtl" > "$work/lint.log" 2>&1 || { cat "$work/lint.log" >&2; exit 1; }
yosys -q -l "$work/yosys.log" -p "read_slang $rtl; synth -top los_filter; check -assert" > /dev/null 2>&1 \
  || { tail -20 "$work/yosys.log" >&2; exit 1; }

# figure NAME LOG: the one value that a testbench printed under NAME, and its own messages
figure() {
  grep -E "^(failure[ :]|unknown los )" "$2" | head -20
  value=$(sed -n "s/^$1 = \([0-9][0-9]*\)$/\1/p" "$2")
  [ -n "$value" ] || { echo "logic: no '$1 = N' line in $2" >&2; tail -20 "$2" >&2; exit 1; }
}

# run TOP FILE ASSERT DEASSERT: compile and simulate one testbench at one pair of counts
run() {
  name="$1_$3_$4"
  iverilog -g2012 -P "$1.ASSERT_COUNT=$3" -P "$1.DEASSERT_COUNT=$4" -o "$work/$name.vvp" "$2" "$rtl" \
    > "$work/$name.compile.log" 2>&1 || { cat "$work/$name.compile.log" >&2; exit 1; }
  vvp -n "$work/$name.vvp" > "$work/$name.log" 2>&1 || { tail -20 "$work/$name.log" >&2; exit 1; }
  log="$work/$name.log"
}

# SELF-CHECKING TESTBENCH
# Besides the default counts, short counts in both orders reach a width of one bit and a count of one.
failures=0
for counts in "$assert_count $deassert_count" "5 3" "1 2"; do
  set -- $counts
  run los_filter_tb "$bench" "$1" "$2"
  figure failures "$log"
  failures=$((failures + value))
done

# RESET TEST
unknown=0
for counts in "$assert_count $deassert_count" "5 3"; do
  set -- $counts
  run los_filter_reset_tb "$reset_bench" "$1" "$2"
  figure unknown "$log"
  unknown=$((unknown + value))
done

echo "failures = $failures"
echo "unknown = $unknown"
