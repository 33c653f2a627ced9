#!/usr/bin/env bash
# Short tests of energy.awk, vectors.awk, reach.awk, measure.sh's input checks and its wiring of fa_2; nothing is simulated.
set -u

here=$(cd "$(dirname "$0")" && pwd)
. "$here/../check.sh"

# synthetic energy log: 100 operations of 10 ns after a first period of 10 ns
cat > "$scratch/good.log" << 'EOF_LOG'
Doing analysis at TEMP = 25.000000 and TNOM = 27.000000
window_end_s = 1.01E-06
qd1                 =  -1.23694e-12 from=  1.00000e-08 to=  1.01000e-06
qs1                 =  1.24707e-12 from=  1.00000e-08 to=  1.01000e-06
qd2                 =  -2.94352e-13 from=  1.00000e-08 to=  1.01000e-06
qs2                 =  2.83690e-13 from=  1.00000e-08 to=  1.01000e-06
charge_vd1_fc = 1236.94
charge_vs1_fc = -1247.07
charge_vd2_fc = 294.352
charge_vs2_fc = -283.69
energy_sr_fj = 27.5633
energy_ideal_fj = 23.8022
energy_dyn_sr_fj = 13.4756
static_sr_nw = 1408.77
static_ideal_nw = 1408.77
EOF_LOG

energy() {
    awk -v run=t -v load=fo4 -v keep="${2:-energy_sr_fj static_sr_nw}" -v operations=100 -v period=10e-9 \
        -f "$here/energy.awk" "$1" > "$scratch/out"
}

# figures and names
energy "$scratch/good.log"
check "good log" 0 $? "^energy_sr_fo4_fj = 27.5633$"
grep -q "^static_sr_nw = 1408.77$" "$scratch/out"
check "static figure keeps its name" 0 $?
[ "$(grep -c ' = ' "$scratch/out")" -eq 2 ]
check "only the kept figures" 0 $?
energy "$scratch/good.log" "charge_vd2_fc charge_vs2_fc"
check "charges" 0 $? "^charge_vs2_fc = -283.69$"
awk -v run=t -v load=58f -v keep="energy_sr_fj energy_dyn_sr_fj" -v operations=100 -v period=10e-9 \
    -f "$here/energy.awk" "$scratch/good.log" > "$scratch/out"
check "58 fF figures named by their load" 0 $? "^energy_dyn_sr_58f_fj = 13.4756$"

# a missing, repeated or garbled figure
grep -v '^energy_ideal_fj' "$scratch/good.log" > "$scratch/case.log"
energy "$scratch/case.log"
check "missing figure" 1 $? "no figure energy_ideal_fj"
[ ! -s "$scratch/out" ] || ! grep -q ' = ' "$scratch/out"
check "no figure printed after a fault" 0 $?
grep -v '^qs2 ' "$scratch/good.log" > "$scratch/case.log"
energy "$scratch/case.log"
check "missing measurement" 1 $? "no figure qs2"
{ cat "$scratch/good.log"; echo "energy_sr_fj = 1"; } > "$scratch/case.log"
energy "$scratch/case.log"
check "repeated figure" 1 $? "repeated"
sed 's/^energy_sr_fj = .*/energy_sr_fj =/' "$scratch/good.log" > "$scratch/case.log"
energy "$scratch/case.log"
check "empty figure" 1 $? "garbled"
sed 's/^static_sr_nw = .*/static_sr_nw = 1.2.3/' "$scratch/good.log" > "$scratch/case.log"
energy "$scratch/case.log"
check "garbled figure" 1 $? "garbled"
sed 's/ to=  1.01000e-06$/ to=/' "$scratch/good.log" > "$scratch/case.log"
energy "$scratch/case.log"
check "garbled window" 1 $? "garbled"
{ cat "$scratch/good.log"; echo "Error: RHS \"-1e15 * qd1\" invalid"; } > "$scratch/case.log"
energy "$scratch/case.log"
check "simulator error" 1 $? "simulator reported"
: > "$scratch/case.log"
energy "$scratch/case.log"
check "empty log" 1 $? "no figure"

