#!/usr/bin/env bash
# Controller flow and timing
set -euo pipefail

cd "$(dirname "$0")/.."
root=$PWD
work=$root/build/flow
platform=${FLOW_HOME:?FLOW_HOME is not set}/platforms/ihp-sg13g2
results=$work/results/ihp-sg13g2/comla_ctrl/base
reports=$work/reports/ihp-sg13g2/comla_ctrl/base
logs=$work/logs/ihp-sg13g2/comla_ctrl/base

# Check the tools
for tool in make yosys openroad sta python3; do
    if ! command -v "$tool" >/dev/null; then
        echo "error: $tool not found" >&2
        exit 1
    fi
done

# Start from an empty folder, so no stale result is timed
rm -rf "$work"
mkdir -p "$work"

# Run the stock flow to the routed design from build/flow, where its tools
# also leave their scratch files
echo "running the stock flow in build/flow"
if ! (cd "$work" && make --file="$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
        WORK_HOME="$work" NUM_CORES=2 finish) >"$work/flow.log" 2>&1; then
    tail -n 30 "$work/flow.log" >&2
    echo "error: the flow failed, see build/flow/flow.log" >&2
    exit 1
fi

# Time the routed design at each corner
for corner in slow fast; do
    case $corner in
        slow) liberty=$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib ;;
        fast) liberty=$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
    esac
    echo "timing the routed design at the $corner corner"
    if ! COMLA_CORNER=$corner COMLA_RESULTS=$results COMLA_LIBERTY=$liberty \
            sta -no_init -no_splash -exit flow/sta.tcl >"$work/sta_$corner.log" 2>&1; then
        tail -n 30 "$work/sta_$corner.log" >&2
        echo "error: timing failed at the $corner corner" >&2
        exit 1
    fi
done

# Print the figures
python3 flow/figures.py --route-log "$logs/5_2_route.log" --drc-report "$reports/5_route_drc.rpt" \
    "$work/sta_slow.log" "$work/sta_fast.log"
