#!/usr/bin/env bash
# lsr_1 on the final rails of fa_qr_1: input noise margins and output levels at nine corners
# usage: benches/lsr_1/run.sh [CORNER ...]                 (default: all nine)
#        benches/lsr_1/run.sh --summary FOLDER [CORNER ...]  (figures from the logs of an earlier run)
set -u

here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)
. "$here/../corners.sh" || exit 1
parallel=${JOBS:-2}
status=0

fail() {
    echo "ERROR $*"
    status=1
}

# Per-corner figures and the summary, from FOLDER/CORNER/levels.log. Any
# ngspice error, a missing, repeated or garbled figure, a gain outside -1.3 to
# -0.7 or VIL at or above VIH fails the corner, and the summary is then left out.
summary() {
    local folder=$1
    shift
    awk -v folder="$folder" -v corners="$*" '
    BEGIN {
        number = "^[-+]?([0-9]+[.]?[0-9]*|[.][0-9]+)([eE][-+]?[0-9]+)?$"
        count = split("vil vih noise_margin_low_pct noise_margin_high_pct noise_margin_pct gain_at_vil gain_at_vih y_low_pct y_high_pct", names, " ")
        for (i = 1; i <= count; i++) wanted[names[i]] = 1
        runs = split(corners, corner, " ")
        least = ""
        worst = ""

        for (r = 1; r <= runs; r++) {
            run = corner[r]
            file = folder "/" run "/levels.log"
            delete value
            broken = 0
            lines = 0
            while ((result = getline line < file) > 0) {
                lines++
                if (tolower(line) ~ /^error/) {
                    print "ERROR " run ": ngspice: " line
                    broken = 1
                }
                split(line, field, " ")
                if (!(field[1] in wanted) || field[2] != "=") continue
                if (field[1] in value) {
                    print "ERROR " run ": " field[1] " is printed twice"
                    broken = 1
                } else if (field[3] !~ number || field[4] != "") {
                    print "ERROR " run ": " field[1] " is garbled: " line
                    broken = 1
                }
                value[field[1]] = field[3]
            }
            close(file)
            if (result < 0 || lines == 0) {
                print "ERROR " run ": no log at " file
                failed = 1
                continue
            }
            for (i = 1; i <= count; i++)
                if (!(names[i] in value)) {
                    print "ERROR " run ": no " names[i] " in " file
                    broken = 1
                }
            if (broken) {
                failed = 1
                continue
            }

            # unity-gain check from the second solve
            for (side = 1; side <= 2; side++) {
                name = side == 1 ? "gain_at_vil" : "gain_at_vih"
                if (value[name] + 0 < -1.3 || value[name] + 0 > -0.7) {
                    print "ERROR " run ": " name " is " value[name] ", outside -1.3 to -0.7"
                    broken = 1
                }
            }
            if (value["vil"] + 0 >= value["vih"] + 0) {
                print "ERROR " run ": VIL " value["vil"] " V is not below VIH " value["vih"] " V"
                broken = 1
            }
            if (broken) {
                failed = 1
                continue
            }

            for (i = 1; i <= count; i++) printf "%s_%s = %.7g\n", names[i], run, value[names[i]]
            low = value["noise_margin_low_pct"] + 0
            high = value["noise_margin_high_pct"] + 0
            if (least == "" || low < least) { least = low; leastat = run ", low side" }
            if (high < least) { least = high; leastat = run ", high side" }
            down = value["y_low_pct"] + 0
            up = value["y_high_pct"] + 0
            if (worst == "" || down > worst) { worst = down; worstat = run ", Y low" }
            if (up > worst) { worst = up; worstat = run ", Y high" }
        }

        if (failed || runs == 0) exit 1
        printf "# least noise margin at %s\nleast_noise_margin_pct = %.7g\n", leastat, least
        printf "# worst output level at %s\nworst_level_pct = %.7g\n", worstat, worst
    }'
}

# arguments
if [ "${1:-}" = --summary ]; then
    [ $# -ge 2 ] || { echo "ERROR usage: $(basename "$0") --summary FOLDER [CORNER ...]"; exit 2; }
    folder=$2
    shift 2
    summary "$folder" ${*:-$every}
    exit
fi
runs=${*:-$every}
known_corners $runs
positive_jobs "$parallel"

# tools and inputs
command -v ngspice > /dev/null || { echo "ERROR ngspice not found"; exit 1; }
if [ -z "${PDK_ROOT:-}" ] || [ ! -f "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" ]; then
    echo "ERROR no combined sky130A models under PDK_ROOT=${PDK_ROOT:-unset}"
    exit 1
fi

# Under signoff the cell is its extracted netlist, else the schematic. The
# kit's FETs are subcircuits, so every device line must be an X line.
netlist=${SIGNOFF_NETLIST:-$root/cells/lsr_1/lsr_1.spice}
[ -f "$netlist" ] || { echo "ERROR $netlist not found"; exit 1; }
if ! grep -q -i '^\.subckt lsr_1 ' "$netlist" || grep -q '^[Mm]' "$netlist"; then
    echo "ERROR $netlist holds no lsr_1 subcircuit, or M lines where the kit's FETs are subcircuits"
    exit 1
fi
out=$root/build/lsr_1
[ -n "${SIGNOFF_DIR:-}" ] && out=$SIGNOFF_DIR/lsr_1
rm -rf "$out"
mkdir -p "$out" || exit 1
cp "$netlist" "$out/lsr_1.spice"

# The rails are always those of fa_qr_1's schematic, so signoff's netlist of
# lsr_1 must not reach the rails bench.
schematic_rails "$out" "$parallel" $runs

# each corner's models, supply and final rails, as the rails bench wrote them
for run in $runs; do
    final=$out/rails/$run/final.spice
    grep '^\.param vs2' "$final" | sed "s/^/# $run /"
    mkdir -p "$out/$run"
    printf 'set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n' > "$out/$run/.spiceinit"
    cp "$final" "$out/$run/corner.spice"
    printf '%s\n' '.include lsr_1.spice' 'Xdut a y vd1 vs1 vd2 vs2 lsr_1' > "$out/$run/dut.spice"
done

# one ngspice process per corner, $parallel at a time
started=0
for run in $runs; do
    cp "$here/levels.spice" "$out/lsr_1.spice" "$out/$run/"
    (cd "$out/$run" && ngspice -b levels.spice > levels.log 2>&1; echo $? > levels.rc) &
    started=$((started + 1))
    [ $started -ge $parallel ] && wait -n
done
wait

for run in $runs; do
    code=$(cat "$out/$run/levels.rc" 2> /dev/null || echo none)
    [ "$code" = 0 ] || fail "$run: ngspice exited with $code (log in $out/$run/levels.log)"
done
summary "$out" $runs || status=1
[ $status -eq 0 ] || echo "ERROR lsr_1: a run failed (logs in $out)"
exit $status
