#!/usr/bin/env bash
# Short tests of arcs.awk, the reader of arcs.spice that the sizing bench uses; nothing is simulated.
set -u

here=$(cd "$(dirname "$0")" && pwd)
shared=$here
. "$here/../check.sh"

# synthetic arcs log: rails 0.6 and 1.1 V, every level on its rail, SUM
# delays of 200 + k ps except 900 ps at step first and 800 ps at step second
arcslog() {
    awk -v first="$1" -v second="$2" 'BEGIN {
        split("0 4 0 2 6 2 0 1 5 1 3 7 5 7 6 4 5 4 6 7 3 2 3 1 0", walk, " ")
        for (k = 0; k <= 24; k++) {
            v = walk[k + 1]; a = int(v / 4); b = int(v / 2) % 2; c = v % 2
            pin = "none"
            if (k > 0) {
                d = v - walk[k]; if (d < 0) d = -d
                pin = d == 4 ? "a" : d == 2 ? "b" : "cin"
            }
            carry = a + b + c >= 2; total = (a + b + c) % 2
            print "STEP", k, a, b, c, pin
            print "LEVEL", k, carry ? 0.5 : 1e-9, carry ? 1e-9 : 0.5, total ? 0.5 : 1e-9, total ? 1e-9 : 0.5
            if (k == 0) print "CROSS 0 0 0 0 0 0 0"
            else {
                toggles = carry != lastcarry; flips = total != lasttotal
                delay = k == first ? 900e-12 : k == second ? 800e-12 : (200 + k) * 1e-12
                print "CROSS", k, 1, 5e-11, toggles, toggles ? 5e-11 + (100 + k) * 1e-12 : 0, flips, flips ? 5e-11 + delay : 0
            }
            lastcarry = carry; lasttotal = total
        }
        print "RAILS 0.6 1.1 1000"
    }'
}

arcs() {
    awk -v corner=t -f "$shared/arcs.awk" "$1" > "$scratch/out"
}

# worst pick, both orders
arcslog 2 7 > "$scratch/good.log"
arcs "$scratch/good.log"
check "good log" 0 $? "WORST t 900.0 ps A fall -> SUM fall (B=0 CIN=0)"
arcslog 7 2 > "$scratch/swapped.log"
arcs "$scratch/swapped.log"
check "swapped worst" 0 $? "WORST t 900.0 ps CIN rise -> SUM rise (A=0 B=0)"
grep -q "^ARC t 800.0 ps A fall -> SUM fall (B=0 CIN=0)" "$scratch/out"
check "runner-up kept" 0 $?

# levels just inside and just past 5% of the 0.5 V swing (step 1: SUM high)
sed 's/^LEVEL 1 .*/LEVEL 1 1e-09 0.5 0.5 0.02495/' "$scratch/good.log" > "$scratch/case.log"
arcs "$scratch/case.log"
check "level 4.99%" 0 $?
sed 's/^LEVEL 1 .*/LEVEL 1 1e-09 0.5 0.5 0.02505/' "$scratch/good.log" > "$scratch/case.log"
arcs "$scratch/case.log"
check "level 5.01%" 1 $? "limit 5.0%"
sed 's/^LEVEL 1 .*/LEVEL 1 -0.02505 0.5 0.5 1e-09/' "$scratch/good.log" > "$scratch/case.log"
arcs "$scratch/case.log"
check "level 5.01% beyond the rail" 1 $? "COUT level -5.0%"

# wrong logic, and an edge into it is not an arc
sed 's/^LEVEL 1 .*/LEVEL 1 1e-09 0.5 0.5 0.3/' "$scratch/good.log" > "$scratch/case.log"
arcs "$scratch/case.log"
check "wrong SUM" 1 $? "SUM is 0, expected 1"
grep -q "A rise -> SUM rise (B=0 CIN=0) not measured" "$scratch/out"
check "no arc into a wrong level" 0 $?
grep -q "A fall -> SUM fall (B=0 CIN=0) not measured" "$scratch/out"
check "no arc out of a wrong level" 0 $?

# crossings
sed 's/^CROSS 4 1 /CROSS 4 2 /' "$scratch/good.log" > "$scratch/case.log"
arcs "$scratch/case.log"
check "input crossed twice" 1 $? "crossed mid-swing 2 times"
sed 's/^CROSS 1 1 5e-11 0 0 /CROSS 1 1 5e-11 1 3e-10 /' "$scratch/good.log" > "$scratch/case.log"
arcs "$scratch/case.log"
check "held output crossed once" 1 $? "should hold"
sed -E 's/^(CROSS 1 1 5e-11 0 0) 1 [^ ]+$/\1 0 0/' "$scratch/good.log" > "$scratch/case.log"
arcs "$scratch/case.log"
check "toggled output never crossed" 1 $? "35 of 36 arcs"

# missing and garbled input
grep -v '^CROSS 5 ' "$scratch/good.log" > "$scratch/case.log"
arcs "$scratch/case.log"
check "missing CROSS line" 1 $? "step 5 is missing"
sed 's/^LEVEL 3 .*/LEVEL 3 x 0.5 1e-9 0.5/' "$scratch/good.log" > "$scratch/case.log"
arcs "$scratch/case.log"
check "garbled LEVEL line" 1 $? "garbled"
sed 's/^STEP 3 .*/STEP 3 0 1 1 b/' "$scratch/good.log" > "$scratch/case.log"
arcs "$scratch/case.log"
check "stimulus changes two pins" 1 $? "changes 2 inputs"
grep -v '^RAILS' "$scratch/good.log" > "$scratch/case.log"
arcs "$scratch/case.log"
check "no RAILS line" 1 $? "RAILS"
{ cat "$scratch/good.log"; echo "Error: timestep too small"; } > "$scratch/case.log"
arcs "$scratch/case.log"
check "simulator error" 1 $? "simulator reported"
: > "$scratch/case.log"
arcs "$scratch/case.log"
check "empty log" 1 $?

echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ]
