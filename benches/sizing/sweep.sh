#!/usr/bin/env bash
# Sizing sweep of fa_qr_1 at tt, with the kit's fa_2 and our own fa_2 beside it
# usage: benches/sizing/sweep.sh [POINTS_FILE [OUT_DIR]]
set -u

here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)
points=${1:-$here/points.txt}
out=${2:-$root/build/sizing}
dicla=$root/target/release/dicla
kit=${PDK_ROOT:-}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
baseline=$root/cells/fa_2/fa_2.spice
corners="tt ss_hot ss_cold ff fs_hot fs_cold sf_hot sf_cold"
status=0

[ -x "$dicla" ] || { echo "ERROR $dicla is not built (make kit)"; exit 1; }
[ -f "$kit" ] || { echo "ERROR no kit SPICE at $kit"; exit 1; }
[ -f "$points" ] || { echo "ERROR $points not found"; exit 1; }
[ -f "$baseline" ] || { echo "ERROR $baseline not found"; exit 1; }
if awk '$1 == "kit" || $1 == "fa_2" { named = 1 } END { exit !named }' "$points"; then
    echo "ERROR $points names a point kit or fa_2, the folders of the reference cells"
    exit 1
fi

# reference FOLDER CELL NETLIST: a full-swing adder, measured once a sweep
reference() {
    mkdir -p "$out/$1"
    if ! "$here/measure.sh" "$out/$1/measure" "$2" "$3" 0 1.8 < /dev/null > "$out/$1/figures.txt"; then
        cat "$out/$1/figures.txt"
        echo "ERROR $2 did not measure"
        exit 1
    fi
}
reference kit sky130_fd_sc_hd__fa_2 "$kit"
reference fa_2 fa_2 "$baseline"

while read -r name ratio wp mp wn mn order wbp wbn sites; do
    case $name in '' | '#'*) continue ;; esac
    started=$(date +%s)
    folder=$out/$name
    rm -rf "$folder"
    mkdir -p "$folder"
    netlist=$here/fa_qr_1_$order.spice
    sizes=(wp=$wp mp=$mp wn=$wn mn=$mn wbp=$wbp wbn=$wbn)
    params=()
    for size in "${sizes[@]}"; do params+=(--param "$size"); done

    # rails at every corner; a corner that cannot meet the margins is a result
    "$dicla" rails --netlist "$netlist" "${params[@]}" --ratio "$ratio" \
        --pullup-width "$(awk "BEGIN { print $wp * $mp }")" --pulldown-width "$(awk "BEGIN { print $wn * $mn }")" \
        --out "$folder/rails" $corners < /dev/null > "$folder/rails.txt" 2>&1
    met=$(( $? == 0 ))
    vs2=$(awk '$1 == "vs2_tt" { print $3 }' "$folder/rails.txt")
    vd2=$(awk '$1 == "vd2_tt" { print $3 }' "$folder/rails.txt")
    if [ -z "$vs2" ] || [ -z "$vd2" ]; then
        grep -m3 -i error "$folder/rails.txt"
        echo "ERROR $name: no rails at tt"
        status=1
        continue
    fi

    if ! "$here/measure.sh" "$folder/measure" fa_qr_1 "$netlist" "$vs2" "$vd2" "${sizes[@]}" < /dev/null > "$folder/measure.txt"; then
        grep ERROR "$folder/measure.txt"
        echo "ERROR $name: measure.sh failed"
        status=1
        continue
    fi
    { cat "$folder/rails.txt" "$folder/measure.txt"; echo "margins_met = $met"; echo "sites = $sites"; } > "$folder/figures.txt"
    echo "$name: rails $( ((met)) && echo met || echo missed ), tt $vs2 / $vd2, $(( $(date +%s) - started )) s"
done < "$points"

[ $status -eq 0 ] || exit $status
"$dicla" sizing --points "$points" --results "$out"
