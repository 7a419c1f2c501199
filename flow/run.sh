#!/bin/sh
# Stock OpenROAD-flow-scripts on tanlix_ctrl, then sign-off timing one corner at a time.
set -eu

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || { echo "FLOW_HOME is not set to OpenROAD-flow-scripts" >&2; exit 1; }
[ -d "${PDK_ROOT:-}" ] || { echo "PDK_ROOT is not set to the kits" >&2; exit 1; }

# FLOW
# Make runs from build/flow, because some steps write into their working folder.
rm -rf "$work"
mkdir -p "$work"
cd "$work"
start=$(date +%s)
make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2 >flow.log 2>&1 || {
	tail -n 40 flow.log >&2
	echo "flow failed, see $work/flow.log" >&2
	exit 1
}
echo "flow took $(( $(date +%s) - start )) s"

# TIMING
results=$work/results/sky130hd/tanlix_ctrl/base
lib_dir=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
for corner in slow fast; do
	case $corner in
	slow) lib=$lib_dir/sky130_fd_sc_hd__ss_100C_1v60.lib ;;
	fast) lib=$lib_dir/sky130_fd_sc_hd__ff_n40C_1v95.lib ;;
	esac
	LIBERTY=$lib NETLIST=$results/6_final.v SPEF=$results/6_final.spef SDC=$root/flow/constraint.sdc \
		sta -no_init -no_splash -exit "$root/flow/timing.tcl" >"timing_$corner.log" 2>&1 || {
		cat "timing_$corner.log" >&2
		exit 1
	}
done

python3 "$root/flow/report.py" "$work"
