#!/usr/bin/env bash
# fa_qr_1 at tt and at ss hot and cold on the rails bench's final rails: logic, levels and arc delays
# usage: benches/cold_corner/run.sh [output folder, default build/cold_corner]
set -u

here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)
arcs=$root/benches/arcs
# signoff gives each run a folder of its own
default=$root/build/cold_corner
[ -n "${SIGNOFF_DIR:-}" ] && default=$SIGNOFF_DIR/cold_corner
out=${1:-$default}
schematic=$root/cells/fa_qr_1/fa_qr_1.spice
runs="tt ss_hot ss_cold"
status=0
misses='expected [01]$|% of the swing, limit|not measured|should hold but crossed|never settled|of 36 arcs measured'

fail() {
    echo "ERROR $*"
    status=1
}

# tools and inputs
command -v ngspice > /dev/null || { echo "ERROR ngspice not found"; exit 1; }
if [ -z "${PDK_ROOT:-}" ] || [ ! -f "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" ]; then
    echo "ERROR no combined sky130A models under PDK_ROOT=${PDK_ROOT:-unset}"
    exit 1
fi
rm -rf "$out"
mkdir -p "$out" || exit 1

# Under signoff the cell is its extracted netlist, else the schematic. The
# kit's FETs are subcircuits, so every device line must be an X line.
netlist=${SIGNOFF_NETLIST:-$schematic}
[ -f "$netlist" ] || { echo "ERROR $netlist not found"; exit 1; }
if ! grep -q -i '^\.subckt fa_qr_1 ' "$netlist" || grep -q '^[Mm]' "$netlist"; then
    echo "ERROR $netlist holds no fa_qr_1 subcircuit, or M lines where the kit's FETs are subcircuits"
    exit 1
fi
cp "$netlist" "$out/fa_qr_1.spice"

# rails from the project's one solver
SIGNOFF_NETLIST=$netlist SIGNOFF_DIR=$out "$root/benches/rails/run.sh" $runs > "$out/rails.txt"
if [ $? -ne 0 ]; then
    grep -E 'ERROR|error' "$out/rails.txt"
    echo "ERROR cold_corner: the rails bench failed (log in $out/rails.txt)"
    exit 1
fi

# arcs at 10 fF on each output, one ngspice process per corner, two at a time
for run in $runs; do
    final=$out/rails/$run/final.spice
    if ! grep -q '^\.param vs2=[0-9.]* vd2=[0-9.]*$' "$final" 2> /dev/null; then
        fail "$run: no final rails in $final"
        continue
    fi
    # the cold logic stage can need microseconds where it settles at all
    window=20n
    [ $run = ss_cold ] && window=200n
    mkdir -p "$out/$run"
    printf 'set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n' > "$out/$run/.spiceinit"
    { cat "$final"; echo ".param cload=10f window=$window"; } > "$out/$run/corner.spice"
    printf '%s\n' '.include fa_qr_1.spice' 'Xdut a b cin cout sum vd1 vs1 vd2 vs2 fa_qr_1' \
        'Ccout cout 0 {cload}' 'Csum sum 0 {cload}' > "$out/$run/dut.spice"
    cp "$arcs/arcs.spice" "$out/fa_qr_1.spice" "$out/$run/"
    (cd "$out/$run" && ngspice -b arcs.spice > arcs.log 2>&1; echo $? > arcs.rc) &
    [ $run = ss_hot ] && wait
done
wait

echo "Final rails (benches/rails/run.sh)"
grep '^#' "$out/rails.txt" | grep -v -E ' round [0-9]+:'

echo
echo "fa_qr_1 per vector: expected level and worst share of the inner swing away from its rail"
for run in $runs; do
    if [ "$(cat "$out/$run/arcs.rc" 2> /dev/null)" != 0 ]; then
        fail "$run: arcs.spice did not finish (exit $(cat "$out/$run/arcs.rc" 2> /dev/null || echo none))"
        continue
    fi
    # arcs.awk exits 1 on a wrong level too, which is reported below as a figure;
    # any other complaint (a garbled or missing line, a simulator error) fails the run
    awk -v corner=$run -f "$arcs/arcs.awk" "$out/$run/arcs.log" > "$out/$run/summary.txt"
    other=$(grep '^ERROR' "$out/$run/summary.txt" | grep -v -E "$misses")
    if [ -n "$other" ]; then
        echo "$other"
        fail "$run: the log could not be read"
    fi
    grep '^LEVELS' "$out/$run/summary.txt"
done

echo
echo "Worst arc delay, input and output at half of their own swing"
for run in $runs; do
    [ -f "$out/$run/summary.txt" ] || continue
    measured=$(grep -c '^ARC' "$out/$run/summary.txt")
    worst=$(awk '$1 == "WORST" { delay = $3; $1 = $2 = $3 = $4 = ""; sub(/^ +/, ""); printf "%.3f ns  %s", delay / 1000, $0 }' "$out/$run/summary.txt")
    printf '%-8s %2d of 36 arcs  worst %s\n' $run "$measured" "${worst:-none}"
done

# Wrong levels and unsettled arcs are results here, so they print as MISS;
# signoff takes a printed ERROR for a failed run.
echo
grep -h -E '^(ERROR|NOTE)' "$out"/*/summary.txt 2> /dev/null | sed -E "/$misses/s/^ERROR/MISS/"

# Figures for signoff. The slow corner is compared only when every arc
# settled at both temperatures, so a missing ratio fails its row.
echo
for run in $runs; do
    summary="$out/$run/summary.txt"
    [ -f "$summary" ] || { fail "$run: no summary"; continue; }
    echo "wrong_outputs_$run = $(grep -c 'expected [01]$' "$summary")"
    echo "unmeasured_arcs_$run = $(( 36 - $(grep -c '^ARC' "$summary") ))"
    worst=$(awk '$1 == "WORST" { print $3 / 1000 }' "$summary")
    [ -n "$worst" ] && echo "worst_delay_ns_$run = $worst"
done
hot=$out/ss_hot/summary.txt
cold=$out/ss_cold/summary.txt
if [ -f "$hot" ] && [ -f "$cold" ] && [ "$(grep -c '^ARC' "$hot")" = 36 ] && [ "$(grep -c '^ARC' "$cold")" = 36 ]; then
    awk '$1 == "WORST" { print $3 }' "$hot" "$cold" | awk 'NR == 1 { hot = $1 } NR == 2 { printf "cold_over_hot = %.4f\n", $1 / hot }'
fi
if [ $status -ne 0 ]; then
    echo "cold_corner: a run failed (logs in $out)"
fi
exit $status