# a transient cut short, seen in its last time point and in its windows
sed 's/^window_end_s = .*/window_end_s = 5.2E-07/; s/ to=  1.01000e-06$/ to=  5.20000e-07/' "$scratch/good.log" > "$scratch/case.log"
energy "$scratch/case.log"
check "transient cut short" 1 $? "transient ended at 5.2E-07"
grep -q "qd1 integrates from 1.00000e-08 to 5.20000e-07 s" "$scratch/out"
check "window cut short" 0 $?
sed 's/^window_end_s = .*/window_end_s = 1.0099E-06/' "$scratch/good.log" > "$scratch/case.log"
energy "$scratch/case.log"
check "transient 0.01% short" 1 $? "transient ended"
sed 's/^\(qd2 .*\) to=  1.01000e-06$/\1 to=  9.00000e-07/' "$scratch/good.log" > "$scratch/case.log"
energy "$scratch/case.log"
check "one window short" 1 $? "qd2 integrates"
sed 's/^\(qs1 .*\) from=  1.00000e-08 /\1 from=  0.00000e+00 /' "$scratch/good.log" > "$scratch/case.log"
energy "$scratch/case.log"
check "window starts at zero" 1 $? "qs1 integrates"

# vectors: the same list twice, from every awk on the machine, and the seed's first steps
awk -f "$here/vectors.awk" > "$scratch/first"
awk -f "$here/vectors.awk" > "$scratch/second"
cmp -s "$scratch/first" "$scratch/second"
check "same vectors twice" 0 $?
for program in mawk gawk busybox original-awk; do
    command -v $program > /dev/null || continue
    [ $program = busybox ] && program="busybox awk"
    $program -f "$here/vectors.awk" | cmp -s - "$scratch/first"
    check "same vectors from $program" 0 $?
done
[ "$(wc -l < "$scratch/first")" -eq 101 ] && [ "$(head -4 "$scratch/first" | tr '\n' ' ')" = "0 0 0 0 1 1 0 0 2 0 0 1 3 1 1 0 " ]
check "seed 0xACE1, 100 vectors after 000" 0 $?
[ "$(awk '{ print $2 $3 $4 }' "$scratch/first" | sort -u | wc -l)" -eq 8 ]
check "every vector occurs" 0 $?

# reach.awk on straight-line curves: at tt 100, 150 and 300 uA/um per volt of
# gate drive; c1 is twice as slow as tt and c2 1.25 times
curve() {
    awk -v corner=$1 -v top=$2 -v p=$3 -v b=$4 -v n=$5 'BEGIN {
        for (i = 0; i <= top * 10 + 0.5; i++) printf "CURVE %s %.1f %g %g %g\n", corner, i / 10, p * i / 10, b * i / 10, n * i / 10 }'
}
curve tt 1.8 100 150 300 > "$scratch/tt.table"
{ echo "DELAY c1 1.6 800"; curve c1 1.6 37.5 75 500; } > "$scratch/c1.table"
{ echo "DELAY c2 1.6 500"; curve c2 1.6 62.5 125 250; } > "$scratch/c2.table"
echo "DELAY tt 1.8 400" >> "$scratch/tt.table"
reach() {
    awk -v corners="$1" -v window="${3:-}" -f "$here/reach.awk" "$2" > "$scratch/out"
}
cat "$scratch/tt.table" "$scratch/c1.table" "$scratch/c2.table" > "$scratch/reach.table"
reach "tt c1 c2" "$scratch/reach.table"
check "reach" 0 $? "^vs2_least = 0.6000$"
grep -q "^vd2_greatest = 1.6000$" "$scratch/out" && grep -q "^scale_c1 = 0.5000$" "$scratch/out" \
    && grep -q "^clamp_buffer_nfet_ua_c2 = 400.00$" "$scratch/out" && grep -q "^fa_2_delay_fo4_ps_c2 = 500$" "$scratch/out"
check "reach: scale, clamps and delays" 0 $?
cp "$scratch/out" "$scratch/forward"
cat "$scratch/c2.table" "$scratch/tt.table" "$scratch/c1.table" > "$scratch/case.table"
reach "tt c2 c1" "$scratch/case.table"
check "reach with the corners swapped" 0 $?
diff <(grep -v -E '_(c1|c2) = ' "$scratch/forward") <(grep -v -E '_(c1|c2) = ' "$scratch/out") > /dev/null
check "same reach in either order" 0 $?
grep -q "^reach_logic_pfet_ua = 120.00$" "$scratch/out" && grep -q "^# logic_pfet: reach set by c1$" "$scratch/out" \
    && grep -q "^reach_logic_nfet_ua = 500.00$" "$scratch/out" && grep -q "^# logic_nfet: reach set by c2$" "$scratch/out"
