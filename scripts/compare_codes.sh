#!/usr/bin/env bash
# Codes of two sweeps, run by run: compare_codes.sh CANDIDATE REFERENCE
set -euo pipefail

codes() {
    [ -s "runs/sweep_$1.txt" ] || { echo "runs/sweep_$1.txt is missing" >&2; exit 1; }
    sed -n 's#^build/sweep/[^/]*/spec/[^/]*/\([^/]*\)/command.log:conversion \([0-9]*\): code \([0-9]*\) .*#\1 frame \2 code \3#p' \
        "runs/sweep_$1.txt" | sort
}

candidate=$(codes "$1")
reference=$(codes "$2")
runs=$(echo "$reference" | awk '{print $1}' | sort -u | wc -l)
echo "$1 against $2: $(echo "$candidate" | wc -l) and $(echo "$reference" | wc -l) conversions in $runs runs"
if diff <(echo "$candidate") <(echo "$reference"); then
    echo "same code in every conversion"
else
    echo "the codes differ (lines < from $1, > from $2)"
    exit 1
fi
