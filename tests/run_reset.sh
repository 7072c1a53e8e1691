#!/bin/sh
# reset test of renvar_cal in Icarus; prints unknown_outputs for the sign-off row
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
out=${SIGNOFF_DIR:-$root/build/tests}
mkdir -p "$out"

iverilog -g2012 -Wall -o "$out/reset_cal.vvp" "$root/rtl/renvar_cal.sv" "$root/tests/reset_cal.sv"
vvp -n "$out/reset_cal.vvp" > "$out/reset_cal.log" 2>&1
cat "$out/reset_cal.log"

# a run that printed no count, or found the wrong reset state, must fail
grep -Eq '^unknown_outputs = [0-9]+$' "$out/reset_cal.log"
! grep -q '^reset state wrong' "$out/reset_cal.log"