check "the least corner sets each reach" 0 $?

# a window on the bound is reachable, one 10 mV past it is not
reach "tt c1 c2" "$scratch/reach.table" "0.6 1.6"
check "window on the bound" 0 $? "^reachable = 1$"
grep -q "^window_logic_pfet_ua = 120.00$" "$scratch/out" && grep -q "^target_logic_pfet_ua_c1 = 60.00$" "$scratch/out"
check "window currents and targets" 0 $?
reach "tt c1 c2" "$scratch/reach.table" "0.59 1.6"
check "Vs2 10 mV low" 0 $? "^reachable = 0$"
reach "tt c1 c2" "$scratch/reach.table" "0.6 1.61"
check "Vd2 10 mV high" 0 $? "^reachable = 0$"
reach "tt c1 c2" "$scratch/reach.table" "0.6"
check "window of one rail" 1 $? "is not VS2 VD2"

# every corner needs its delay and a whole curve
grep -v '^DELAY c2' "$scratch/reach.table" > "$scratch/case.table"
reach "tt c1 c2" "$scratch/case.table"
check "reach without a delay" 1 $? "no fa_2 delay at c2"
grep -v '^CURVE c1' "$scratch/reach.table" > "$scratch/case.table"
reach "tt c1 c2" "$scratch/case.table"
check "reach without a curve" 1 $? "no device curve at c1"
grep -v '^CURVE c2 1.6 ' "$scratch/reach.table" > "$scratch/case.table"
reach "tt c1 c2" "$scratch/case.table"
check "curve cut short" 1 $? "ends at 1.5 V, not at vdd"
sed 's/^CURVE tt 0.9 .*/CURVE tt 0.9 90 1x5 270/' "$scratch/reach.table" > "$scratch/case.table"
reach "tt c1 c2" "$scratch/case.table"
check "garbled curve" 1 $? "garbled line"
{ cat "$scratch/reach.table"; echo "DELAY c1 1.6 700"; } > "$scratch/case.table"
reach "tt c1 c2" "$scratch/case.table"
check "repeated delay" 1 $? "repeated delay of c1"
{ cat "$scratch/reach.table"; curve tt 1.8 100 150 300 | tail -1; } > "$scratch/case.table"
reach "tt c1 c2" "$scratch/case.table"
check "gate drive that does not rise" 1 $? "does not rise"
reach "c1 tt c2" "$scratch/reach.table"
check "tt not first" 1 $? "must start with tt"
: > "$scratch/case.table"
reach "tt c1 c2" "$scratch/case.table"
check "empty table" 1 $? "no fa_2 delay at tt"

