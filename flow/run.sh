#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."
root=$(pwd)

: "${FLOW_HOME:?FLOW_HOME must point at the OpenROAD flow scripts}"
: "${PDK_ROOT:?PDK_ROOT must point at the PDK}"

# STOCK FLOW
make -C "$FLOW_HOME" \
    DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$root/build/flow" \
    NUM_CORES=2 \
    finish

# GATE NETLIST IN SPICE
python3 tools/netlist_spice.py \
    --netlist build/flow/results/sky130hd/iso_cfg/base/6_final.v \
    --out build/flow/iso_cfg.sp
