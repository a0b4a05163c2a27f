#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# crossings.sh    Shortest block benches at the corner crossings
# ------------------------------------------------------------------------------
set -euo pipefail
cd "$(dirname "$0")/.."

# Stop on a drawn cell older than its schematic. signoff extracts the GDS as
# it is, so a stale trim pad moves every frequency figure of the run.
if ! make --question layout; then
    echo "crossings: build/layout is older than its sources, run make layout" >&2
    exit 1
fi

benches=(tune startup divide noise stress)
out=build/crossings
mkdir -p "$out"

# name, corners and conditions of each crossing
runs=(
    "slow_hot     slow              --at temp=85"
    "fast_low     fast              --at vdd=1.08"
    "passives     slow_bcs,fast_wcs"
)

# The three crossings share the machine's cores
for run in "${runs[@]}"; do
    read -r name corners conditions <<<"$run"
    # A missed row ends signoff sim with status 1, and is recorded, not hidden
    signoff sim crossings/manor.toml "${benches[@]}" --corner "$corners" ${conditions:-} \
        --samples 0 -j "${CROSSING_JOBS:-3}" --out "$out/$name" > "$out/$name.txt" 2>&1 &
done
wait

for run in "${runs[@]}"; do
    read -r name _ <<<"$run"
    echo "crossing $name"
    grep -E '^(row|[a-z_]+ [a-z_]+[ :])' "$out/$name.txt" || true
    cp "$out/$name/spec/table.md" "$out/$name.table.md"
done
