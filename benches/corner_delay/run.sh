#!/usr/bin/env bash
# Every arc of fa_qr_1 and cmp42_qr_1 beside fa_2 and the kit's fa_2, at each corner on its final rails (README.rst)
# usage: benches/corner_delay/run.sh [CORNER ...]   (default: all nine)
set -u

here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)
dicla=$root/target/release/dicla
. "$here/../corners.sh" || exit 1
parallel=${JOBS:-2}
runs=${*:-$every}
known_corners $runs
positive_jobs "$parallel"

# tools and inputs
[ -x "$dicla" ] || { echo "ERROR $dicla is not built (make kit)"; exit 1; }
command -v ngspice > /dev/null || { echo "ERROR ngspice not found"; exit 1; }
kit=${PDK_ROOT:-}/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
if [ -z "${PDK_ROOT:-}" ] || [ ! -f "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" ] || [ ! -f "$kit" ]; then
    echo "ERROR no combined sky130A models or sky130_fd_sc_hd netlist under PDK_ROOT=${PDK_ROOT:-unset}"
    exit 1
fi

# Under signoff one netlist holds the three cells as extracted; otherwise
# they are the schematics. The kit's FETs are subcircuits, so an M line
# means a netlist of another kit.
if [ -n "${SIGNOFF_NETLIST:-}" ]; then
    netlists=("$SIGNOFF_NETLIST")
else
    netlists=("$root/cells/fa_qr_1/fa_qr_1.spice" "$root/cells/cmp42_qr_1/cmp42_qr_1.spice" "$root/cells/fa_2/fa_2.spice")
fi
for netlist in "${netlists[@]}"; do
    [ -f "$netlist" ] || { echo "ERROR $netlist not found"; exit 1; }
    if grep -q '^[Mm]' "$netlist"; then
        echo "ERROR $netlist holds M lines where the kit's FETs are subcircuits"
        exit 1
    fi
done

out=$root/build/corner_delay
[ -n "${SIGNOFF_DIR:-}" ] && out=$SIGNOFF_DIR/corner_delay
rm -rf "$out"
mkdir -p "$out" || exit 1
started=$(date +%s)

# Rails from the project's one solver, on fa_qr_1's schematic as for the
# levels bench, so that signoff's three corners get the pairs it configures.
schematic_rails "$out" "$parallel" $runs
corners=
for run in $runs; do
    mkdir -p "$out/$run" && cp "$out/rails/$run/final.spice" "$out/$run/" || exit 1
    corners="$corners $run=$out/$run"
done
echo "# rails: $(($(date +%s) - started)) s of benches/rails/run.sh"

args=()
for netlist in "${netlists[@]}" "$kit"; do
    args+=(--netlist "$netlist")
done
begun=$(date +%s)
"$dicla" delays --root "$root" --duts "$here/duts.toml" --jobs "$parallel" "${args[@]}" $corners > "$out/delays.txt" 2>&1
status=$?
cat "$out/delays.txt"
[ $status -eq 0 ] || { echo "ERROR dicla delays failed (folders in $out)"; exit 1; }
ended=$(date +%s)
echo "# corner delays: $((ended - begun)) s of dicla delays, $parallel ngspice process(es) at once"

# CI's stage table takes this line (Makefile, CORNER_DELAY_TIMES)
if [ -n "${CORNER_DELAY_TIMES:-}" ]; then
    printf '%-17s %6d s   rails %d s, dicla delays %d s, %d corner(s)\n' corner-delay $((ended - started)) \
        $((begun - started)) $((ended - begun)) $(echo $runs | wc -w) >> "$CORNER_DELAY_TIMES"
fi
exit 0
