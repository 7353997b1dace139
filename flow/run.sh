#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
if [[ -n "${SIGNOFF_DIR:-}" ]]; then
    work=$SIGNOFF_DIR/flow
else
    work=$root/build/flow
fi
results=$work/results/sky130hd/sar_ctrl/base
reports=$work/reports/sky130hd/sar_ctrl/base
logs=$work/logs/sky130hd/sar_ctrl/base
library=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib

rm -rf "$work"
mkdir -p "$work"
start=$SECONDS

# the whole flow in the work folder, so that nothing is written under FLOW_HOME
if ! MAKEFLAGS= make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" \
        WORK_HOME="$work" FLOW_VARIANT=base NUM_CORES=2 finish > "$work/flow.log" 2>&1; then
    tail -n 30 "$work/flow.log" >&2
    echo "flow failed, log in $work/flow.log" >&2
    exit 1
fi

# the final report times every corner in one session; each is timed again alone
corners="slow_cold slow_hot fast_cold fast_hot"
timing=()
for corner in $corners; do
    case $corner in
        slow_cold) liberty=$library/sky130_fd_sc_hd__ss_n40C_1v60.lib ;;
        slow_hot) liberty=$library/sky130_fd_sc_hd__ss_100C_1v60.lib ;;
        fast_cold) liberty=$library/sky130_fd_sc_hd__ff_n40C_1v95.lib ;;
        fast_hot) liberty=$library/sky130_fd_sc_hd__ff_100C_1v95.lib ;;
    esac
    if ! CORNER_LIBERTY=$liberty RESULTS=$results CONTROLLER_SDC=$root/flow/sar_ctrl.sdc \
            openroad -no_init -no_splash -threads 2 -exit "$root/flow/corner.tcl" \
            > "$work/timing_$corner.rpt" 2>&1; then
        tail -n 30 "$work/timing_$corner.rpt" >&2
        exit 1
    fi
    timing+=("$corner=$work/timing_$corner.rpt")
done

python3 "$root/flow/reports.py" \
    --drc "$reports/5_route_drc.rpt" --route-log "$logs/5_2_route.log" \
    --final "$reports/6_finish.rpt" --corners $corners \
    --timing "${timing[@]}"
echo "flow took $(( (SECONDS - start) / 60 )) min $(( (SECONDS - start) % 60 )) s in $work" >&2
