#!/usr/bin/env bash
# Inner rails of fa_qr_1 at signoff's corner, or at the corners named
# usage: benches/rails/run.sh [CORNER ...]   (default: signoff's corner from the environment)
set -u

root=$(cd "$(dirname "$0")/../.." && pwd)
dicla=$root/target/release/dicla
[ -x "$dicla" ] || { echo "ERROR $dicla is not built (make kit)"; exit 1; }
netlist=${SIGNOFF_NETLIST:-$root/cells/fa_qr_1/fa_qr_1.spice}
out=${SIGNOFF_DIR:-$root/build}/rails

# The least ratio, and the logic-stage widths of fa_qr_1 as drawn: one series
# hvt PMOS and one series NMOS, all fingers, for the fight margins.
ratio=2000
pullup_width=0.75
pulldown_width=0.42

# Guard band of both margins, in mV. It covers the worst shift of the binding
# unity-gain point over signoff's 30 tt mismatch samples and the step from
# schematic to extracted netlist (doc/inner_rails.rst).
guard_mv=82
targets=$root/benches/rails/targets.toml
[ -f "$targets" ] || { echo "ERROR $targets not found (benches/rails/targets.sh writes it)"; exit 1; }

# both widths must be those of every logic-stage device in the schematic
if ! awk -v up=$pullup_width -v down=$pulldown_width '
    /^X/ && /pfet_01v8_hvt/ { for (i = 1; i <= NF; i++) if ($i ~ /^w=/ && substr($i, 3) + 0 != up + 0) bad = bad " " $1 }
    /^X/ && /nfet_01v8/ && !/ Vs2 / { for (i = 1; i <= NF; i++) if ($i ~ /^w=/ && substr($i, 3) + 0 != down + 0) bad = bad " " $1 }
    END { if (bad != "") { print "ERROR widths of" bad " differ from " up " and " down " um"; exit 1 } }' \
    "$root/cells/fa_qr_1/fa_qr_1.spice"; then
    exit 1
fi

[ $# -gt 0 ] || set -- signoff
"$dicla" rails --netlist "$netlist" --ratio $ratio --margin-pct 13 --guard-mv $guard_mv --targets "$targets" \
    --pullup-width $pullup_width --pulldown-width $pulldown_width --out "$out" "$@" 2>&1
