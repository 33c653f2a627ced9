#!/usr/bin/env bash
# Delay, energy and static power of one full adder at tt, one point of the sizing sweep
# usage: [JOBS=N] benches/sizing/measure.sh OUT_DIR CELL NETLIST VS2 VD2 [NAME=VALUE ...]
set -u
. "$(dirname "$0")/common.sh"
misses='expected [01]$|% of the swing, limit|not measured|never settled|should hold but crossed|of 36 arcs measured'

for load in 10f fo4; do
    setup arcs_$load arcs $load
    setup energy_$load energy $load
done

simulate arcs_10f arcs
simulate arcs_fo4 arcs
simulate energy_10f energy
simulate energy_fo4 energy
wait

# arcs: a wrong level or an unsettled arc is a figure, any other fault fails
for load in 10f fo4; do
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

energy energy_fo4 fo4 "energy_sr_fj energy_ideal_fj energy_dyn_sr_fj"
energy energy_10f 10f "energy_sr_fj energy_ideal_fj energy_dyn_sr_fj static_sr_nw static_ideal_nw"

[ $status -ne 0 ] && echo "ERROR measure: a run failed (logs in $out)"
exit $status
