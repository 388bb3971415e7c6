#!/usr/bin/env bash
# The logic through the kit's stock flow, then sign-off timing at the slow and fast corners and
# the figures. Every output of the tools goes to flow/ in the run's folder (build/flow outside
# signoff), so runs side by side do not share one; stdout holds the figures alone.
set -euo pipefail
cd "$(dirname "$0")/.."
: "${FLOW_HOME:?must name the flow folder of ORFS}"
: "${PDK_ROOT:?must name the folder of the sky130A kit}"
root=$PWD
if [ -n "${SIGNOFF_DIR:-}" ]; then
    build=$(realpath -m "$SIGNOFF_DIR")/flow
else
    build=$root/build/flow
fi
results=$build/results/sky130hd/hark_logic/base
kit_lib=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
export TMPDIR=/tmp
started=$(date +%s)

fail() {
    echo "flow: $1 failed, see ${2#$root/}" >&2
    exit 1
}

rm -rf "$build"
mkdir -p "$build"
python3 scripts/flow_netlist.py --top phasegen rtl/phasegen.sv -o "$build/phasegen.v" \
    --pins "$build/phasegen.pins" || fail "phasegen's netlist" "its message above"

make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$build" \
    HARK_ROOT="$root" LOGIC_BUILD="$build" NUM_CORES=2 > "$build/flow.log" 2>&1 \
    || fail "the stock flow" "$build/flow.log"

# one corner a session
for corner in slow fast; do
    case $corner in
        slow) lib=$kit_lib/sky130_fd_sc_hd__ss_n40C_1v60.lib ;;
        fast) lib=$kit_lib/sky130_fd_sc_hd__ff_100C_1v95.lib ;;
    esac
    LOGIC_CORNER=$corner LOGIC_LIB=$lib LOGIC_RESULTS=$results LOGIC_SDC=$root/flow/logic.sdc \
        LOGIC_REPORT=$build/timing_$corner.txt LOGIC_CELLS=$build/placed_$corner.pins \
        openroad -exit -no_init -no_splash -threads 2 flow/timing.tcl > "$build/timing_$corner.log" 2>&1 \
        || fail "timing at the $corner corner" "$build/timing_$corner.log"
done

python3 scripts/flow_figures.py \
    --timing slow="$build/timing_slow.txt" fast="$build/timing_fast.txt" \
    --route-metrics "$build/logs/sky130hd/hark_logic/base/5_2_route.json" \
    --route-report "$build/reports/sky130hd/hark_logic/base/5_route_drc.rpt" \
    --netlist-pins "$build/phasegen.pins" --placed-pins "$build/placed_slow.pins"

echo "flow: $(( $(date +%s) - started )) s of wall time" >&2
