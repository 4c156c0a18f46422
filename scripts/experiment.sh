#!/bin/sh
# Run one bench on a patched copy of the project: experiment.sh PATCH BENCH CORNER
set -eu
patch_file=$1
bench=$2
corner=$3
name=$(basename "$patch_file" .patch)
copy=build/experiments/$name

rm -rf "$copy"
mkdir -p "$copy"
git ls-files -z --cached --others --exclude-standard | xargs -0 cp --parents -t "$copy"
mkdir -p "$copy/build"
cp -r build/logic "$copy/build/logic"
patch -d "$copy" -p1 < "$patch_file"
cd "$copy"
signoff sim signoff/sar_adc.toml "$bench" --corner "$corner" --samples 0 -j 1
