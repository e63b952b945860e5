#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."

: "${PDK_ROOT:?PDK_ROOT must point at the PDK}"
work=${SIGNOFF_DIR:-build/flow/check}
results=build/flow/results/sky130hd/iso_cfg/base
reports=build/flow/reports/sky130hd/iso_cfg/base
logs=build/flow/logs/sky130hd/iso_cfg/base
liberty=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib

# BUILT DESIGN
# The flow runs in make flow, ahead of sign-off. A build older than its sources fails.
for built in "$results/6_final.odb" "$results/6_final.spef" "$reports/5_route_drc.rpt" "$logs/5_2_route.log"; do
    [ -f "$built" ] || { echo "missing $built: run make flow" >&2; exit 1; }
done
for source in rtl/iso_cfg.sv flow/config.mk flow/iso_cfg.sdc flow/post_cts.tcl; do
    if [ "$source" -nt "$results/6_final.odb" ]; then
        echo "$source is newer than $results/6_final.odb: run make flow" >&2
        exit 1
    fi
done

mkdir -p "$work"

# SLACK AT EACH CORNER ALONE
time_corner() {
    local corner=$1 file=$2
    ISO_CFG_RESULTS=$results ISO_CFG_CORNER=$corner ISO_CFG_SDC=flow/iso_cfg.sdc \
        ISO_CFG_LIBERTY=$liberty/$file \
        openroad -no_init -no_splash -exit -threads 1 flow/timing.tcl > "$work/timing_$corner.log" 2>&1 || {
        echo "timing at the $corner corner failed, see $work/timing_$corner.log" >&2
        exit 1
    }
}

figure() {
    local name=$1 log=$2 value
    value=$(sed -n "s/^$name = \(-\?[0-9.]\+\)$/\1/p" "$log")
    [ "$(printf '%s' "$value" | grep -c .)" -eq 1 ] || { echo "no single '$name' line in $log" >&2; exit 1; }
    echo "$value"
}

time_corner slow sky130_fd_sc_hd__ss_100C_1v60.lib
time_corner fast sky130_fd_sc_hd__ff_n40C_1v95.lib

slow_setup=$(figure slow_setup_slack_ns "$work/timing_slow.log")
slow_hold=$(figure slow_hold_slack_ns "$work/timing_slow.log")
fast_setup=$(figure fast_setup_slack_ns "$work/timing_fast.log")
fast_hold=$(figure fast_hold_slack_ns "$work/timing_fast.log")

# ROUTED NETLIST IN THE TESTBENCHES
gates=$(SIGNOFF_DIR=$work tb/run.sh "$results/6_final.v") || { echo "testbenches on $results/6_final.v failed" >&2; exit 1; }
gate_failures=$(printf '%s\n' "$gates" | sed -n 's/^failures = \([0-9]\+\)$/\1/p')
gate_unknown=$(printf '%s\n' "$gates" | sed -n 's/^unknown_outputs = \([0-9]\+\)$/\1/p')
[ -n "$gate_failures" ] && [ -n "$gate_unknown" ] || { echo "testbench figures missing for $results/6_final.v" >&2; exit 1; }

# ROUTING VIOLATIONS
# The router writes an empty report when it ends clean, so its log's last count must agree.
reported=$(grep -c "violation type:" "$reports/5_route_drc.rpt" || true)
if [ -s "$reports/5_route_drc.rpt" ] && [ "$reported" -eq 0 ]; then
    echo "unread routing report $reports/5_route_drc.rpt" >&2
    exit 1
fi
logged=$(sed -n 's/.*Number of violations = \([0-9]\+\)\..*/\1/p' "$logs/5_2_route.log" | tail -n 1)
if [ -z "$logged" ] || [ "$logged" -ne "$reported" ]; then
    echo "routing report ($reported) and log (${logged:-none}) disagree" >&2
    exit 1
fi

# FIGURES
echo "slow_setup_slack_ns = $slow_setup"
echo "slow_hold_slack_ns = $slow_hold"
echo "fast_setup_slack_ns = $fast_setup"
echo "fast_hold_slack_ns = $fast_hold"
python3 -c "import sys; print('setup_slack_ns = %.3f' % min(map(float, sys.argv[1:3])))" "$slow_setup" "$fast_setup"
python3 -c "import sys; print('hold_slack_ns = %.3f' % min(map(float, sys.argv[1:3])))" "$slow_hold" "$fast_hold"
echo "violations = $reported"
echo "gate_failures = $gate_failures"
echo "gate_unknown_outputs = $gate_unknown"
