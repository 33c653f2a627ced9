#!/usr/bin/env bash
# Reach of the tt window: drive currents at the outer-rail clamps and fa_2's slowdown at every corner
# usage: [JOBS=N] benches/sizing/reach.sh OUT_DIR [VS2 VD2]
set -u

here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)
. "$here/../corners.sh" || exit 1
parallel=${JOBS:-2}
baseline=$root/cells/fa_2/fa_2.spice
status=0

if [ $# -ne 1 ] && [ $# -ne 3 ]; then
    echo "ERROR usage: $(basename "$0") OUT_DIR [VS2 VD2]"
    exit 2
fi
out=$1
window=${2:+$2 ${3:-}}
positive_jobs "$parallel"
command -v ngspice > /dev/null || { echo "ERROR ngspice not found"; exit 1; }
if [ -z "${PDK_ROOT:-}" ] || [ ! -f "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" ]; then
    echo "ERROR no combined sky130A models under PDK_ROOT=${PDK_ROOT:-unset}"
    exit 1
fi
[ -f "$baseline" ] || { echo "ERROR $baseline not found"; exit 1; }
mkdir -p "$out" || exit 1

fail() {
    echo "ERROR $*"
    status=1
}

# Every background job is one ngspice process at a time, the fa_2 runs too,
# because measure.sh gets JOBS=1.
slot() {
    while [ "$(jobs -r -p | wc -l)" -ge "$parallel" ]; do
        wait -n
    done
}

# device curves
for corner in $every; do
    read -r process vdd temp <<< "$(corner_of "$corner")"
    folder=$out/dc_$corner
    rm -rf "$folder"
    mkdir -p "$folder"
    printf 'set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n' > "$folder/.spiceinit"
    {
        echo '.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice '"$process"
        echo ".temp $temp"
        echo ".param vdd=$vdd"
    } > "$folder/corner.spice"
    cp "$here/reach.spice" "$folder/"
    slot
    (cd "$folder" && ngspice -b reach.spice > reach.log 2>&1; echo $? > reach.rc) &
done

# fa_2 at a fanout of four, inputs from 0 to vdd
for corner in $every; do
    read -r process vdd temp <<< "$(corner_of "$corner")"
    slot
    (CORNER=$corner LOADS=fo4 JOBS=1 "$here/measure.sh" "$out/fa_2_$corner" fa_2 "$baseline" 0 "$vdd" \
        < /dev/null > "$out/fa_2_$corner.txt" 2>&1
        echo $? > "$out/fa_2_$corner.rc") &
done
wait

# one table for reach.awk
table=$out/table.txt
: > "$table"
for corner in $every; do
    read -r process vdd temp <<< "$(corner_of "$corner")"
    folder=$out/dc_$corner
    if [ "$(cat "$folder/reach.rc" 2> /dev/null)" != 0 ] || grep -q -i 'error' "$folder/reach.log"; then
        fail "dc_$corner: reach.spice failed (log in $folder)"
        grep -m3 -i 'error' "$folder/reach.log" 2> /dev/null | sed 's/^/    /'
    elif [ "$(head -1 "$folder/curves.txt" 2> /dev/null | xargs)" != "v-sweep logic_pfet buffer_pfet nfet" ]; then
        fail "dc_$corner: curves.txt is missing or has no header"
    else
        awk -v corner="$corner" 'NR > 1 { print "CURVE", corner, $0 }' "$folder/curves.txt" >> "$table"
    fi

    figures=$out/fa_2_$corner.txt
    delay=$(awk '$1 == "delay_fo4_ps" && $2 == "=" { print $3 }' "$figures")
    if [ "$(cat "$out/fa_2_$corner.rc" 2> /dev/null)" != 0 ]; then
        grep '^ERROR' "$figures"
        fail "fa_2 at $corner: measure.sh failed (logs in $out/fa_2_$corner)"
    elif grep -q '^MISS' "$figures" || ! grep -q -x 'arcs_fo4 = 36' "$figures"; then
        grep '^MISS' "$figures"
        fail "fa_2 at $corner: not every arc was measured"
    elif [ "$(grep -c '^delay_fo4_ps = ' "$figures")" -ne 1 ]; then
        fail "fa_2 at $corner: no single delay_fo4_ps"
    else
        echo "DELAY $corner $vdd $delay" >> "$table"
    fi
done
[ $status -eq 0 ] || exit $status

awk -v corners="$every" -v window="$window" -f "$here/reach.awk" "$table"
