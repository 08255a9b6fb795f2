#!/usr/bin/env bash
# Trim search reset test in Icarus
set -euo pipefail

root="$(cd "$(dirname "$0")/.." && pwd)"
work="${SIGNOFF_DIR:-$root/build/reset}"
mkdir -p "$work"

for tool in iverilog vvp; do
    if ! command -v "$tool" >/dev/null; then
        echo "reset: $tool not found" >&2
        exit 2
    fi
done

# Compile the testbench with the design
echo "reset: compiling rtl/trim_ctrl.sv with tests/reset_tb.sv"
iverilog -g2012 -o "$work/reset_tb.vvp" "$root/tests/reset_tb.sv" "$root/rtl/trim_ctrl.sv"

# Run the reset case, then power-up cases with START before and after the first clock edges
unknown=0
failed=0
runs=("+mode=reset"
      "+mode=powerup +start_ns=1000 +target=9.7"
      "+mode=powerup +start_ns=23000 +target=0.4"
      "+mode=powerup +start_ns=47500 +target=14.7")
for run in "${runs[@]}"; do
    echo "reset: vvp $run"
    log="$work/run.log"
    # shellcheck disable=SC2086
    vvp -n "$work/reset_tb.vvp" $run | tee "$log"
    line="$(grep '^reset_tb result:' "$log" || true)"
    if [[ -z "$line" ]]; then
        echo "reset: no result from the run" >&2
        exit 2
    fi
    read -r run_unknown run_failed < <(sed -E 's/.* ([0-9]+) unknown, ([0-9]+) failed/\1 \2/' <<<"$line")
    unknown=$((unknown + run_unknown))
    failed=$((failed + run_failed))
done

echo "unknown_outputs = $unknown"
if ((failed > 0)); then
    echo "reset: $failed functional checks failed" >&2
    exit 1
fi
