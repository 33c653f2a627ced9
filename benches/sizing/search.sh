#!/usr/bin/env bash
# Window search of fa_qr_1 at tt, with fa_2, fa_2 at the kit's drive and the kit's fa_2 at the same loads
# usage: [RUNS=N] [JOBS=N] [WINDOWS=FILE] benches/sizing/search.sh [OUT_DIR [NAME ...]]
set -u

here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)
. "$here/../corners.sh" || exit 1
windows=${WINDOWS:-$here/windows.txt}
out=${1:-$root/build/window/search}
[ $# -gt 0 ] && shift
wanted=" $* "
runs=${RUNS:-2}
jobs=${JOBS:-1}
kit=${PDK_ROOT:-}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
status=0

positive_jobs "$jobs"
if [[ ! $runs =~ ^[1-9][0-9]*$ ]]; then
    echo "ERROR RUNS=$runs is not a positive count of measure.sh runs"
    exit 2
fi
[ -f "$kit" ] || { echo "ERROR no kit SPICE at $kit"; exit 1; }
[ -f "$windows" ] || { echo "ERROR $windows not found"; exit 1; }
for netlist in "$root/cells/fa_2/fa_2.spice" "$here/fa_2_kit_drive.spice"; do
    [ -f "$netlist" ] || { echo "ERROR $netlist not found"; exit 1; }
done
problem=$(awk '{ sub(/#.*/, "") } NF == 0 { next }
    NF != 10 { printf "%s:%d: %d fields, expected name vs2 vd2 wbp wbn wp mp wn mn order\n", FILENAME, FNR, NF; exit }
    $1 == "fa_2" || $1 == "fa_2_kit_drive" || $1 == "kit" { printf "%s:%d: %s is the folder of a reference\n", FILENAME, FNR, $1; exit }
    $1 in seen { printf "%s:%d: point %s is listed twice\n", FILENAME, FNR, $1; exit }
    { seen[$1] = 1 }' "$windows")
[ -z "$problem" ] || { echo "ERROR $problem"; exit 1; }
for name in $wanted; do
    case $name in fa_2 | fa_2_kit_drive | kit) continue ;; esac
    awk -v name="$name" '$1 == name { found = 1 } END { exit !found }' "$windows" || { echo "ERROR no point $name in $windows"; exit 2; }
done

# chosen NAME: whether this run measures NAME
chosen() {
    [ "$wanted" = "  " ] || [[ $wanted == *" $1 "* ]]
}

# At most RUNS measure.sh at a time, each with JOBS ngspice runs.
slot() {
    while [ "$(jobs -r -p | wc -l)" -ge "$runs" ]; do
        wait -n
    done
}

# measure FOLDER CELL NETLIST VS2 VD2 [NAME=VALUE ...]: one point in the background
measure() {
    local folder=$out/$1
    shift
    rm -rf "$folder"
    mkdir -p "$folder"
    slot
    (
        started=$(date +%s)
        LOADS="fo4 58f" CORNER=tt JOBS=$jobs "$here/measure.sh" "$folder/measure" "$@" < /dev/null > "$folder/measure.txt"
        echo $? > "$folder/measure.rc"
        echo "${folder##*/}: $3 / $4, $(( $(date +%s) - started )) s, exit $(cat "$folder/measure.rc")"
    ) &
}

chosen fa_2 && measure fa_2 fa_2 "$root/cells/fa_2/fa_2.spice" 0 1.8
chosen fa_2_kit_drive && measure fa_2_kit_drive fa_2 "$here/fa_2_kit_drive.spice" 0 1.8
chosen kit && measure kit sky130_fd_sc_hd__fa_2 "$kit" 0 1.8
# The whole file is read first, so an edit during a long run changes nothing.
mapfile -t lines < "$windows"
names=()
for line in "${lines[@]}"; do
    read -r name vs2 vd2 wbp wbn wp mp wn mn order <<< "${line%%#*}"
    [ -n "$name" ] && chosen "$name" || continue
    names+=("$name")
    measure "$name" fa_qr_1 "$here/fa_qr_1_$order.spice" "$vs2" "$vd2" \
        wp=$wp mp=$mp wn=$wn mn=$mn wbp=$wbp wbn=$wbn
done
wait

# figures.txt only for a run that finished cleanly
for name in fa_2 fa_2_kit_drive kit "${names[@]}"; do
    folder=$out/$name
    [ -d "$folder" ] && chosen "$name" || continue
    if [ "$(cat "$folder/measure.rc" 2> /dev/null)" != 0 ]; then
        grep '^ERROR' "$folder/measure.txt"
        echo "ERROR $name: measure.sh failed (logs in $folder/measure)"
        rm -f "$folder/figures.txt"
        status=1
        continue
    fi
    cp "$folder/measure.txt" "$folder/figures.txt"
done
exit $status
