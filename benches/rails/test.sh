#!/usr/bin/env bash
# Tests of run.sh's input checks, and one tt solution's drive currents against single devices
set -u

here=$(cd "$(dirname "$0")" && pwd)
. "$here/../check.sh"

# a copy of the tree with run.sh, a stand-in for the kit binary and the schematic
tree=$scratch/tree
mkdir -p "$tree/benches/rails" "$tree/target/release" "$tree/cells/fa_qr_1"
cp "$here/run.sh" "$here/targets.toml" "$tree/benches/rails/"
cp "$here/../../cells/fa_qr_1/fa_qr_1.spice" "$tree/cells/fa_qr_1/"
printf '#!/bin/sh\necho "dicla $*"\n' > "$tree/target/release/dicla"
chmod +x "$tree/target/release/dicla"

"$tree/benches/rails/run.sh" tt > "$scratch/out" 2>&1
status=$?
check "widths of the schematic" 0 $status "dicla rails --netlist $tree/cells/fa_qr_1/fa_qr_1.spice"
check "floors and targets passed on" 0 $status "--ratio 2000 --margin-pct 13 --guard-mv [0-9.]* --targets $tree/benches/rails/targets.toml"

"$tree/benches/rails/run.sh" > "$scratch/out" 2>&1
check "signoff's corner by default" 0 $? " signoff$"

sed -i 's/\(XMP8 .*\) w=[0-9.]*/\1 w=1.5/' "$tree/cells/fa_qr_1/fa_qr_1.spice"
"$tree/benches/rails/run.sh" tt > "$scratch/out" 2>&1
check "one PMOS off the stated width" 1 $? "widths of XMP8 differ"

cp "$here/../../cells/fa_qr_1/fa_qr_1.spice" "$tree/cells/fa_qr_1/"
sed -i 's/\(XMN12 .*\) w=[0-9.]*/\1 w=0.5/' "$tree/cells/fa_qr_1/fa_qr_1.spice"
"$tree/benches/rails/run.sh" tt > "$scratch/out" 2>&1
check "one NMOS off the stated width" 1 $? "widths of XMN12 differ"

mv "$tree/benches/rails/targets.toml" "$tree/benches/rails/targets.saved"
"$tree/benches/rails/run.sh" tt > "$scratch/out" 2>&1
check "no drive targets" 1 $? "targets.toml not found"
mv "$tree/benches/rails/targets.saved" "$tree/benches/rails/targets.toml"

rm "$tree/target/release/dicla"
"$tree/benches/rails/run.sh" tt > "$scratch/out" 2>&1
check "kit not built" 1 $? "is not built"

# The solver's four drive currents at its tt pair against drive.spice, a
# deck of single devices written apart from the solver's own; 1% catches a
# swapped device or a factor of two.
root=$(cd "$here/../.." && pwd)
"$here/run.sh" tt > "$scratch/rails.txt" 2>&1 < /dev/null
status=$?
cp "$scratch/rails.txt" "$scratch/out"
check "rails bench at tt" 0 $status "^vs2 = "
vs2=$(awk '$1 == "vs2" { print $3 }' "$scratch/rails.txt")
vd2=$(awk '$1 == "vd2" { print $3 }' "$scratch/rails.txt")
mkdir -p "$scratch/drive"
cp "$here/drive.spice" "$scratch/drive/"
printf 'set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n' > "$scratch/drive/.spiceinit"
printf '.lib %s/sky130A/libs.tech/combined/sky130.lib.spice tt\n.temp 25\n.param vdd=1.8 vs2=%s vd2=%s\n' \
    "$PDK_ROOT" "${vs2:-0}" "${vd2:-0}" > "$scratch/drive/corner.spice"
(cd "$scratch/drive" && ngspice -b drive.spice > drive.log 2>&1)
awk 'FNR == NR && $2 == "=" { single[$1] = $3; next }
    $2 == "=" && ($1 in single) {
        compared++
        ratio = $3 / single[$1]
        printf "%s solver %s single %s ratio %.5f\n", $1, $3, single[$1], ratio
        if (ratio < 0.99 || ratio > 1.01) bad = 1
    }
    END { if (compared != 4) { print "compared " compared " of 4 currents"; bad = 1 }; exit bad }' \
    "$scratch/drive/drive.log" "$scratch/rails.txt" > "$scratch/out" 2>&1
check "drive currents within 1% of single devices" 0 $? "^logic_pfet_ua solver"
cat "$scratch/out"

echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ]
