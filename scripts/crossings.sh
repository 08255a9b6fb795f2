#!/usr/bin/env bash
# Crossing-corner runs that do not gate CI, on the schematic of every block
set -uo pipefail

cd "$(dirname "$0")/.."
signoff="${SIGNOFF:-signoff}"
config=scripts/crossings.toml
out=build/crossings
jobs="${JOBS:-3}"
mkdir -p "$out"
failed=0

# Crossing corners and their supply and temperature, as in scripts/crossings.toml
declare -A points=(
    [ss_lowrc_1v6_cold]="1.6 -30"  [ss_lowrc_1v6_hot]="1.6 100"
    [ss_lowrc_2v0_cold]="2.0 -30"  [ss_lowrc_2v0_hot]="2.0 100"
    [ff_highrc_1v6_cold]="1.6 -30" [ff_highrc_1v6_hot]="1.6 100"
    [ff_highrc_2v0_cold]="2.0 -30" [ff_highrc_2v0_hot]="2.0 100"
    [sf_1v6_cold]="1.6 -30"        [sf_2v0_hot]="2.0 100"
    [fs_1v6_cold]="1.6 -30"        [fs_2v0_hot]="2.0 100"
)
corners="ss_lowrc_1v6_cold,ss_lowrc_1v6_hot,ss_lowrc_2v0_cold,ss_lowrc_2v0_hot"
corners+=",ff_highrc_1v6_cold,ff_highrc_1v6_hot,ff_highrc_2v0_cold,ff_highrc_2v0_hot"
corners+=",sf_1v6_cold,sf_2v0_hot,fs_1v6_cold,fs_2v0_hot"

# Run one signoff sim and count it failed on a bad exit or a missed row
run() {
    local name="$1"
    shift
    echo "crossings: $name: $signoff sim $config $* --schematic --samples 0 -j $jobs"
    "$signoff" sim "$config" "$@" --schematic --samples 0 -j "$jobs" --out "$out/$name" > "$out/$name.log" 2>&1
    local status=$?
    grep -v '^Not a sign-off' "$out/$name.log" | sed 's/^/    /'
    if [[ $status -ne 0 ]] || grep '^row ' "$out/$name.log" | grep -qv ', met on '; then
        echo "crossings: $name failed, see $out/$name.log"
        failed=$((failed + 1))
    fi
}

# Block benches at every crossing corner
for bench in ibias corner_op release comparator loop; do
    run "$bench" "$bench" --corner "$corners"
done

# Op-amp at each corner's own supply and temperature, in place of its rows' 1.6 V and -30 C
for corner in ${corners//,/ }; do
    read -r vdd temp <<< "${points[$corner]}"
    run "opamp_$corner" opamp --corner "$corner" --at "vdd=$vdd" --at "temp=$temp"
done

# Whole circuit
for bench in search startup; do
    run "$bench" "$bench" --corner "$corners"
done

echo "crossings: commit $(git rev-parse --short HEAD)$(git diff --quiet HEAD -- spice benches scripts signoff || echo ' with local changes'), $failed failed"
exit $((failed > 0))
