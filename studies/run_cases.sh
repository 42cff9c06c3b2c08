#!/bin/sh
# ============================================================================
# run_cases.sh    Runs the three study decks, one line a result
# ============================================================================
# usage: sh run_cases.sh

set -e
here=$(cd "$(dirname "$0")" && pwd)
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

# Copy a deck with its model section and temperature replaced, run it and
# fail unless it printed the expected number of RESULT lines.
simulate() {
    deck=$1 section=$2 temp=$3 expect=$4
    sed -e "s/^\(\.lib .*\) [a-z]*$/\1 $section/" -e "s/^\.temp .*/.temp $temp/" \
        "$here/$deck" > "$work/$deck"
    (cd "$work" && ngspice -b "$deck" > "$deck.log" 2>&1)
    found=$(grep -c '^RESULT' "$work/$deck.log" || true)
    if [ "$found" -ne "$expect" ]; then
        echo "$deck $section $temp: $found of $expect results" >&2
        exit 1
    fi
    grep '^RESULT' "$work/$deck.log"
}

# ----------------------------------------------------------------------------
# Case 1, vcm replica
# ----------------------------------------------------------------------------

for corner in "ss -40" "tt 27" "ss 85" "ff -40" "ff 85"; do
    set -- $corner
    simulate vcm_replica.sp "$1" "$2" 6 | awk -v c="$1 $2" '
        { vcm[$2, $3] = $4; drop[$2, $3] = $5 }
        END {
            n = split("triode_code0 triode_code63 self_cascode", name, " ")
            for (k = 1; k <= n; k++) {
                v = name[k]
                printf "vcm_replica %-6s %-13s vcm %.3f / %.3f V  drop %.3f / %.3f V at 3 / 9 uA  ratio %.2f\n",
                    c, v, vcm[v, "3u"], vcm[v, "9u"], drop[v, "3u"], drop[v, "9u"], drop[v, "9u"] / drop[v, "3u"]
            }
        }'
    awk '/^PROBE/ { printf "vcm_replica %-6s code-0 triode device current at 0.45 V and 1.08 V: %.2f / %.2f uA\n",
        c, 1e6 * $2, 1e6 * $3 }' c="$1 $2" "$work/vcm_replica.sp.log"
done

# ----------------------------------------------------------------------------
# Case 3, unit compliance at five corners
# ----------------------------------------------------------------------------

for corner in "tt 27" "ss 85" "ff -40" "ss -40" "ff 85"; do
    set -- $corner
    simulate compliance_crossing.sp "$1" "$2" 5 | awk -v c="$1 $2" '
        {
            printf "compliance_crossing %-6s %-10s vcasc %s  spread %.2f %%  dev %.2f %%\n", c, $2, $3, $4, $5
            if ($2 == "probe_unit" && (best == "" || $4 < best)) { best = $4; at = $3 }
        }
        END { printf "compliance_crossing %-6s probe_unit best spread %.2f %% at vcasc %s\n", c, best, at }'
done

# ----------------------------------------------------------------------------
# Case 2, common-mode settling window
# ----------------------------------------------------------------------------

simulate cm_settle_window.sp none 27 4 | awk '{ printf "cm_settle_window %-12s %.1f\n", $2, $3 }'