# measure.sh refuses bad arguments before it simulates
mkdir -p "$scratch/kit/sky130A/libs.tech/combined"
touch "$scratch/kit/sky130A/libs.tech/combined/sky130.lib.spice"
printf '.subckt fa_qr_1 A B CIN COUT SUM Vd1 Vs1 Vd2 Vs2\nM1 COUT A Vs1 Vs1 n w=1 l=0.15\n.ends\n' > "$scratch/mlines.spice"
measure() {
    PDK_ROOT=$scratch/kit "$here/measure.sh" "$scratch/run" "$@" > "$scratch/out" 2>&1
}
measure fa_qr_1 "$here/fa_qr_1_cin_out.spice" 0.614
check "too few arguments" 2 $? "usage"
measure nokit_fa "$here/fa_qr_1_cin_out.spice" 0.614 1.114
check "unknown cell" 2 $? "cell nokit_fa is not"
measure fa_qr_1 "$scratch/none.spice" 0.614 1.114
check "missing netlist" 1 $? "not found"
measure fa_qr_1 "$here/fa_qr_1_cin_out.spice" 1.114 0.614
check "levels swapped" 2 $? "low before high"
measure fa_qr_1 "$here/fa_qr_1_cin_out.spice" 0.614 1.114 wp=1 mp
check "size without value" 2 $? "not NAME=VALUE"
measure fa_qr_1 "$here/fa_qr_1_cin_out.spice" 0.614 1.114 'wp=1;x'
check "size with a bad value" 2 $? "not NAME=VALUE"
measure fa_qr_1 "$here/fa_qr_1_cin_out.spice" 0.614 1.114 vd2=1.2
check "size that is a bench parameter" 2 $? "parameter of the bench"
measure sky130_fd_sc_hd__fa_2 "$here/fa_qr_1_cin_out.spice" 0 1.8
check "netlist without the cell" 1 $? "no complete sky130_fd_sc_hd__fa_2"
measure fa_2 "$here/fa_qr_1_cin_out.spice" 0 1.8
check "netlist without fa_2" 1 $? "no complete fa_2 subcircuit"
measure fa_qr_1 "$scratch/mlines.spice" 0.614 1.114
check "netlist with M lines" 1 $? "M lines"
JOBS=0 measure fa_qr_1 "$here/fa_qr_1_cin_out.spice" 0.614 1.114
check "no ngspice runs allowed" 2 $? "JOBS=0 is not"
LOADS="10f fo5" measure fa_qr_1 "$here/fa_qr_1_cin_out.spice" 0.614 1.114
check "bad load name" 2 $? "load fo5 is neither"
LOADS="58" measure fa_qr_1 "$here/fa_qr_1_cin_out.spice" 0.614 1.114
check "load without its unit" 2 $? "load 58 is neither"
LOADS="fo4 58f fo4" measure fa_qr_1 "$here/fa_qr_1_cin_out.spice" 0.614 1.114
check "load listed twice" 2 $? "load fo4 is listed twice"
LOADS="" measure fa_qr_1 "$here/fa_qr_1_cin_out.spice" 0.614 1.114
check "no loads" 2 $? "LOADS is empty"
CORNER=tt_hot measure fa_qr_1 "$here/fa_qr_1_cin_out.spice" 0.614 1.114
check "unknown corner" 2 $? "unknown corner tt_hot"
CORNER=ss_cold measure fa_2 "$here/../../cells/fa_2/fa_2.spice" 0 1.8
check "inputs above the corner's vdd" 2 $? "outside 0 to 1.6 V"
measure fa_qr_1 "$here/fa_qr_1_cin_out.spice" -0.1 1.114
check "input below Vs1" 2 $? "outside 0 to 1.8 V"
PDK_ROOT=$scratch/nokit "$here/measure.sh" "$scratch/run" fa_qr_1 "$here/fa_qr_1_cin_out.spice" 0.614 1.114 > "$scratch/out" 2>&1
check "no models" 1 $? "no combined sky130A models"

# fa_2 passes every check and is wired by its own port order. A stand-in
# ngspice that fails at once ends the run before anything is simulated.
mkdir -p "$scratch/bin"
printf '#!/bin/sh\nexit 1\n' > "$scratch/bin/ngspice"
chmod +x "$scratch/bin/ngspice"
rm -rf "$scratch/run"
PATH=$scratch/bin:$PATH measure fa_2 "$here/../../cells/fa_2/fa_2.spice" 0 1.8
check "fa_2 accepted" 1 $? "arcs_10f: arcs.spice exited with 1"
grep -q '^Xdut a b cin cout sum vd1 vs1 vd2 vs2 fa_2$' "$scratch/run/arcs_10f/dut.spice"
check "fa_2 on its own ports" 0 $?
[ "$(grep -c '^X.* load_s2 load_s2 .* load_d1 load_s1 load_d2 load_s2 fa_2$' "$scratch/run/energy_fo4/dut.spice")" -eq 8 ]
check "fa_2 loaded by eight of its own kind" 0 $?
grep -q '^\.param vdd=1.8 vs2=0 vd2=1.8 ' "$scratch/run/arcs_fo4/corner.spice"
check "fa_2 inputs swing fully" 0 $?
grep -q -x '\.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt' "$scratch/run/arcs_fo4/corner.spice" \
    && grep -q -x '\.temp 25' "$scratch/run/arcs_fo4/corner.spice"
check "tt, 25 C by default" 0 $?

# a chosen corner and loads; the stand-in gives every energy run a good log
# and fails every arcs run
printf '#!/bin/sh\ncase "$2" in energy.spice) cat "%s" ;; *) exit 1 ;; esac\n' "$scratch/good.log" > "$scratch/bin/ngspice"
rm -rf "$scratch/run"
PATH=$scratch/bin:$PATH CORNER=ss_cold LOADS="fo4 58f" measure fa_2 "$here/../../cells/fa_2/fa_2.spice" 0 1.6
check "arcs runs fail the point" 1 $? "arcs_58f: arcs.spice exited with 1"
corner=$scratch/run/arcs_58f/corner.spice
grep -q -x '\.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss' "$corner" && grep -q -x '\.temp -40' "$corner" \
    && grep -q '^\.param vdd=1.6 vs2=0 vd2=1.6 ' "$corner" && grep -q -x '\.param cload=58f' "$corner"
