#!/bin/sh
# ============================================================================
# run_cases.sh    Runs the three study decks, one line a result
# ============================================================================
# usage: sh run_cases.sh

set -e
here=$(cd "$(dirname "$0")" && pwd)
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

# Copy a deck, with its model section and temperature replaced when given,
# run it and stop unless it printed the expected number of RESULT lines.
# The results land in a file, because a failure inside a pipeline would
# not stop the script.
simulate() {
    deck=$1 expect=$2 section=$3 temp=$4
    if [ -n "$section" ]; then
        sed -e "s/^\(\.lib .*\) [a-z]*$/\1 $section/" -e "s/^\.temp .*/.temp $temp/" \
            "$here/$deck" > "$work/$deck"
    else
        cp "$here/$deck" "$work/$deck"
    fi
    (cd "$work" && ngspice -b "$deck" > "$deck.log" 2>&1)
    grep '^RESULT' "$work/$deck.log" > "$work/results" || true
    found=$(wc -l < "$work/results")
    if [ "$found" -ne "$expect" ]; then
        echo "$deck $section $temp: $found of $expect results" >&2
        exit 1
    fi
}

# ----------------------------------------------------------------------------
# Case 1, vcm replica
# ----------------------------------------------------------------------------

for corner in "ss -40" "tt 27" "ss 85" "ff -40" "ff 85"; do
    set -- $corner
    simulate vcm_replica.sp 7 "$1" "$2"
    awk -v c="$1 $2" '
        $2 == "probe_current" { probe = sprintf("%.2f / %.2f uA", 1e6 * $3, 1e6 * $4); next }
        { vcm[$2, $3] = $4; drop[$2, $3] = $5 }
        END {
            n = split("triode_code0 triode_code63 self_cascode", name, " ")
            for (k = 1; k <= n; k++) {
                v = name[k]
                printf "vcm_replica %-6s %-13s vcm %.3f / %.3f V  drop %.3f / %.3f V at 3 / 9 uA  ratio %.2f\n",
                    c, v, vcm[v, "3u"], vcm[v, "9u"], drop[v, "3u"], drop[v, "9u"], drop[v, "9u"] / drop[v, "3u"]
            }
            printf "vcm_replica %-6s triode_code0  device current at a 0.45 / 1.08 V drop %s\n", c, probe
        }' "$work/results"
done

# ----------------------------------------------------------------------------
# Case 2, common-mode settling window
# ----------------------------------------------------------------------------

simulate cm_settle_window.sp 4
awk '{ printf "cm_settle_window %-12s %.1f\n", $2, $3 }' "$work/results"

# ----------------------------------------------------------------------------
# Case 3, unit compliance at five corners
# ----------------------------------------------------------------------------

for corner in "tt 27" "ss 85" "ff -40" "ss -40" "ff 85"; do
    set -- $corner
    simulate compliance_crossing.sp 5 "$1" "$2"
    awk -v c="$1 $2" '
        {
            printf "compliance_crossing %-6s %-10s vcasc %s  spread %.2f %%  dev %.2f %%\n", c, $2, $3, $4, $5
            if ($2 == "probe_unit" && (best == "" || $4 < best)) { best = $4; at = $3 }
        }
        END { printf "compliance_crossing %-6s probe_unit best spread %.2f %% at vcasc %s\n", c, best, at }' \
        "$work/results"
done
