#!/usr/bin/env bash
# Stop families under each simulator setting: families.sh JOBS SETTING...
# CHOSEN names the chosen setting (default shunt12), FAMILY_RUN the settings and
# FAMILIES the families to run again (default all); the report covers them all.
set -euo pipefail
chosen=${CHOSEN:-shunt12}
jobs=$1
shift
report=runs/families.txt
mkdir -p build/families

# name, corner, level, end of run, members, experiment patch or -, and the setting under
# which the family must stop in at least one member to show that it still finds its flip
# (- where another family shows it). Every family must stop in no member under the
# chosen setting. The refp families run on the comparator as it was before its latch
# capacitors show that the flip the capacitors took away is still there to find: they stop
# under chgtol_mid, the setting chosen before the node shunt was raised to 1 Tohm.
# The powerup, rppd and tail families stopped in no member under today's setting once the
# lean driver and the gated registers came in, so their flips are shown on a copy of the
# netlist on which their stops were recorded (the _before families).
families="
powerup_slow slow -0.94824 25e-9 27 - -
rppd_slow slow 0.52832 566e-9 9 - -
tail_lsb_high typical 0.52832 1015e-9 6 - -
tail_lsb_low typical 0.10645 1965e-9 6 - -
powerup_slow_before slow -0.94824 25e-9 27 design_before_lean_driver today
rppd_slow_before slow 0.52832 566e-9 9 design_before_lean_driver today
tail_lsb_high_before typical 0.52832 1015e-9 6 design_before_lean_driver today
tail_lsb_low_before typical 0.10645 1965e-9 6 design_before_lean_driver today
header_gate_high typical 0.31738 1015e-9 6 header_gate_resistor today
header_gate_low typical -0.0009766 2015e-9 6 header_gate_resistor today
refp_high typical 0.31738 965e-9 9 - -
refp_low typical -0.52637 815e-9 9 - -
refp_high_before typical 0.31738 965e-9 9 comparator_before_latch_caps chgtol_mid
refp_low_before typical -0.52637 815e-9 9 comparator_before_latch_caps chgtol_mid
"

# Three members at once a family, and as many families at once as the jobs allow
member_jobs=$(( jobs < 3 ? jobs : 3 ))
pair_jobs=$(( jobs / member_jobs ))

if [ "${1:-}" = --pair ]; then
    read -r name corner level until members patch live setting <<<"${*:2}"
    root=.
    [ "$patch" = - ] || root=build/families/copy_$patch
    out=$(pwd)/build/families/$setting-$name
    rm -rf "$out"
    ( cd "$root" && STOP_FAMILY_UNTIL=$until STOP_FAMILY_MEMBERS=$members STOP_FAMILY_JOBS=$member_jobs \
        signoff sim runs/experiments.toml "family_$setting" --corner "$corner" --samples 0 -j 1 \
            --at "vin=$level" --out "$out" >"$out.txt" 2>&1 ) || true
    exit 0
fi

# A family runs under the setting that shows its flip and under the chosen setting, and a
# family with no flip of its own (-) under every setting named
runs_under() {
    [ "$1" = - ] || [ "$2" = "$1" ] || [ "$2" = "$chosen" ]
}

# A patched copy for the families of each experiment, made from a worktree of the revision
# on which those families were recorded, since the patches do not apply to a redrawn cdac
recorded=cb6b884
for patch in $(echo "$families" | awk 'NF && $6 != "-" {print $6}' | sort -u); do
    sh scripts/patched_copy.sh "build/families/copy_$patch" "tests/experiments/$patch.patch" "$recorded"
done

# Every family under every setting, longest first; FAMILY_RUN may name the settings to run
# again, and the report still covers every setting
echo "$families" | awk 'NF' | sort -k4 -g -r | while read -r line; do
    read -r name _ _ _ _ _ live <<<"$line"
    [ -z "${FAMILIES:-}" ] || [[ " $FAMILIES " == *" $name "* ]] || continue
    for setting in ${FAMILY_RUN:-$@}; do
        runs_under "$live" "$setting" || continue
        echo "$line $setting"
    done
done | xargs -P "$pair_jobs" -I{} bash "$0" "$jobs" --pair {}

# Report in the table's order
unjudged=0
silent=0
stopping=0
{
    echo "families, $(date -u +%Y-%m-%d), $(git rev-parse --short HEAD)$(git diff --quiet -- . ':!runs' || echo ' with local changes')"
    while read -r name corner level until members patch live; do
        [ -n "$name" ] || continue
        for setting in "$@"; do
            runs_under "$live" "$setting" || continue
            out=build/families/$setting-$name
            stopped=$(sed -n 's/^stopped = //p' "$out"/spec/*/*/command.log 2>/dev/null | head -1)
            total=$(sed -n 's/^members = //p' "$out"/spec/*/*/command.log 2>/dev/null | head -1)
            echo "$name ($corner, vin = $level V, to $until s) under $setting: ${stopped:-no result} of ${total:-?} stopped"
            grep -h "^member " "$out"/spec/*/*/command.log 2>/dev/null | sed 's/^/    /' || echo "    no member ran; see $out.txt"
            if [ -z "$stopped" ]; then
                echo "    the family did not run to its end, so it is not judged"
                unjudged=$((unjudged + 1))
            elif [ "$setting" = "$live" ] && [ "$stopped" = 0 ]; then
                echo "    this family no longer stops under $live, so it checks nothing and needs new members"
                silent=$((silent + 1))
            elif [ "$setting" = "$chosen" ] && [ "$live" != "$chosen" ] && [ "$stopped" != 0 ]; then
                echo "    this family stops under the chosen setting"
                stopping=$((stopping + 1))
            fi
        done
        if [ "$live" != - ] && [[ " $* " != *" $live "* ]]; then
            echo "$name: its flip is shown under $live, which this run left out, so it is not judged"
            unjudged=$((unjudged + 1))
        fi
    done <<<"$families"
    echo "families not judged: $unjudged; families that no longer find their flip: $silent; families that stop under the chosen setting ($chosen): $stopping"
    [ "$unjudged" = 0 ] && [ "$silent" = 0 ] && [ "$stopping" = 0 ]
} 2>&1 | tee "$report"
