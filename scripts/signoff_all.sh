#!/usr/bin/env bash
# Sign-off run over every configuration
set -uo pipefail

cd "$(dirname "$0")/.."
signoff="${SIGNOFF:-signoff}"
status=0

# Run each configuration whole
for config in signoff/*.toml; do
    case "$config" in
        *.limits.toml) continue ;;
    esac
    echo "signoff_all: $signoff run $config"
    log="build/signoff_$(basename "$config" .toml).log"
    mkdir -p build
    "$signoff" run "$config" 2>&1 | tee "$log"
    verdict="$(tail -n 1 "$log")"
    case "$verdict" in
        "SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;;
        *) echo "signoff_all: $config ended with: $verdict"; status=1 ;;
    esac
done

# Show what is still open
echo "signoff_all: signoff/pending"
cat signoff/pending
exit "$status"
