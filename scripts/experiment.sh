#!/bin/sh
# Run one bench on a patched copy of the project: experiment.sh PATCH BENCH CORNER
set -eu
patch_file=$1
bench=$2
corner=$3
name=$(basename "$patch_file" .patch)
copy=build/experiments/$name

sh scripts/patched_copy.sh "$copy" "$patch_file"
cd "$copy"
signoff sim signoff/sar_adc.toml "$bench" --corner "$corner" --samples 0 -j 1
