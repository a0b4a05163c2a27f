#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# crossings.sh    Shortest block benches at the corner crossings
# ------------------------------------------------------------------------------
set -euo pipefail
cd "$(dirname "$0")/.."

benches=(tune startup divide noise stress)
out=build/crossings
mkdir -p "$out"

# name, corners and conditions of each crossing
runs=(
    "slow_hot     slow              --at temp=85"
    "fast_low     fast              --at vdd=1.08"
    "passives     slow_bcs,fast_wcs"
)

for run in "${runs[@]}"; do
    read -r name corners conditions <<<"$run"
    echo "crossing $name: $corners ${conditions:-}"
    # A missed row ends signoff sim with status 1, and is recorded, not hidden
    signoff sim crossings/manor.toml "${benches[@]}" --corner "$corners" ${conditions:-} \
        --samples 0 --out "$out/$name" | tee "$out/$name.txt" || true
    cp "$out/$name/spec/table.md" "$out/$name.table.md"
done
