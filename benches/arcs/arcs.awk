# Logic, output levels and arc delays from one arcs.spice log; exits 1 on any fault.
# usage: awk -v corner=NAME [-v limit=0.05] -f arcs.awk arcs.log

function numeric(x) {
    return x ~ /^[-+]?([0-9]+[.]?[0-9]*|[.][0-9]+)([eE][-+]?[0-9]+)?$/
}

function fail(message) {
    print "ERROR " corner ": " message
    failed = 1
}

function fields(count, i) {
    if (NF != count) {
        fail("garbled line: " $0)
        return 0
    }
    for (i = 2; i <= NF; i++) {
        if ((i != 6 || $1 != "STEP") && !numeric($i)) {
            fail("garbled line: " $0)
            return 0
        }
    }
    if ($2 != int($2) || $2 < 0 || $2 > 24) {
        fail("step out of range: " $0)
        return 0
    }
    if (($1, $2) in seen) {
        fail("repeated line: " $0)
        return 0
    }
    seen[$1, $2] = 1
    return 1
}

function edge(value) {
    return value ? "rise" : "fall"
}

function abs(x) {
    return x < 0 ? -x : x
}

BEGIN {
    if (corner == "") corner = "unnamed"
    if (limit == "") limit = 0.05
    failed = 0
    rails = 0
}

/ERROR|[Ee]rror/ {
    fail("simulator reported: " $0)
    next
}

$1 == "STEP" {
    if (fields(6)) {
        a[$2] = $3; b[$2] = $4; c[$2] = $5; pin[$2] = toupper($6)
    }
    next
}

$1 == "LEVEL" {
    if (fields(6)) {
        coutlow[$2] = $3; couthigh[$2] = $4; sumlow[$2] = $5; sumhigh[$2] = $6
    }
    next
}

$1 == "CROSS" {
    if (fields(8)) {
        nin[$2] = $3; tin[$2] = $4; ncout[$2] = $5; tcout[$2] = $6
        nsum[$2] = $7; tsum[$2] = $8
    }
    next
}

$1 == "RAILS" {
    if (NF != 4 || !numeric($2) || !numeric($3) || !numeric($4)) {
        fail("garbled line: " $0)
        next
    }
    rails++
    low = $2; high = $3
}

