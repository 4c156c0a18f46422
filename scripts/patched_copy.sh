#!/bin/sh
# A copy of the project with one experiment patch applied, and its logic and drawing built
# again where the patch changed them: patched_copy.sh COPY PATCH [REVISION]
# With a revision the copy is a worktree of that revision, built from scratch, for patches
# that were written against it.
set -eu
copy=$1
patch_file=$2
revision=${3:-}
if [ -d "$copy" ]; then
    git worktree remove --force "$copy" 2>/dev/null || rm -rf "$copy"
fi

if [ -n "$revision" ]; then
    git worktree add --detach --force "$copy" "$revision" >/dev/null
    patch -s -d "$copy" -p1 < "$patch_file"
    make -s -C "$copy" logic layout >/dev/null
    exit 0
fi

mkdir -p "$copy/build"
git ls-files -z --cached --others --exclude-standard | xargs -0 cp --parents -t "$copy"
cp -rp build/logic build/layout build/flow "$copy/build/"
patch -s -d "$copy" -p1 < "$patch_file"

# The flow is not run again: only the top level that holds its netlists follows the patch
make -s -C "$copy" logic layout build/flow/sar_adc_routed.sp >/dev/null
