#!/usr/bin/env bash
# Trim search logic bench in Icarus
set -euo pipefail

root="$(cd "$(dirname "$0")/.." && pwd)"
work="${SIGNOFF_DIR:-$root/build/logic}"
params="$root/model/params_tt.txt"

usage() {
    echo "usage: benches/logic.sh [--params FILE]" >&2
    exit 2
}

while (($# > 0)); do
    case "$1" in
        --params)
            (($# >= 2)) || usage
            params="$(realpath -m "$2")"
            shift 2
            ;;
        *)
            usage
            ;;
    esac
done

for tool in iverilog vvp stdbuf; do
    if ! command -v "$tool" >/dev/null; then
        echo "logic: $tool not found" >&2
        exit 2
    fi
done
if [[ ! -r "$params" ]]; then
    echo "logic: model parameter file $params not found; run make model-params" >&2
    exit 2
fi
mkdir -p "$work"

# Compile the testbench with the logic and the model
echo "logic: compiling tests/logic_tb.sv with rtl/trim_ctrl.sv and model/keiro_vref_model.sv"
if ! iverilog -g2012 -o "$work/logic_tb.vvp" "$root/tests/logic_tb.sv" \
        "$root/rtl/trim_ctrl.sv" "$root/model/keiro_vref_model.sv"; then
    echo "logic: compile failed" >&2
    exit 2
fi
echo "logic: model parameters from $params"

# Run the three parts side by side
# The model solves its core on every code change, which makes each part take
# seconds, so they run as two processes.
run_part() {
    stdbuf -oL vvp -n "$work/logic_tb.vvp" "+keiro_params=$params" "+part=$1" 2>&1 \
        | tee "$work/$1.log"
    return "${PIPESTATUS[0]}"
}

parts=(steps decisions normal)
pids=()
for part in "${parts[@]}"; do
    run_part "$part" &
    pids+=("$!")
done

status=0
for index in "${!parts[@]}"; do
    if ! wait "${pids[$index]}"; then
        echo "logic: part ${parts[$index]} did not run to its end (vvp failed)" >&2
        status=2
    fi
done
((status == 0)) || exit "$status"

# Add up the failed checks of every part
failures=0
for part in "${parts[@]}"; do
    line="$(grep -E "^logic_tb result: $part: [0-9]+ searches, [0-9]+ checks, [0-9]+ failed$" \
        "$work/$part.log" || true)"
    if [[ -z "$line" ]]; then
        echo "logic: part $part ended without its result line" >&2
        exit 2
    fi
    failures=$((failures + $(sed -E 's/.* ([0-9]+) failed$/\1/' <<<"$line")))
done

echo "failures = $failures"
