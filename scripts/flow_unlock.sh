#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# flow_unlock.sh   Unlock decoder through the stock OpenROAD flow
# ------------------------------------------------------------------------------
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
run_dir=${SIGNOFF_DIR:-$root/build/flow}

fail() {
    echo "flow_unlock: $*" >&2
    exit 1
}

# ------------------------------------------------------------------------------
# Tools and kit
# ------------------------------------------------------------------------------
for name in FLOW_HOME PDK_ROOT; do
    [ -n "${!name:-}" ] || fail "$name is not set"
done
for tool in make yosys openroad sta python3; do
    command -v "$tool" >/dev/null || fail "$tool is not on PATH"
done
[ -d "$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib" ] \
    || fail "no sky130_fd_sc_hd Liberty under $PDK_ROOT/sky130A"

# ------------------------------------------------------------------------------
# Flow
# ------------------------------------------------------------------------------
# The flow starts from an empty work folder, because its make rules do not see
# a changed configuration. A make above this script must not pass on its
# job server or flags.
mkdir -p "$run_dir"
run_dir=$(cd "$run_dir" && pwd)
work=$run_dir/orfs
rm -rf "$work"
mkdir -p "$work"
unset MAKEFLAGS MFLAGS MAKELEVEL
export OMP_NUM_THREADS=2

make -C "$FLOW_HOME" \
    DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$work" \
    NUM_CORES=2 \
    finish > "$run_dir/flow.log" 2>&1 \
    || fail "the flow failed, see $run_dir/flow.log"

results=$work/results/sky130hd/majvref_unlock/base
reports=$work/reports/sky130hd/majvref_unlock/base
logs=$work/logs/sky130hd/majvref_unlock/base

# ------------------------------------------------------------------------------
# Routed timing, slow and fast
# ------------------------------------------------------------------------------
# Each corner takes the Liberty that the flow read for it, from config.mk
for corner in slow fast; do
    liberty=$(sed -n "s/^read_liberty -corner $corner //p" "$logs/6_report.log" 2>/dev/null || true)
    [ "$(wc -w <<< "$liberty")" -eq 1 ] && [ -r "$liberty" ] \
        || fail "no $corner Liberty in $logs/6_report.log"
    TIMING_LIBERTY=$liberty \
    TIMING_RESULTS=$results \
    TIMING_SDC=$root/flow/constraint.sdc \
    TIMING_REPORT=$run_dir/timing_$corner.rpt \
        sta -no_init -no_splash -threads 2 -exit "$root/flow/timing.tcl" \
        > "$run_dir/timing_$corner.log" 2>&1 \
        || fail "OpenSTA failed at the $corner corner, see $run_dir/timing_$corner.log"
done

# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------
python3 - "$run_dir" "$reports" "$logs" <<'PYTHON'
import json, math, re, sys
from pathlib import Path

run_dir, reports, logs = (Path(arg) for arg in sys.argv[1:])

def fail(message):
    sys.exit(f"flow_unlock: {message}")

def read(path):
    if not path.is_file():
        fail(f"missing report {path}")
    return path.read_text()

# Worst slack over both corners
setup, hold = [], []
for corner in ("slow", "fast"):
    text = read(run_dir / f"timing_{corner}.log")
    for name, values in (("worst_setup_ns", setup), ("worst_hold_ns", hold)):
        found = re.findall(rf"^{name} (\S+)$", text, re.M)
        if len(found) != 1:
            fail(f"no {name} in timing_{corner}.log")
        value = float(found[0])
        if not math.isfinite(value):
            fail(f"{name} at {corner} is {found[0]}")
        values.append(value)

# Detailed-route DRC and antenna counts. The DRC report lists one
# "violation type" line for each marker and is empty when clean.
metrics = json.loads(read(logs / "5_2_route.json"))
keys = ("detailedroute__route__drc_errors",
        "detailedroute__antenna__violating__nets",
        "detailedroute__antenna__violating__pins")
for key in keys:
    if not isinstance(metrics.get(key), int) or metrics[key] < 0:
        fail(f"5_2_route.json has no count {key}")
drc_markers = len(re.findall(r"^\s*violation type", read(reports / "5_route_drc.rpt"), re.M))
read(reports / "drt_antennas.log")
drc = max(metrics[keys[0]], drc_markers)
antenna = max(metrics[keys[1]], metrics[keys[2]])

print(f"setup_slack_ns = {min(setup):.3f}")
print(f"hold_slack_ns = {min(hold):.3f}")
print(f"route_violations = {drc + antenna}")
PYTHON
