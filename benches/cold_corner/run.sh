#!/usr/bin/env bash
# fa_qr_1 at tt and at ss hot and cold: inner rails, logic, levels and arc delays
# usage: benches/cold_corner/run.sh [output folder, default build/cold_corner]
set -u

here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)
# signoff gives each run a folder of its own
default=$root/build/cold_corner
[ -n "${SIGNOFF_DIR:-}" ] && default=$SIGNOFF_DIR/cold_corner
out=${1:-$default}
schematic=$root/cells/fa_qr_1/fa_qr_1.spice
status=0
misses='expected [01]$|% of the swing, limit|not measured|should hold but crossed|of 36 arcs measured'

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

# setup NAME MODEL TEMP PARAMS: a run folder with its own corner.spice
setup() {
    mkdir -p "$out/$1"
    printf 'set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n' > "$out/$1/.spiceinit"
    # $PDK_ROOT stays literal here, ngspice expands it
    printf '.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice %s\n.temp %s\n.param %s\n' \
        "$2" "$3" "$4" > "$out/$1/corner.spice"
    cp "$here/rails.spice" "$here/arcs.spice" "$out/fa_qr_1.spice" "$out/$1/"
}

# simulate NAME DECK: runs in the background, leaves DECK.log and DECK.rc
simulate() {
    (cd "$out/$1" && ngspice -b "$2.spice" > "$2.log" 2>&1; echo $? > "$2.rc") &
}

# rails NAME: parsed figures of a finished rails run, or nothing
rails() {
    if [ "$(cat "$out/$1/rails.rc" 2> /dev/null)" != 0 ]; then
        echo "ERROR $1: rails.spice exited with $(cat "$out/$1/rails.rc" 2> /dev/null || echo nothing)" >&2
        grep -m3 'ERROR' "$out/$1/rails.log" >&2
        return 1
    fi
    awk -v corner="$1" -f "$here/rails.awk" "$out/$1/rails.log" > "$out/$1/rails.txt" \
        || { cat "$out/$1/rails.txt" >&2; return 1; }
    cat "$out/$1/rails.txt"
}

# corners: name, model, temperature, supply
setup tt tt 25 "vdd=1.8"
setup ss_hot ss 100 "vdd=1.6"
setup ss_cold ss -40 "vdd=1.6"

# At most two ngspice processes at a time.
simulate ss_hot rails
simulate ss_cold rails
wait
simulate tt rails

# arcs runs: tt with the plan's rails at 5 fF and 10 fF, ss with solved rails
setup tt_5f tt 25 "vdd=1.8 vs2=0.614 vd2=1.114 cload=5f window=20n"
simulate tt_5f arcs
wait
for corner in ss_hot ss_cold; do
    read -r vs2 vd2 swing ionn ioffn ionp ioffp < <(rails $corner)
    if [ -z "${vd2:-}" ]; then
        fail "$corner: no solved rails"
        continue
    fi
    # The cold logic stage needs microseconds where it settles at all.
    window=20n
    [ $corner = ss_cold ] && window=10u
    model=ss
    temp=100
    [ $corner = ss_cold ] && temp=-40
    setup ${corner}_10f $model $temp "vdd=1.6 vs2=$vs2 vd2=$vd2 cload=10f window=$window"
    simulate ${corner}_10f arcs
    unset vs2 vd2
done
wait
setup tt_10f tt 25 "vdd=1.8 vs2=0.614 vd2=1.114 cload=10f window=20n"
simulate tt_10f arcs
wait

echo
echo "Inner rails, Ioff/Ion = 1:150 for nfet_01v8 and pfet_01v8_hvt (currents in uA/um)"
printf '%-8s %5s %4s %9s %9s %9s %8s %8s %8s %8s\n' corner temp vdd Vs2 Vd2 swing In,on In,off Ip,on Ip,off
for corner in tt ss_hot ss_cold; do
    case $corner in tt) temp=25 vdd=1.8 ;; ss_hot) temp=100 vdd=1.6 ;; ss_cold) temp=-40 vdd=1.6 ;; esac
    if figures=$(rails $corner); then
        printf '%-8s %5s %4s %9s %9s %9s %8s %8s %8s %8s\n' $corner $temp $vdd $figures
    else
        fail "$corner: rails missing"
    fi
done

echo
echo "fa_qr_1 per vector: expected level and worst share of the inner swing away from its rail"
for run in tt_5f tt_10f ss_hot_10f ss_cold_10f; do
    if [ ! -f "$out/$run/arcs.rc" ]; then
        fail "$run: not run"
        continue
    fi
    if [ "$(cat "$out/$run/arcs.rc")" != 0 ]; then
        fail "$run: arcs.spice exited with $(cat "$out/$run/arcs.rc")"
        continue
    fi
    # arcs.awk exits 1 on a wrong level too, which is reported below as a figure;
    # any other complaint (a garbled or missing line, a simulator error) fails the run
    awk -v corner=$run -f "$here/arcs.awk" "$out/$run/arcs.log" > "$out/$run/summary.txt"
    other=$(grep '^ERROR' "$out/$run/summary.txt" | grep -v -E "$misses")
    if [ -n "$other" ]; then
        echo "$other"
        fail "$run: the log could not be read"
    fi
    grep '^LEVELS' "$out/$run/summary.txt"
done

echo
echo "Worst arc delay, input and output at half of their own swing"
for run in tt_5f tt_10f ss_hot_10f ss_cold_10f; do
    [ -f "$out/$run/summary.txt" ] || continue
    measured=$(grep -c '^ARC' "$out/$run/summary.txt")
    worst=$(awk '$1 == "WORST" { delay = $3; $1 = $2 = $3 = $4 = ""; sub(/^ +/, ""); printf "%.3f ns  %s", delay / 1000, $0 }' "$out/$run/summary.txt")
    printf '%-12s %2d of 36 arcs  worst %s\n' $run "$measured" "${worst:-none}"
done

# Wrong levels and unsettled arcs are results here, so they print as MISS;
# signoff takes a printed ERROR for a failed run.
echo
grep -h -E '^(ERROR|NOTE)' "$out"/*/summary.txt 2> /dev/null | sed -E "/$misses/s/^ERROR/MISS/"

# Figures for signoff. A wrong level or an arc that never settles is a figure,
# and only a run that did not finish makes the exit status non-zero.
echo
for run in tt_10f ss_hot_10f ss_cold_10f; do
    summary="$out/$run/summary.txt"
    if [ ! -f "$summary" ]; then
        fail "$run: no summary"
        continue
    fi
    name=${run%_10f}
    echo "wrong_outputs_$name = $(grep -c 'expected [01]$' "$summary")"
    echo "unmeasured_arcs_$name = $(( 36 - $(grep -c '^ARC' "$summary") ))"
    worst=$(awk '$1 == "WORST" { print $3 / 1000 }' "$summary")
    [ -n "$worst" ] && echo "worst_delay_ns_$name = $worst"
done
if [ $status -ne 0 ]; then
    echo "cold_corner: a run failed (logs in $out)"
fi
exit $status
