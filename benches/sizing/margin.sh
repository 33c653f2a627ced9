#!/usr/bin/env bash
# Extraction margin of the drawn fa_qr_1: worst arc at a fanout of four, extracted over schematic, less one
# usage: [JOBS=N] benches/sizing/margin.sh OUT_DIR VS2 VD2
set -u

here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)
. "$here/../corners.sh" || exit 1
parallel=${JOBS:-2}
schematic=$root/cells/fa_qr_1/fa_qr_1.spice
status=0

if [ $# -ne 3 ]; then
    echo "ERROR usage: $(basename "$0") OUT_DIR VS2 VD2"
    exit 2
fi
out=$1 vs2=$2 vd2=$3
positive_jobs "$parallel"
command -v signoff > /dev/null || { echo "ERROR signoff not found"; exit 1; }
[ -f "$root/build/gds/fa_qr_1.gds" ] || { echo "ERROR $root/build/gds/fa_qr_1.gds not found (make library)"; exit 1; }
[ -f "$schematic" ] || { echo "ERROR $schematic not found"; exit 1; }
mkdir -p "$out" || exit 1

# A fresh extraction of the GDS just built, so an older netlist never stands in.
rm -rf "$out/extracted"
if ! (cd "$root" && signoff extract signoff/dicla.toml fa_qr_1 --to "$out/extracted") > "$out/extract.log" 2>&1 \
    || [ ! -f "$out/extracted/fa_qr_1.spice" ]; then
    cat "$out/extract.log"
    echo "ERROR signoff extract wrote no $out/extracted/fa_qr_1.spice"
    exit 1
fi

# Each netlist is loaded by four copies of itself on each output.
for kind in schematic extracted; do
    netlist=$schematic
    [ $kind = extracted ] && netlist=$out/extracted/fa_qr_1.spice
    LOADS=fo4 CORNER=tt JOBS=$parallel "$here/measure.sh" "$out/$kind" fa_qr_1 "$netlist" "$vs2" "$vd2" \
        < /dev/null > "$out/$kind.txt"
    code=$?
    figures=$out/$kind.txt
    if [ $code -ne 0 ]; then
        grep '^ERROR' "$figures"
        echo "ERROR $kind: measure.sh failed (logs in $out/$kind)"
        status=1
    elif grep -q '^MISS' "$figures" || ! grep -q -x 'arcs_fo4 = 36' "$figures" \
        || [ "$(grep -c '^delay_fo4_ps = ' "$figures")" -ne 1 ]; then
        grep '^MISS' "$figures"
        echo "ERROR $kind: not every arc was measured"
        status=1
    fi
done
[ $status -eq 0 ] || exit $status

schematic_ps=$(awk '$1 == "delay_fo4_ps" { print $3 }' "$out/schematic.txt")
extracted_ps=$(awk '$1 == "delay_fo4_ps" { print $3 }' "$out/extracted.txt")
echo "vs2 = $vs2"
echo "vd2 = $vd2"
echo "delay_fo4_ps_schematic = $schematic_ps"
echo "delay_fo4_ps_extracted = $extracted_ps"
for kind in schematic extracted; do
    awk -v kind=$kind '$1 == "energy_sr_fo4_fj" { print "energy_sr_fo4_fj_" kind " = " $3 }' "$out/$kind.txt"
done
awk -v schematic="$schematic_ps" -v extracted="$extracted_ps" 'BEGIN { printf "margin = %.4f\n", extracted / schematic - 1 }'
