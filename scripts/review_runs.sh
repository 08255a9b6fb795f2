#!/usr/bin/env bash
# Review runs that do not gate CI
set -uo pipefail

cd "$(dirname "$0")/.."
signoff="${SIGNOFF:-signoff}"
config=signoff/keiro_vref.toml
out=build/review
mkdir -p "$out"
failed=0

run() {
    local name="$1"
    shift
    echo "review_runs: $name: $signoff sim $config $* --schematic"
    if "$signoff" sim "$config" "$@" --schematic --out "$out/$name" > "$out/$name.log" 2>&1; then
        grep -v '^Not a sign-off' "$out/$name.log" | sed 's/^/    /'
    else
        echo "review_runs: $name failed, see $out/$name.log"
        failed=$((failed + 1))
    fi
}

# Loop at ss_cold over the TC codes
for code in 0 4 7; do
    run "loop_ss_cold_tc$code" loop --corner ss_cold --at "tccode=$code"
done

# Start-up release point at every corner
for corner in tt ss_cold ff_hot; do
    run "release_$corner" release --corner "$corner" --samples 0
done

# Comparator mismatch at ss_cold
run comparator_ss_cold_mismatch comparator --corner ss_cold --samples 16 -j 4

# Op-amp at the three corners
for corner in tt ss_cold ff_hot; do
    run "opamp_$corner" opamp --corner "$corner" --samples 0
done

echo "review_runs: $failed failed"
exit $((failed > 0))
