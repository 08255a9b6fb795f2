#!/usr/bin/env bash
# trim_ctrl through the OpenROAD flow
set -euo pipefail

root="$(cd "$(dirname "$0")/.." && pwd)"
cd "$root"
start_time=$SECONDS

# Check the tools and the kit
for tool in make yosys openroad sta python3; do
    if ! command -v "$tool" >/dev/null; then
        echo "flow: $tool not found" >&2
        exit 2
    fi
done
if [[ ! -f "${FLOW_HOME:-}/Makefile" ]]; then
    echo "flow: no ORFS Makefile under FLOW_HOME (${FLOW_HOME:-unset})" >&2
    exit 2
fi

# Read the folders and corners from the configuration
orfs=(make -s -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk")
setting() {
    local line
    line="$("${orfs[@]}" "print-$1" | grep "^$1: ")" || {
        echo "flow: flow/config.mk gives no $1" >&2
        exit 2
    }
    echo "${line#*: }"
}
work="$(setting WORK_HOME)"
results="$(setting RESULTS_DIR)"
threads="$(setting NUM_CORES)"
case "$work" in
    "$root"/build/?*) ;;
    *) echo "flow: work folder $work is not under $root/build" >&2; exit 2 ;;
esac
echo "flow: $threads threads, work in $work"

# Start from an empty work folder
rm -rf "$work"
mkdir -p "$work/timing"

# Run the flow one stage at a time
export TMPDIR=/tmp
for stage in synth floorplan place cts route finish; do
    echo "flow: $stage ($((SECONDS - start_time)) s)"
    if ! "${orfs[@]}" "$stage" >> "$work/flow.log" 2>&1; then
        tail -n 30 "$work/flow.log" >&2
        echo "flow: stage $stage failed, log in $work/flow.log" >&2
        exit 1
    fi
done

# Write the routed netlist in the kit's CDL masters for the macro's LVS
echo "flow: cdl ($((SECONDS - start_time)) s)"
if ! "${orfs[@]}" "$results/6_final.cdl" >> "$work/flow.log" 2>&1; then
    tail -n 30 "$work/flow.log" >&2
    echo "flow: cdl failed, log in $work/flow.log" >&2
    exit 1
fi

# Time each corner in its own session
for corner in slow fast; do
    lib="$(setting "${corner^^}_LIB_FILES")"
    echo "flow: timing at $corner ($((SECONDS - start_time)) s)"
    FLOW_CORNER=$corner FLOW_LIB="$lib" FLOW_RESULTS="$results" \
        FLOW_SDC="$root/flow/constraint.sdc" FLOW_REPORT="$work/timing/$corner.rpt" \
        sta -no_init -no_splash -exit "$root/flow/sta.tcl" > "$work/timing/$corner.log" 2>&1 \
        || { cat "$work/timing/$corner.log" >&2; echo "flow: timing at $corner failed" >&2; exit 1; }
done

# Read the reports
echo "flow: done in $((SECONDS - start_time)) s"
python3 "$root/benches/flow.py" "$work"
