#!/usr/bin/env bash
# Writes the drive targets of the rails law from the chosen tt window and fa_2's worst arc at every corner
# usage: benches/rails/targets.sh VS2 VD2 DELAYS > benches/rails/targets.toml
#   DELAYS holds "fa_2_delay_fo4_ps_CORNER = value" lines for the nine corners (benches/sizing/reach.sh)
set -u

here=$(cd "$(dirname "$0")" && pwd)
. "$here/../corners.sh" || exit 1
number='^[-+]?([0-9]+[.]?[0-9]*|[.][0-9]+)([eE][-+]?[0-9]+)?$'

if [ $# -ne 3 ]; then
    echo "ERROR usage: $(basename "$0") VS2 VD2 DELAYS" >&2
    exit 2
fi
vs2=$1 vd2=$2 delays=$3
if [[ ! $vs2 =~ $number || ! $vd2 =~ $number ]] || ! awk -v low="$vs2" -v high="$vd2" 'BEGIN { exit !(low >= 0 && low < high && high <= 1.8) }'; then
    echo "ERROR the window $vs2 to $vd2 V does not lie inside 0 to 1.8 V" >&2
    exit 2
fi
[ -f "$delays" ] || { echo "ERROR $delays not found" >&2; exit 1; }
command -v ngspice > /dev/null || { echo "ERROR ngspice not found" >&2; exit 1; }
if [ -z "${PDK_ROOT:-}" ] || [ ! -f "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" ]; then
    echo "ERROR no combined sky130A models under PDK_ROOT=${PDK_ROOT:-unset}" >&2
    exit 1
fi

# tt currents at the window
run=$(mktemp -d)
trap 'rm -rf "$run"' EXIT
cp "$here/drive.spice" "$run/"
printf 'set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n' > "$run/.spiceinit"
printf '.lib %s/sky130A/libs.tech/combined/sky130.lib.spice tt\n.temp 25\n.param vdd=1.8 vs2=%s vd2=%s\n' \
    "$PDK_ROOT" "$vs2" "$vd2" > "$run/corner.spice"
(cd "$run" && ngspice -b drive.spice > drive.log 2>&1) || { echo "ERROR drive.spice failed (log below)" >&2; cat "$run/drive.log" >&2; exit 1; }

# every figure once and a number
read_figures() {
    awk -v wanted="$2" '
        BEGIN { count = split(wanted, names, " "); for (i = 1; i <= count; i++) want[names[i]] = 1 }
        $2 == "=" && ($1 in want) {
            seen[$1]++
            if (NF != 3 || $3 !~ /^[-+]?([0-9]+[.]?[0-9]*|[.][0-9]+)([eE][-+]?[0-9]+)?$/ || $3 + 0 <= 0) { print "ERROR " $1 " is garbled: " $0 > "/dev/stderr"; bad = 1 }
            value[$1] = $3
        }
        END {
            for (i = 1; i <= count; i++) {
                if (!(names[i] in seen)) { print "ERROR no " names[i] > "/dev/stderr"; bad = 1 }
                else if (seen[names[i]] > 1) { print "ERROR " names[i] " is printed " seen[names[i]] " times" > "/dev/stderr"; bad = 1 }
                else print names[i], value[names[i]]
            }
            exit bad
        }' "$1"
}
currents=$(read_figures "$run/drive.log" "logic_pfet_ua logic_nfet_ua buffer_pfet_ua buffer_nfet_ua") || exit 1
wanted=
for corner in $every; do wanted="$wanted fa_2_delay_fo4_ps_$corner"; done
arcs=$(read_figures "$delays" "$wanted") || exit 1

cat << EOF_TOML
# Drive targets of the rails law, written by benches/rails/targets.sh $vs2 $vd2
# from $(basename "$delays") on $(date +%F). Generated, so change the window or the
# delays and run the script again rather than edit this file.

# the chosen tt window
window = { vs2 = $vs2, vd2 = $vd2 }

# per um at the window, W = 1 um, L = 0.15 um, |Vds| = vdd (drive.spice at tt)
[current_ua]
EOF_TOML
echo "$currents" | awk '{ sub(/_ua$/, "", $1); print $1 " = " $2 }'
echo
echo "# fa_2's worst arc at a fanout of four, schematic, inputs from 0 to vdd"
echo "[fa_2_delay_ps]"
echo "$arcs" | awk '{ sub(/^fa_2_delay_fo4_ps_/, "", $1); print $1 " = " $2 }'
