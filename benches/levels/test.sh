#!/usr/bin/env bash
# Tests of the levels bench
set -u

here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)
cases=$(cd "$root/tests/cases/levels" && pwd)
. "$here/../check.sh"

# A copy of the tree with stand-ins for the kit, the rails bench and the
# models. The dicla stand-in records its arguments and prints $scratch/said.
# The rails stand-in is the shared one of check.sh.
tree=$scratch/tree
mkdir -p "$tree/benches/levels" "$tree/benches/rails" "$tree/target/release" "$scratch/kit/sky130A/libs.tech/combined"
cp "$here/run.sh" "$here/cells.toml" "$tree/benches/levels/"
cp "$here/../corners.sh" "$tree/benches/"
for cell in fa_qr_1 lsr_1 cmp42_qr_1; do
    mkdir -p "$tree/cells/$cell"
    cp "$root/cells/$cell/$cell.spice" "$root/cells/$cell/$cell.v" "$tree/cells/$cell/"
done
touch "$scratch/kit/sky130A/libs.tech/combined/sky130.lib.spice"
cat > "$tree/target/release/dicla" << EOF
#!/bin/sh
echo "\$*" > "$scratch/args"
cat "$scratch/said"
exit \$(cat "$scratch/code")
EOF
rails_stand_in "$tree/benches/rails/run.sh"
chmod +x "$tree/target/release/dicla"
printf '* tt\n.param vdd=1.8\n.param vd2=1.2424\n.param vs2=0.516\n' > "$scratch/header.spice"

# say FILE: the dicla stand-in prints FILE and exits 0
say() {
    cp "$1" "$scratch/said"
    echo 0 > "$scratch/code"
}

# levels ARGS...: run.sh in the tree under a signoff-like environment
levels() {
    env -u SIGNOFF_NETLIST PDK_ROOT="$scratch/kit" SIGNOFF_DIR="$scratch/signoff" SIGNOFF_CORNER=tt \
        SIGNOFF_VDD=1.8 SIGNOFF_VS2=0.516 SIGNOFF_VD2=1.2424 SIGNOFF_HEADER="$scratch/header.spice" \
        "$@" > "$scratch/out" 2>&1
}

# signoff's corner
say "$cases/fa_qr_1_tt.txt"
levels "$tree/benches/levels/run.sh" fa_qr_1
check "signoff's corner" 0 $? "^noise_margin_pct = 15.58088$"
grep -q -- " signoff$" "$scratch/args" && grep -q -- "--netlist $tree/cells/fa_qr_1/fa_qr_1.spice " "$scratch/args"
check "the schematic at signoff's corner" 0 $?
levels env SIGNOFF_NETLIST="$root/build/none.spice" "$tree/benches/levels/run.sh" fa_qr_1
check "signoff's netlist missing" 1 $? "ERROR $root/build/none.spice not found"
levels env SIGNOFF_NETLIST="$tree/cells/lsr_1/lsr_1.spice" "$tree/benches/levels/run.sh" fa_qr_1
check "signoff's netlist of another cell" 1 $? "holds no fa_qr_1 subcircuit"
levels env SIGNOFF_HEADER="$scratch/none.spice" "$tree/benches/levels/run.sh" fa_qr_1
check "signoff's header missing" 1 $? "ERROR no header at $scratch/none.spice"
levels env -u SIGNOFF_VD2 "$tree/benches/levels/run.sh" fa_qr_1
check "signoff's vd2 unset" 1 $? "ERROR SIGNOFF_VD2 is not set"

# a hand run on a netlist of its own
levels "$tree/benches/levels/run.sh" --netlist "$tree/cells/fa_qr_1/fa_qr_1.spice" fa_qr_1
check "netlist named" 0 $? "^vil = 0.6291795$"
levels "$tree/benches/levels/run.sh" --netlist "$scratch/none.spice" fa_qr_1
check "named netlist missing" 1 $? "ERROR $scratch/none.spice not found"

# arguments
levels "$tree/benches/levels/run.sh" fa_9
check "unknown cell" 2 $? "ERROR unknown cell fa_9 (known: fa_qr_1 lsr_1 cmp42_qr_1)"
levels "$tree/benches/levels/run.sh" lsr_1 tt tt_hot
check "unknown corner" 2 $? "ERROR unknown corner tt_hot"
levels "$tree/benches/levels/run.sh"
check "no cell" 2 $? "ERROR no cell"
levels env JOBS=0 "$tree/benches/levels/run.sh" lsr_1 tt
check "JOBS of 0" 2 $? "ERROR JOBS=0 is not"
levels env PDK_ROOT="$scratch/nokit" "$tree/benches/levels/run.sh" lsr_1
check "missing models" 1 $? "no combined sky130A models"

