#!/usr/bin/env bash
# Output levels and DC noise margins of one mixed-swing cell (README.rst)
set -u
begun=$(date +%s.%N)

here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)
dicla=$root/target/release/dicla
cells=$here/cells.toml
. "$here/../corners.sh" || exit 1
parallel=${JOBS:-2}
usage="usage: $(basename "$0") [--netlist FILE] CELL [CORNER ...]"

# arguments
netlist=
if [ "${1:-}" = --netlist ]; then
    [ $# -ge 2 ] || { echo "ERROR --netlist needs a file; $usage"; exit 2; }
    netlist=$2
    shift 2
fi
[ $# -ge 1 ] || { echo "ERROR no cell; $usage"; exit 2; }
cell=$1
shift
runs="$*"
known=$(sed -n 's/^name = "\(.*\)"$/\1/p' "$cells" | tr '\n' ' ')
case " $known" in
    *" $cell "*) ;;
    *) echo "ERROR unknown cell $cell (known: ${known% })"; exit 2 ;;
esac
known_corners $runs
positive_jobs "$parallel"

# tools and inputs
[ -x "$dicla" ] || { echo "ERROR $dicla is not built (make kit)"; exit 1; }
command -v ngspice > /dev/null || { echo "ERROR ngspice not found"; exit 1; }
if [ -z "${PDK_ROOT:-}" ] || [ ! -f "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" ]; then
    echo "ERROR no combined sky130A models under PDK_ROOT=${PDK_ROOT:-unset}"
    exit 1
fi

# named netlist, else signoff's, else the schematic
# The kit's FETs are subcircuits, so an M line means a netlist of another kit.
netlist=${netlist:-${SIGNOFF_NETLIST:-$root/cells/$cell/$cell.spice}}
[ -f "$netlist" ] || { echo "ERROR $netlist not found"; exit 1; }
if ! grep -q -i "^\.subckt $cell " "$netlist" || grep -q '^[Mm]' "$netlist"; then
    echo "ERROR $netlist holds no $cell subcircuit, or M lines where the kit's FETs are subcircuits"
    exit 1
fi
verilog=$root/cells/$cell/$cell.v
[ -f "$verilog" ] || { echo "ERROR $verilog not found"; exit 1; }

# signoff's corner when none is named
if [ -z "$runs" ]; then
    for name in SIGNOFF_CORNER SIGNOFF_VDD SIGNOFF_VS2 SIGNOFF_VD2 SIGNOFF_HEADER; do
        [ -n "${!name:-}" ] || { echo "ERROR $name is not set; name corners to run outside signoff"; exit 1; }
    done
    [ -f "$SIGNOFF_HEADER" ] || { echo "ERROR no header at $SIGNOFF_HEADER"; exit 1; }
fi

out=$root/build/levels/$cell
[ -n "${SIGNOFF_DIR:-}" ] && out=$SIGNOFF_DIR/levels
rm -rf "$out"
mkdir -p "$out" || exit 1
echo "# $cell from $netlist"

# Named corners take the final rails of fa_qr_1's schematic from the rails
# bench, so signoff's netlist must not reach it.
corners=signoff
if [ -n "$runs" ]; then
    schematic_rails "$out" "$parallel" $runs
    corners=
    for run in $runs; do
        corners="$corners $run=$out/rails/$run/final.spice"
    done
fi

started=$(date +%s)
"$dicla" levels --cells "$cells" --cell "$cell" --netlist "$netlist" --verilog "$verilog" \
    --out "$out" --jobs "$parallel" $corners > "$out/levels.txt" 2>&1
status=$?
cat "$out/levels.txt"
[ $status -eq 0 ] || { echo "ERROR $cell: dicla levels failed (folders in $out)"; exit 1; }

# every figure once, and a number
names="worst_level_pct vil vih noise_margin_low_pct noise_margin_high_pct noise_margin_pct"
wanted=
if [ $(echo $runs | wc -w) -gt 1 ]; then
    for run in $runs; do
        for name in $names; do wanted="$wanted ${name}_$run"; done
    done
    wanted="$wanted worst_level_pct noise_margin_low_pct noise_margin_high_pct noise_margin_pct"
else
    wanted=$names
fi
awk -v wanted="$wanted" '
    BEGIN { count = split(wanted, names, " "); for (i = 1; i <= count; i++) want[names[i]] = 1 }
    $2 == "=" && ($1 in want) {
        seen[$1]++
        if ($3 !~ /^[-+]?([0-9]+[.]?[0-9]*|[.][0-9]+)([eE][-+]?[0-9]+)?$/ || NF != 3) { print "ERROR " $1 " is garbled: " $0; bad = 1 }
    }
    END {
        for (i = 1; i <= count; i++) {
            if (!(names[i] in seen)) { print "ERROR no " names[i]; bad = 1 }
            else if (seen[names[i]] > 1) { print "ERROR " names[i] " is printed " seen[names[i]] " times"; bad = 1 }
        }
        exit bad
    }' "$out/levels.txt" || exit 1
echo "# $cell: $(($(date +%s) - started)) s of dicla levels, $parallel ngspice process(es) at once"

# CI sums these lines per cell and corner (scripts/levels-times)
if [ -n "${LEVELS_TIMES:-}" ]; then
    label=${runs:-${SIGNOFF_CORNER:-}}
    grep -q -i 'MC_MM_SWITCH=1' "${SIGNOFF_HEADER:-/dev/null}" 2> /dev/null && label="${label}_samples"
    seconds=$(echo "$begun $(date +%s.%N)" | awk '{ printf "%.1f", $2 - $1 }')
    echo "$cell ${label// /,} $seconds" >> "$LEVELS_TIMES"
fi
exit 0
