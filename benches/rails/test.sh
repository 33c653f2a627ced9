#!/usr/bin/env bash
# Short tests of run.sh's input checks; nothing is simulated.
set -u

here=$(cd "$(dirname "$0")" && pwd)
. "$here/../check.sh"

# a copy of the tree with run.sh, a stand-in for the kit binary and the schematic
tree=$scratch/tree
mkdir -p "$tree/benches/rails" "$tree/target/release" "$tree/cells/fa_qr_1"
cp "$here/run.sh" "$tree/benches/rails/"
cp "$here/../../cells/fa_qr_1/fa_qr_1.spice" "$tree/cells/fa_qr_1/"
printf '#!/bin/sh\necho "dicla $*"\n' > "$tree/target/release/dicla"
chmod +x "$tree/target/release/dicla"

"$tree/benches/rails/run.sh" tt > "$scratch/out" 2>&1
check "widths of the schematic" 0 $? "dicla rails --netlist $tree/cells/fa_qr_1/fa_qr_1.spice"

"$tree/benches/rails/run.sh" > "$scratch/out" 2>&1
check "signoff's corner by default" 0 $? " signoff$"

sed -i 's/\(XMP8 .*\) w=[0-9.]*/\1 w=1.5/' "$tree/cells/fa_qr_1/fa_qr_1.spice"
"$tree/benches/rails/run.sh" tt > "$scratch/out" 2>&1
check "one PMOS off the stated width" 1 $? "widths of XMP8 differ"

cp "$here/../../cells/fa_qr_1/fa_qr_1.spice" "$tree/cells/fa_qr_1/"
sed -i 's/\(XMN12 .*\) w=[0-9.]*/\1 w=0.5/' "$tree/cells/fa_qr_1/fa_qr_1.spice"
"$tree/benches/rails/run.sh" tt > "$scratch/out" 2>&1
check "one NMOS off the stated width" 1 $? "widths of XMN12 differ"

rm "$tree/target/release/dicla"
"$tree/benches/rails/run.sh" tt > "$scratch/out" 2>&1
check "kit not built" 1 $? "is not built"

echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ]