# corners of the rails bench
say "$cases/lsr_1_tt_sf_cold.txt"
levels env SIGNOFF_NETLIST="$tree/cells/lsr_1/lsr_1.spice" "$tree/benches/levels/run.sh" lsr_1 tt sf_cold
check "two corners" 0 $? "^noise_margin_pct = "
grep -q "^netlist unset$" "$scratch/signoff/levels/rails.txt"
check "rails bench without signoff's netlist" 0 $?
grep -q -- " tt=$scratch/signoff/levels/rails/tt/final.spice sf_cold=$scratch/signoff/levels/rails/sf_cold/final.spice$" "$scratch/args"
check "each corner's final rails" 0 $?
levels "$tree/benches/levels/run.sh" lsr_1 tt ff
check "missing final rails" 1 $? "ERROR ff: no final rails in"
levels "$tree/benches/levels/run.sh" lsr_1 tt sf_hot
check "garbled final rails" 1 $? "ERROR sf_hot: no final rails in"

# the figure check
say "$cases/lsr_1_tt_sf_cold.txt"
sed -i '/^noise_margin_high_pct_sf_cold /d' "$scratch/said"
levels "$tree/benches/levels/run.sh" lsr_1 tt sf_cold
check "missing corner figure" 1 $? "ERROR no noise_margin_high_pct_sf_cold"
say "$cases/lsr_1_tt_sf_cold.txt"
sed -i '/^noise_margin_pct /d' "$scratch/said"
levels "$tree/benches/levels/run.sh" lsr_1 tt sf_cold
check "missing summary figure" 1 $? "ERROR no noise_margin_pct$"
say "$cases/fa_qr_1_tt.txt"
sed -i 's/^vih = .*/vih = 0.98x4/' "$scratch/said"
levels "$tree/benches/levels/run.sh" fa_qr_1
check "garbled figure" 1 $? "ERROR vih is garbled"
say "$cases/fa_qr_1_tt.txt"
grep '^vil = ' "$cases/fa_qr_1_tt.txt" >> "$scratch/said"
levels "$tree/benches/levels/run.sh" fa_qr_1
check "figure printed twice" 1 $? "ERROR vil is printed 2 times"
say "$cases/fa_qr_1_tt.txt"
echo 1 > "$scratch/code"
levels "$tree/benches/levels/run.sh" fa_qr_1
check "dicla levels failed" 1 $? "ERROR fa_qr_1: dicla levels failed"

rm "$tree/target/release/dicla"
levels "$tree/benches/levels/run.sh" fa_qr_1
check "kit not built" 1 $? "is not built"

# A header without the inner rails must fail before ngspice starts, where
# ngspice would stop to ask about the missing parameter.
printf '* tt\n.param vdd=1.8\n' > "$scratch/norails.spice"
"$root/target/release/dicla" levels --cells "$here/cells.toml" --cell lsr_1 --netlist "$root/cells/lsr_1/lsr_1.spice" \
    --verilog "$root/cells/lsr_1/lsr_1.v" --out "$scratch/norails" tt="$scratch/norails.spice" > "$scratch/out" 2>&1
check "header without vs2" 1 $? "ERROR tt: header $scratch/norails.spice sets no .param vs2"

# hand check of lsr_1's node an with A at vd2, at tt on fa_qr_1's final rails
dicla=$root/target/release/dicla
hand=$scratch/hand
mkdir -p "$hand"
printf '* tt\n.lib %s/sky130A/libs.tech/combined/sky130.lib.spice tt\n.temp 25\n.param vdd=1.8\n.param vs2=0.516000 vd2=1.242400\n' \
    "${PDK_ROOT:-/none}" > "$hand/corner.spice"
printf 'set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n' > "$hand/.spiceinit"
cp "$here/hand.spice" "$root/cells/lsr_1/lsr_1.spice" "$hand/"
(cd "$hand" && ngspice -b hand.spice > hand.log 2>&1) &
"$dicla" levels --cells "$here/cells.toml" --cell lsr_1 --netlist "$root/cells/lsr_1/lsr_1.spice" \
    --verilog "$root/cells/lsr_1/lsr_1.v" --out "$scratch/bench" --jobs 1 tt="$hand/corner.spice" > "$scratch/bench.log" 2>&1
bench_code=$?
wait
# v(xdut.an) of vector 1, the third column of the table's third line
bench_an=$(awk 'NR == 3 && $1 + 0 == 1 { print $3 * 1e6 }' "$scratch/bench/tt/ops.txt" 2> /dev/null)
hand_an=$(awk '$1 == "hand_an_uv" && $2 == "=" { print $3 }' "$hand/hand.log")
sim_an=$(awk '$1 == "sim_an_uv" && $2 == "=" { print $3 }' "$hand/hand.log")
echo "hand check at tt: an = ${hand_an:-none} uV by hand, ${bench_an:-none} uV in the bench's table, ${sim_an:-none} uV by hand.spice's own operating point"
awk -v hand="$hand_an" -v bench="$bench_an" -v code="$bench_code" \
    'BEGIN { exit !(code == 0 && hand > 0 && bench > 0 && hand / bench > 0.7 && hand / bench < 1.3) }'