check "ss, -40 C, 1.6 V and 58 fF" 0 $?
grep -q '^Ccout cout 0 {cload}$' "$scratch/run/energy_58f/dut.spice" && ! grep -q cload "$scratch/run/energy_fo4/corner.spice"
check "a capacitor only for 58f" 0 $?
[ -d "$scratch/run/energy_fo4" ] && [ ! -e "$scratch/run/arcs_10f" ] && [ ! -e "$scratch/run/energy_10f" ]
check "only the loads asked for" 0 $?
grep -q "^energy_sr_58f_fj = 27.5633$" "$scratch/out" && grep -q "^energy_ideal_fo4_fj = 23.8022$" "$scratch/out"
check "figures named by their loads" 0 $?
[ "$(grep -c '^static_sr_nw = ' "$scratch/out")" -eq 1 ] && ! grep -q '10f' "$scratch/out"
check "static power once, no 10f figure" 0 $?

# search.sh: the points file and the names are checked first, and a failed
# point leaves no figures.txt; every ngspice run fails here
printf '#!/bin/sh\nexit 1\n' > "$scratch/bin/ngspice"
mkdir -p "$scratch/kit/sky130A/libs.ref/sky130_fd_sc_hd/spice"
touch "$scratch/kit/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
search() {
    PATH=$scratch/bin:$PATH PDK_ROOT=$scratch/kit WINDOWS=$scratch/windows.txt "$here/search.sh" "$scratch/search" "$@" \
        > "$scratch/out" 2>&1
}
echo "p1 0.25 1.55 0.84 0.65 0.75 1 0.42 1 cin_out" > "$scratch/windows.txt"
echo "p2 0.25 1.55 0.84 0.65 0.75 1 0.42 1" >> "$scratch/windows.txt"
search
check "point without its order" 1 $? "windows.txt:2: 9 fields"
echo "kit 0.25 1.55 0.84 0.65 0.75 1 0.42 1 cin_out" > "$scratch/windows.txt"
search
check "point named as a reference" 1 $? "kit is the folder of a reference"
printf 'p1 0.3 1.4 0.84 0.65 0.75 1 0.42 1 cin_out\np1 0.3 1.5 0.84 0.65 0.75 1 0.42 1 cin_out\n' > "$scratch/windows.txt"
search
check "point listed twice" 1 $? "point p1 is listed twice"
printf 'p1 0.3 1.4 0.84 0.65 0.75 1 0.42 1 cin_out # drawn\n' > "$scratch/windows.txt"
search p9
check "unknown point named" 2 $? "no point p9"
RUNS=0 search
check "no runs allowed" 2 $? "RUNS=0 is not"
WINDOWS=$scratch/none.txt PATH=$scratch/bin:$PATH PDK_ROOT=$scratch/kit "$here/search.sh" "$scratch/search" > "$scratch/out" 2>&1
check "missing points file" 1 $? "none.txt not found"
mkdir -p "$scratch/search/p1"
touch "$scratch/search/p1/figures.txt"
search p1
check "failed point" 1 $? "ERROR p1: measure.sh failed"
[ ! -e "$scratch/search/p1/figures.txt" ] && [ ! -e "$scratch/search/fa_2" ]
check "no figures.txt and only the named point" 0 $?
grep -q '^Xdut a b cin cout sum vd1 vs1 vd2 vs2 fa_qr_1$' "$scratch/search/p1/measure/arcs_58f/dut.spice" \
    && grep -q -x '\.param wbp=0.84' "$scratch/search/p1/measure/energy_fo4/corner.spice"
check "point measured at fo4 and 58f with its sizes" 0 $?

# reach.sh and margin.sh refuse bad arguments
"$here/reach.sh" "$scratch/reach" 0.25 > "$scratch/out" 2>&1
check "reach with one rail" 2 $? "usage"
JOBS=0 "$here/reach.sh" "$scratch/reach" > "$scratch/out" 2>&1
check "reach without runs" 2 $? "JOBS=0 is not"
"$here/margin.sh" "$scratch/margin" 0.25 > "$scratch/out" 2>&1
check "margin with one rail" 2 $? "usage"
JOBS=x "$here/margin.sh" "$scratch/margin" 0.25 1.55 > "$scratch/out" 2>&1
check "margin without runs" 2 $? "JOBS=x is not"

echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ]
