#!/usr/bin/env bash
# Short tests of energy.awk, vectors.awk, measure.sh's input checks and its wiring of fa_2; nothing is simulated.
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

echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ]