check "an by hand within 30% of the bench" 0 $?
awk -v sim="$sim_an" -v bench="$bench_an" 'BEGIN { exit !(sim > 0 && bench > 0 && sim / bench > 0.999 && sim / bench < 1.001) }'
check "the bench's an against a plain operating point" 0 $?

# ramps against DC sweeps, fa_qr_1 at tt and ss_cold
printf '* ss_cold\n.lib %s/sky130A/libs.tech/combined/sky130.lib.spice ss\n.temp -40\n.param vdd=1.6\n.param vs2=0.572100 vd2=0.936100\n' \
    "${PDK_ROOT:-/none}" > "$hand/ss_cold.spice"
"$dicla" levels --cells "$here/cells.toml" --cell fa_qr_1 --netlist "$root/cells/fa_qr_1/fa_qr_1.spice" \
    --verilog "$root/cells/fa_qr_1/fa_qr_1.v" --out "$scratch/compare" --jobs 2 --compare 001 \
    tt="$hand/corner.spice" ss_cold="$hand/ss_cold.spice" > "$scratch/out" 2>&1
check "ramps against DC sweeps ran" 0 $?
for corner in tt ss_cold; do
    for side in low high; do
        dc=$(awk -v name="${side}_dc_$corner" '$1 == name && $2 == "=" { print $3 }' "$scratch/out")
        ramp=$(awk -v name="${side}_ramp_$corner" '$1 == name && $2 == "=" { print $3 }' "$scratch/out")
        echo "vector 001 of fa_qr_1 at $corner, $side side: ${dc:-none} V on the DC sweep, ${ramp:-none} V on the ramp"
        awk -v dc="$dc" -v ramp="$ramp" 'BEGIN { exit !(dc + 0 > 0 && ramp + 0 > 0 && dc - ramp <= 5e-4 && ramp - dc <= 5e-4) }'
        check "ramp within 0.5 mV of the DC sweep at $corner, $side side" 0 $?
    done
done

# coarse then fine ramps against fine ramps alone, cmp42_qr_1 at tt
cmp42() {
    "$dicla" levels --cells "$here/cells.toml" --cell cmp42_qr_1 --netlist "$root/cells/cmp42_qr_1/cmp42_qr_1.spice" \
        --verilog "$root/cells/cmp42_qr_1/cmp42_qr_1.v" --out "$scratch/$1" --jobs 1 "${@:2}" tt="$hand/corner.spice" \
        > "$scratch/$1.log" 2>&1
}
cmp42 coarse &
cmp42 fine --coarse-step-mv 2
fine_code=$?
wait $!
coarse_code=$?
kept() { grep -E '^(vil|vih|noise_margin_[a-z_]*pct|worst_level_pct) = |set by vector' "$scratch/$1.log"; }
kept coarse > "$scratch/out"
grep -E 'points|^vil|^vih' "$scratch/coarse.log" "$scratch/fine.log" | sed "s|$scratch/||"
[ "$coarse_code" -eq 0 ] && [ "$fine_code" -eq 0 ] && [ "$(kept coarse | wc -l)" -eq 7 ] && kept fine | cmp -s - "$scratch/out"
check "coarse then fine equals fine only" 0 $?

# the sum of the runs' times that CI prints
times=$root/scripts/levels-times
printf 'cmp42_qr_1 tt 16.2\ncmp42_qr_1 tt_samples 20.5\ncmp42_qr_1 tt_samples 21.5\n' > "$scratch/times"
env -u STAGE_LOG "$times" "$scratch/times" > "$scratch/out" 2>&1
check "times summed" 0 $? "^levels cmp42_qr_1 *tt_samples *2 run(s) *42.0 s$"
echo "cmp42_qr_1 tt 1x.5" >> "$scratch/times"
env -u STAGE_LOG "$times" "$scratch/times" > "$scratch/out" 2>&1
check "garbled time" 1 $? "unreadable line 4"
env -u STAGE_LOG "$times" "$scratch/none" > "$scratch/out" 2>&1
check "no times recorded" 0 $? "no runs recorded"
env STAGE_LOG="$scratch/stages" "$times" "$root/tests/cases/levels/times.txt" > /dev/null 2>&1
grep -q "^levels fa_qr_1 .* 1 run(s) " "$scratch/stages"
check "times added to the stage table" 0 $?

echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ]
