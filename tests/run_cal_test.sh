#!/bin/sh
# Icarus test of renvar_cal
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
out="$root/build/tests"
mkdir -p "$out"

iverilog -g2012 -Wall -o "$out/test_cal.vvp" "$root/rtl/renvar_cal.sv" "$root/tests/test_cal.sv"

status=0
vvp -n "$out/test_cal.vvp" > "$out/test_cal.log" 2>&1 || status=$?
cat "$out/test_cal.log"

# a crash before the closing line must fail as well as a failed check
[ "$status" -eq 0 ] && grep -Eq '^[0-9]+ passed, 0 failed$' "$out/test_cal.log"
