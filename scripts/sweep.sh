#!/bin/sh
# Convert runs of one candidate setting at every level and corner: sweep.sh CANDIDATE JOBS
set -eu
candidate=$1
jobs=$2
levels="-0.94824,-0.73730,-0.52637,-0.31543,-0.10449,0.10645,0.31738,0.52832,0.73926,0.95020"
lsb_levels="-0.0009766,0.0009766"
report=runs/sweep_$candidate.txt

{
    echo "sweep_$candidate, $(date -u +%Y-%m-%d), $(git rev-parse --short HEAD)$(git diff --quiet -- . ':!runs' || echo ' with local changes')"
    signoff sim runs/experiments.toml "sweep_$candidate" --corner typical --samples 0 -j "$jobs" \
        --at "vin=$levels,$lsb_levels" --out "build/sweep/$candidate-typical" || true
    signoff sim runs/experiments.toml "sweep_$candidate" --corner slow,fast --samples 0 -j "$jobs" \
        --at "vin=$levels" --out "build/sweep/$candidate-corners" || true
    echo "codes of every run that printed one:"
    grep -H "^conversion" build/sweep/"$candidate"-*/spec/*/*/command.log || echo "no codes"
} 2>&1 | tee "$report"
