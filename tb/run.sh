#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."

# With a gate netlist as the argument, the testbenches run on it and the kit's cell models.
work=${SIGNOFF_DIR:-build/tb}
design=(rtl/iso_cfg.sv)
options=()
if [ $# -gt 0 ]; then
    [ -f "$1" ] || { echo "no gate netlist $1" >&2; exit 1; }
    : "${PDK_ROOT:?PDK_ROOT must point at the PDK}"
    models=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog
    design=("$1" "$models/primitives.v" "$models/sky130_fd_sc_hd.v")
    options=(-DFUNCTIONAL -DUNIT_DELAY=#1)
    work=$work/gates
fi
mkdir -p "$work"

# COMPILE, RUN AND READ ONE FIGURE
run_bench() {
    local name=$1 figure=$2 bench=$3 top
    top=$(basename "$bench" .sv)
    iverilog -g2012 -Wall -Wno-timescale "${options[@]}" -s "$top" -o "$work/$name.vvp" "$bench" "${design[@]}" \
        > "$work/$name.compile.log" 2>&1 || {
        cat "$work/$name.compile.log" >&2
        exit 1
    }
    vvp -n "$work/$name.vvp" > "$work/$name.log" 2>&1 || {
        echo "$name: simulation failed, see $work/$name.log" >&2
        exit 1
    }
    local lines
    lines=$(grep -E "^$figure = [0-9]+$" "$work/$name.log" || true)
    if [ "$(printf '%s' "$lines" | grep -c .)" -ne 1 ]; then
        echo "$name: expected one '$figure' line in $work/$name.log" >&2
        exit 1
    fi
    echo "$lines"
}

run_bench bench failures tb/iso_cfg_tb.sv
run_bench reset unknown_outputs tb/iso_cfg_reset_tb.sv
