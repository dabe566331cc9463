#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# logic.sh   Unlock decoder testbench on RTL and gates in Icarus
# ------------------------------------------------------------------------------
set -euo pipefail
cd "$(dirname "$0")/.."

fail() {
    echo "logic.sh: $*" >&2
    exit 1
}

[ -n "${PDK_ROOT:-}" ] || fail "PDK_ROOT is not set"

run_dir=${SIGNOFF_DIR:-build/logic/bench}
bench=benches/majvref_unlock_tb.sv
rtl=rtl/majvref_unlock.sv
netlist=build/logic/majvref_unlock.v
cells=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog

mkdir -p "$run_dir"
for file in "$bench" "$rtl" "$cells/primitives.v" "$cells/sky130_fd_sc_hd.v"; do
    [ -r "$file" ] || fail "cannot read $file"
done
[ -r "$netlist" ] || fail "cannot read $netlist, run make logic first"
[ "$rtl" -nt "$netlist" ] && fail "$netlist is older than $rtl, run make logic first"

# ------------------------------------------------------------------------------
# Compile and run one view
# ------------------------------------------------------------------------------
total=0

run_view() {
    local view=$1
    shift
    local log=$run_dir/$view.log

    iverilog -g2012 -s majvref_unlock_tb -o "$run_dir/$view.vvp" "$@" "$bench" \
        > "$run_dir/$view.compile.log" 2>&1 \
        || { cat "$run_dir/$view.compile.log" >&2; fail "$view: compile failed"; }
    vvp -n "$run_dir/$view.vvp" > "$log" 2>&1 \
        || { tail -n 20 "$log" >&2; fail "$view: vvp stopped with an error"; }

    grep '^FAIL' "$log" | head -n 20 || true
    local count
    count=$(sed -n 's/^summary: [0-9]* checks, \([0-9]*\) failures$/\1/p' "$log")
    [ -n "$count" ] || fail "$view: no summary line in $log"
    echo "$view: $(sed -n 's/^summary: //p' "$log")"
    total=$((total + count))
}

run_view rtl "$rtl"

# Gate level through the kit's functional cell models, one unit delay each
run_view gates -DFUNCTIONAL -DUNIT_DELAY=#1 \
    "$cells/primitives.v" "$cells/sky130_fd_sc_hd.v" "$netlist"

echo "failures = $total"
