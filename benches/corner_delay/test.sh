#!/usr/bin/env bash
# run.sh's input checks, and the bench beside a second deck at one point:
# two arcs, the input capacitance and the static power of fa_qr_1 at tt from
# one_arc.spice, and the energy against the charge of the extra load by hand
set -u

here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)
dicla=$root/target/release/dicla
. "$here/../check.sh"

# arguments and tools
"$here/run.sh" tt nowhere > "$scratch/out" 2>&1
check "unknown corner" 2 $? "unknown corner nowhere"
JOBS=0 "$here/run.sh" tt > "$scratch/out" 2>&1
check "no ngspice runs" 2 $? "not a positive count"
PDK_ROOT=$scratch/nokit "$here/run.sh" tt > "$scratch/out" 2>&1
check "no models" 1 $? "no combined sky130A models"
SIGNOFF_NETLIST=$scratch/none.spice "$here/run.sh" tt > "$scratch/out" 2>&1
check "no netlist" 1 $? "none.spice not found"

# The second deck needs ngspice, the kit and the built kit, as the bench does.
out=$root/build/corner-delay-test
rm -rf "$out"
mkdir -p "$out/bench" "$out/deck"
{
    echo "* tt"
    echo ".lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt"
    echo ".temp 25"
    echo ".param vdd=1.8"
    echo ".param vs2=0.2499 vd2=1.5501"
} > "$out/bench/final.spice"
cp "$out/bench/final.spice" "$out/deck/"
cp "$root/cells/fa_qr_1/fa_qr_1.spice" "$here/one_arc.spice" "$out/deck/"
printf 'set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n' > "$out/deck/.spiceinit"

"$dicla" delays --root "$root" --duts "$root/tests/cases/corner_delay/fa_qr_1.toml" --reference fa_qr_1 \
    --judged fa_qr_1 --arcs --jobs 1 --netlist "$root/cells/fa_qr_1/fa_qr_1.spice" tt="$out/bench" > "$out/bench.txt" 2>&1
check "the bench at tt" 0 $?
(cd "$out/deck" && ngspice -b one_arc.spice > one_arc.log 2>&1)
check "the second deck" 0 $?
grep -q -i error "$out/deck/one_arc.log"
check "no simulator error in the second deck" 1 $?

# agree within 1% (arcs, static power) and 2% (capacitance, from charges
# over two instances against one); a swapped edge or a factor of two is far outside
compare() {
    local name=$1 bench=$2 deck=$3 tolerance=$4
    awk -v b="$bench" -v d="$deck" -v t="$tolerance" 'BEGIN {
        ok = b ~ /^[0-9.eE+-]+$/ && d ~ /^[0-9.eE+-]+$/ && d != 0 && (b / d - 1 <= t && 1 - b / d <= t)
        printf "%s: bench %s, second deck %s\n", (ok ? "agree" : "differ"), b, d
        exit !ok
    }' > "$scratch/out"
    check "$name" 0 $? "agree"
    echo "$name: $(cat "$scratch/out")"
}
arc() { sed -n "s/^# arc tt fa_qr_1 10f: $1 in \([0-9.]*\) ps$/\1/p" "$out/bench.txt"; }
figure() { sed -n "s/^$1 = \([-0-9.eE+]*\)$/\1/p" "$2"; }
compare "A rise to SUM rise from 000" "$(arc 'A rise to SUM rise from 000')" "$(figure a_rise_sum_rise_ps "$out/deck/one_arc.log")" 0.01
compare "A fall to SUM fall from 100" "$(arc 'A fall to SUM fall from 100')" "$(figure a_fall_sum_fall_ps "$out/deck/one_arc.log")" 0.01
cap=$(sed -n 's/^# tt: fa_qr_1 A takes \([0-9.]*\) fF, .*/\1/p' "$out/bench.txt")
compare "input capacitance of A" "$cap" "$(figure cap_a_ff "$out/deck/one_arc.log")" 0.02
compare "static power" "$(figure static_nw_fa_qr_1_tt "$out/bench.txt")" "$(figure static_nw "$out/deck/one_arc.log")" 0.01

# By hand: over the walk's 24 steps SUM rises 12 times and COUT 6 times, and
# each rise draws the extra load (4 x cap - 10 fF) times the swing from Vd2,
# which the energy counts at vdd.
e10=$(figure energy_fj_fa_qr_1_10f_tt "$out/bench.txt")
e4=$(figure energy_fj_fa_qr_1_fo4_tt "$out/bench.txt")
hand=$(awk -v c="$cap" 'BEGIN { printf "%.4f", 18 / 24 * (4 * c - 10) * (1.5501 - 0.2499) * 1.8 }')
measured=$(awk -v a="$e4" -v b="$e10" 'BEGIN { printf "%.4f", a - b }')
compare "energy of the extra load (10% by hand)" "$measured" "$hand" 0.1

echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ]
