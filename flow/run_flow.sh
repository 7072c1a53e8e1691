#!/bin/sh
# renvar_cal through the stock OpenROAD flow, then OpenSTA on the routed result at each corner
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
out=${SIGNOFF_DIR:-$root/build/flow}
flow_home=${FLOW_HOME:-/opt/orfs/flow}
platform=$flow_home/platforms/ihp-sg13g2
mkdir -p "$out"
out=$(cd "$out" && pwd)

# Yosys's abc hangs with a long TMPDIR
export TMPDIR=/tmp

orfs() {
    make -C "$flow_home" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$out/orfs" NUM_CORES=2 "$@"
}

# The stock lvs target fails as installed, so the flow ends with the KLayout DRC and LVS is not run.
orfs finish > "$out/orfs.log" 2>&1 || { tail -40 "$out/orfs.log"; exit 1; }
orfs drc > "$out/drc.log" 2>&1 || { tail -40 "$out/drc.log"; exit 1; }

results=$out/orfs/results/ihp-sg13g2/renvar_cal/base
reports=$out/orfs/reports/ihp-sg13g2/renvar_cal/base
logs=$out/orfs/logs/ihp-sg13g2/renvar_cal/base
for file in "$results/6_final.gds" "$results/6_final.v" "$results/6_final.spef" "$logs/5_2_route.log" \
            "$logs/6_report.log" "$reports/6_drc.lyrdb"; do
    [ -s "$file" ] || { echo "missing $file"; exit 1; }
done

# The deck's global density rules judge a whole die and its fill, so they are counted apart from the
# block's own rules by a second run of the same deck with its density switch off.
klayout -zz -rd in_gds="$results/6_final.gds" -rd report_file="$out/drc_block.lyrdb" \
    -rd densityRules=false -r "$platform/drc/sg13g2_minimal.lydrc" > "$out/drc_block.log" 2>&1 \
    || { tail -20 "$out/drc_block.log"; exit 1; }

# one corner in each session
for corner in slow fast; do
    case $corner in
        slow) lib=$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib ;;
        fast) lib=$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
    esac
    cat > "$out/sta_$corner.tcl" <<TCL
read_liberty $lib
read_verilog $results/6_final.v
link_design renvar_cal
read_spef $results/6_final.spef
set ::clock_tree_built 1
read_sdc $root/flow/constraint.sdc
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05
check_setup -verbose
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
puts "setup [sta::format_time [sta::worst_slack_cmd max] 4]"
puts "hold [sta::format_time [sta::worst_slack_cmd min] 4]"
exit
TCL
    sta -no_init -exit "$out/sta_$corner.tcl" > "$out/sta_$corner.log" 2>&1 \
        || { tail -20 "$out/sta_$corner.log"; exit 1; }
done

python3 - "$out" "$reports" "$logs" <<'PY'
import re
import sys
from pathlib import Path

out, reports, logs = (Path(arg) for arg in sys.argv[1:])


def one(pattern, path):
    found = re.findall(pattern, path.read_text(), re.M)
    if not found:
        sys.exit(f"no match for {pattern!r} in {path}")
    return found[-1]


def slack(corner, kind):
    path = out / f"sta_{corner}.log"
    if re.search(r"^(Error|Warning)", path.read_text(), re.M):
        sys.exit(f"{path} has errors or warnings")
    return float(one(rf"^{kind} (-?[0-9.]+)$", path))


def markers(path):
    return len(re.findall(r"<item>", path.read_text()))


slacks = {(corner, kind): slack(corner, kind) for corner in ("slow", "fast") for kind in ("setup", "hold")}
for (corner, kind), value in slacks.items():
    print(f"{kind}_slack_{corner}_ns = {value:.4f}")

route = int(one(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", logs / "5_2_route.log"))
block = markers(out / "drc_block.lyrdb")
density = markers(reports / "6_drc.lyrdb") - block
print(f"detailed_route_violations = {route}")
print(f"drc_violations = {block}")
print(f"density_violations = {density}")

report = logs / "6_report.log"
area, utilization = one(r"^Design area ([0-9.]+) um\^2 ([0-9.]+)% utilization", report)
print(f"design_area_um2 = {float(area):.0f}")
print(f"utilization_pct = {float(utilization):.0f}")
total = int(one(r"^\s+Total\s+(\d+)\s", report))
fill = int(one(r"^\s+Fill cell\s+(\d+)\s", report))
print(f"cell_count = {total - fill}")

print(f"setup_slack_ns = {min(slacks[corner, 'setup'] for corner in ('slow', 'fast')):.4f}")
print(f"hold_slack_ns = {min(slacks[corner, 'hold'] for corner in ('slow', 'fast')):.4f}")
print(f"route_violations = {route + block}")
PY
