#!/usr/bin/env bash
# Hand check of the energy bench: extra load charge on each output rail against C V
# usage: [JOBS=N] [CORNER=tt] benches/sizing/check.sh OUT_DIR CELL NETLIST VS2 VD2 [NAME=VALUE ...]
set -u
. "$(dirname "$0")/common.sh"

setup energy_10f energy 10f
setup energy_100f energy 100f
simulate energy_10f energy
simulate energy_100f energy
wait

charges="charge_vd1_fc charge_vs1_fc charge_vd2_fc charge_vs2_fc"
small=$(energy energy_10f "" "$charges") || { echo "$small"; exit 1; }
large=$(energy energy_100f "" "$charges") || { echo "$large"; exit 1; }

# Output edges follow from the vector list and the adder's function. The
# full-swing cells drive their outputs on the outer rails, fa_qr_1 on the
# inner ones.
read -r rises falls < <(awk '{ carry = $2 + $3 + $4 >= 2; total = ($2 + $3 + $4) % 2 }
    NR > 1 { rises += (carry > lastcarry) + (total > lasttotal); falls += (carry < lastcarry) + (total < lasttotal) }
    { lastcarry = carry; lasttotal = total }
    END { print rises + 0, falls + 0 }' "$out/vectors.txt")
case $cell in
    fa_qr_1) high_rail=Vd2 low_rail=Vs2 swing=$(awk -v low="$low" -v high="$high" 'BEGIN { print high - low }') ;;
    fa_2 | sky130_fd_sc_hd__fa_2) high_rail=Vd1 low_rail=Vs1 swing=$vdd ;;
esac
echo "output edges: $rises rising, $falls falling, swing $swing V"

printf '%s\n%s\n' "$small" "$large" | awk -v rises=$rises -v falls=$falls -v swing=$swing \
    -v high=$high_rail -v low=$low_rail '
    { charge[$1] = charge[$1] == "" ? $3 : $3 - charge[$1] }
    END {
        # 90 fF more on each output; charge into the low rail is drawn as negative
        measured[1] = charge["charge_" tolower(high) "_fc"]; expected[1] = rises * 90 * swing
        measured[2] = -charge["charge_" tolower(low) "_fc"]; expected[2] = falls * 90 * swing
        name[1] = high ", rising edges"; name[2] = low ", falling edges"
        failed = 0
        for (i = 1; i <= 2; i++) {
            ratio = expected[i] > 0 ? measured[i] / expected[i] : 0
            verdict = ratio >= 0.9 && ratio <= 1.1 ? "PASS" : "FAIL"
            if (verdict == "FAIL") failed = 1
            printf "%-20s measured %9.2f fC  expected %9.2f fC  ratio %.4f  %s\n", name[i], measured[i], expected[i], ratio, verdict
        }
        exit failed
    }' || status=1

[ $status -ne 0 ] && echo "ERROR check: a ratio lies outside 0.9 to 1.1"
exit $status