END {
    if (rails != 1) {
        fail("expected one RAILS line, found " rails)
        exit 1
    }
    swing = high - low
    if (swing <= 0) {
        fail("inner swing " swing " V is not positive")
        exit 1
    }

    for (k = 0; k <= 24; k++) {
        if (!(("STEP", k) in seen) || !(("LEVEL", k) in seen) || !(("CROSS", k) in seen)) {
            fail("step " k " is missing a STEP, LEVEL or CROSS line")
            continue
        }
        if (a[k] !~ /^[01]$/ || b[k] !~ /^[01]$/ || c[k] !~ /^[01]$/) {
            fail("step " k " has input bits " a[k] b[k] c[k])
            continue
        }
        vector = a[k] b[k] c[k]
        ones = a[k] + b[k] + c[k]
        carry[k] = ones >= 2
        total[k] = ones % 2

        # levels as a share of the inner swing, away from the expected rail
        shares["COUT"] = (carry[k] ? couthigh[k] : coutlow[k]) / swing
        shares["SUM"] = (total[k] ? sumhigh[k] : sumlow[k]) / swing
        expect["COUT"] = carry[k]
        expect["SUM"] = total[k]
        if (!(vector in visited)) vectors++
        visited[vector] = 1
        for (out in shares) {
            share = shares[out]
            if (!((vector, out) in worstshare) || abs(share) > abs(worstshare[vector, out]))
                worstshare[vector, out] = share
            expected[vector, out] = expect[out]
            if (share >= 0.5) {
                wrong[vector, out] = 1
                wrongstep[k, out] = 1
                fail(sprintf("step %d vector %s: %s is %d, expected %d", k, vector, out, 1 - expect[out], expect[out]))
            } else if (abs(share) > limit) {
                fail(sprintf("step %d vector %s: %s level %+.1f%% of the swing, limit %.1f%%", k, vector, out, 100 * share, 100 * limit))
            }
            if (abs(share) > abs(worstlevel)) {
                worstlevel = share
                worstwhere = out " at " vector
            }
        }

        if (k == 0) continue
        if (!((k - 1) in carry)) continue

        # stimulus: exactly one pin changes, and it is the one named
        changed = (a[k] != a[k - 1]) + (b[k] != b[k - 1]) + (c[k] != c[k - 1])
        named = a[k] != a[k - 1] ? "A" : b[k] != b[k - 1] ? "B" : "CIN"
        if (changed != 1 || pin[k] != named) {
            fail("step " k " changes " changed " inputs, pin named " pin[k])
            continue
        }
        if (nin[k] != 1) {
            fail("step " k ": input " named " crossed mid-swing " nin[k] " times")
            continue
        }
        newbit = named == "A" ? a[k] : named == "B" ? b[k] : c[k]
        side = named == "A" ? "B=" b[k] " CIN=" c[k] : named == "B" ? "A=" a[k] " CIN=" c[k] : "A=" a[k] " B=" b[k]

        for (o = 1; o <= 2; o++) {
            out = o == 1 ? "COUT" : "SUM"
            now = o == 1 ? carry[k] : total[k]
            before = o == 1 ? carry[k - 1] : total[k - 1]
            count = o == 1 ? ncout[k] : nsum[k]
            crossing = o == 1 ? tcout[k] : tsum[k]
            if (now == before) {
                if (count % 2 == 1)
                    fail("step " k ": " out " should hold but crossed mid-swing " count " times")
                else if (count > 0)
                    print "NOTE " corner ": step " k " " out " glitched across mid-swing " count " times"
                continue
            }
            # an edge into or out of a wrong level is not an arc of this cell
            if ((k, out) in wrongstep || (k - 1, out) in wrongstep) {
                fail(sprintf("step %d: %s %s -> %s %s (%s) not measured, wrong level", k, named, edge(newbit), out, edge(now), side))
                continue
            }
            if (count % 2 == 0) {
                fail(sprintf("step %d: %s %s -> %s %s (%s) never settled in its window", k, named, edge(newbit), out, edge(now), side))
                continue
            }
            if (count > 1)
                print "NOTE " corner ": step " k " " out " crossed mid-swing " count " times, the last is taken"
            delay = crossing - tin[k]
            label = sprintf("%s %s -> %s %s (%s)", named, edge(newbit), out, edge(now), side)
            printf "ARC %s %.1f ps %s\n", corner, delay * 1e12, label
            arcs++
            if (arcs == 1 || delay > worst) {
                worst = delay
                worstlabel = label
            }
        }
    }

    for (vector in visited) order[vector + 0] = vector
    for (i = 0; i <= 111; i++) {
        if (!(i in order)) continue
        vector = order[i]
        printf "LEVELS %s %s COUT %d %+.1f%%%s SUM %d %+.1f%%%s\n", corner, vector,
            expected[vector, "COUT"], 100 * worstshare[vector, "COUT"], ((vector, "COUT") in wrong) ? " WRONG" : "",
            expected[vector, "SUM"], 100 * worstshare[vector, "SUM"], ((vector, "SUM") in wrong) ? " WRONG" : ""
    }
    if (vectors != 8) fail((vectors + 0) " of 8 input vectors seen")
    if (arcs != 36) fail((arcs + 0) " of 36 arcs measured")
    if (arcs > 0) printf "WORST %s %.1f ps %s\n", corner, worst * 1e12, worstlabel
    printf "WORSTLEVEL %s %+.1f%% %s\n", corner, 100 * worstlevel, worstwhere
    exit failed
}
