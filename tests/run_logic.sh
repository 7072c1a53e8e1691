#!/bin/sh
# logic bench around renvar_cal and the model, then the reset test, in Icarus
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
out=${SIGNOFF_DIR:-$root/build/logic}
mkdir -p "$out"

iverilog -g2012 -Wall -o "$out/logic_bench.vvp" \
    "$root/rtl/renvar_cal.sv" "$root/model/renvar_model.sv" "$root/rtl/logic_bench.sv"
status=0
vvp -n "$out/logic_bench.vvp" +params="$root/model/params" > "$out/logic_bench.log" 2>&1 || status=$?
cat "$out/logic_bench.log"

# a bench that stopped before its totals must fail
[ "$status" -eq 0 ]
grep -Eq '^failures = [0-9]+$' "$out/logic_bench.log"
grep -Eq '^cases = [0-9]+$' "$out/logic_bench.log"

SIGNOFF_DIR=$out sh "$root/tests/run_reset.sh"
