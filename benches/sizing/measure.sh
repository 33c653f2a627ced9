#!/usr/bin/env bash
# Delay, energy and static power of one full adder at one corner, one point of a sizing run
# usage: [JOBS=N] [LOADS="10f fo4"] [CORNER=tt] benches/sizing/measure.sh OUT_DIR CELL NETLIST VS2 VD2 [NAME=VALUE ...]
set -u
. "$(dirname "$0")/common.sh"
misses='expected [01]$|% of the swing, limit|not measured|never settled|should hold but crossed|of 36 arcs measured'

for load in "${loads[@]}"; do
    setup arcs_$load arcs $load
    setup energy_$load energy $load
done

for load in "${loads[@]}"; do
    simulate arcs_$load arcs
done
for load in "${loads[@]}"; do
    simulate energy_$load energy
done
wait

# arcs: a wrong level or an unsettled arc is a figure, any other fault fails
for load in "${loads[@]}"; do
    finished arcs_$load arcs || continue
    summary=$out/arcs_$load/summary.txt
    awk -v corner=arcs_$load -f "$arcs/arcs.awk" "$out/arcs_$load/arcs.log" > "$summary"
    other=$(grep '^ERROR' "$summary" | grep -v -E "$misses")
    if [ -n "$other" ]; then
        echo "$other"
        fail "arcs_$load: the log could not be read"
        continue
    fi
    grep '^ERROR' "$summary" | sed 's/^ERROR/MISS/'
    echo "arcs_$load = $(grep -c '^ARC' "$summary")"
    worst=$(awk '$1 == "WORST" { print $3 }' "$summary")
    if [ -n "$worst" ]; then
        echo "delay_${load}_ps = $worst"
    else
        fail "arcs_$load: no arc was measured"
    fi
done

# Static power comes from the operating points, which every load's run repeats
# alike, so the first load's run reports it.
keep="energy_sr_fj energy_ideal_fj energy_dyn_sr_fj static_sr_nw static_ideal_nw"
for load in "${loads[@]}"; do
    energy energy_$load $load "$keep"
    keep="energy_sr_fj energy_ideal_fj energy_dyn_sr_fj"
done

[ $status -ne 0 ] && echo "ERROR measure: a run failed (logs in $out)"
exit $status
