#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."
root=$(pwd)

: "${FLOW_HOME:?FLOW_HOME must point at the OpenROAD flow scripts}"
: "${PDK_ROOT:?PDK_ROOT must point at the PDK}"
results=build/flow/results/sky130hd/iso_cfg/base
netlist=build/flow/iso_cfg.sp

# STOCK FLOW
make -C "$FLOW_HOME" \
    DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$root/build/flow" \
    NUM_CORES=2 \
    finish

# GATE NETLIST IN SPICE
# write_cdl leaves the fill cells out. The tap cells stay in, and the kit's SPICE has them as empty subcircuits.
rm -f "$netlist"
ISO_CFG_RESULTS=$results ISO_CFG_NETLIST=$netlist \
    openroad -no_init -no_splash -exit -threads 1 flow/netlist.tcl > build/flow/netlist.log 2>&1 || {
    cat build/flow/netlist.log >&2
    exit 1
}

# PORT ORDER
# write_cdl orders the ports by itself, so a new order must reach the iso_cfg instance lines of the benches.
ports=$(awk '/^\.SUBCKT iso_cfg /{found = 1; $1 = $2 = ""; print; next} found && /^\+/{$1 = ""; print; next} {found = 0}' "$netlist" | xargs)
expected="clk code[0] code[1] code[2] init load rst_n shift sin sout VSS VDD"
if [ "$ports" != "$expected" ]; then
    echo "$netlist: iso_cfg has the ports '$ports', and the benches expect '$expected'" >&2
    exit 1
fi
echo "$netlist: $(grep -c '^X' "$netlist") cells, ports $ports"
