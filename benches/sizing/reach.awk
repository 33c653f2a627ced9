# Drive targets of the window search from each corner's fa_2 delay and device curves; exits 1 on any fault.
# usage: awk -v corners="tt ..." [-v window="VS2 VD2"] -f reach.awk TABLE
# TABLE holds "DELAY corner vdd ps" and "CURVE corner x logic_pfet buffer_pfet nfet" lines (uA/um).

function numeric(x) {
    return x ~ /^[-+]?([0-9]+[.]?[0-9]*|[.][0-9]+)([eE][-+]?[0-9]+)?$/
}

function fail(message) {
    print "ERROR reach: " message
    failed = 1
}

# current of one kind on the tt curve at gate drive x
function current(column, x, i) {
    if (x <= drive[1]) return curve[1, column]
    for (i = 2; i <= rows; i++)
        if (drive[i] >= x)
            return curve[i - 1, column] + (curve[i, column] - curve[i - 1, column]) * (x - drive[i - 1]) / (drive[i] - drive[i - 1])
    return curve[rows, column]
}

# greatest gate drive whose tt current stays at or below limit, found from the top
function reach(column, limit, i) {
    if (curve[rows, column] <= limit) return drive[rows]
    for (i = rows - 1; i >= 1; i--)
        if (curve[i, column] <= limit)
            return drive[i] + (drive[i + 1] - drive[i]) * (limit - curve[i, column]) / (curve[i + 1, column] - curve[i, column])
    return drive[1]
}

BEGIN {
    failed = 0
    count = split(corners, order, " ")
    if (count == 0 || order[1] != "tt") {
        fail("the corner list must start with tt")
        exit 1
    }
    # kind, column of the curve, and the rail its gate drive sets at tt
    split("logic_pfet logic_nfet buffer_pfet buffer_nfet", kinds, " ")
    column["logic_pfet"] = 1; column["buffer_pfet"] = 2; column["logic_nfet"] = 3; column["buffer_nfet"] = 3
    rail["logic_pfet"] = "vs2"; rail["buffer_nfet"] = "vs2"; rail["logic_nfet"] = "vd2"; rail["buffer_pfet"] = "vd2"
}

$1 == "DELAY" {
    if (NF != 4 || !numeric($3) || !numeric($4) || $4 <= 0) {
        fail("garbled line: " $0)
        next
    }
    if ($2 in delay) {
        fail("repeated delay of " $2)
        next
    }
    supply[$2] = $3
    delay[$2] = $4
    next
}

$1 == "CURVE" {
    if (NF != 6 || !numeric($3) || !numeric($4) || !numeric($5) || !numeric($6)) {
        fail("garbled line: " $0)
        next
    }
    if (($2 in last) && $3 <= last[$2]) {
        fail($2 ": gate drive " $3 " V does not rise")
        next
    }
    last[$2] = $3
    clamp[$2, 1] = $4; clamp[$2, 2] = $5; clamp[$2, 3] = $6
    if ($2 == "tt") {
        rows++
        drive[rows] = $3
        curve[rows, 1] = $4; curve[rows, 2] = $5; curve[rows, 3] = $6
    }
    next
}

{ fail("unknown line: " $0) }

END {
    if (failed) exit 1
    for (i = 1; i <= count; i++) {
        name = order[i]
        if (!(name in delay)) fail("no fa_2 delay at " name)
        if (!(name in last)) fail("no device curve at " name)
        else if (last[name] - supply[name] > 1e-6 || supply[name] - last[name] > 1e-6)
            fail(sprintf("the curve at %s ends at %s V, not at vdd = %s V", name, last[name], supply[name]))
    }
    if (failed) exit 1

    for (i = 1; i <= count; i++) {
        name = order[i]
        scale[name] = delay["tt"] / delay[name]
        printf "fa_2_delay_fo4_ps_%s = %s\n", name, delay[name]
        printf "scale_%s = %.4f\n", name, scale[name]
        for (k = 1; k <= 4; k++) {
            kind = kinds[k]
            value = clamp[name, column[kind]]
            printf "clamp_%s_ua_%s = %.2f\n", kind, name, value
            # a tt current I is reached at this corner when I x scale <= clamp
            limit = value / scale[name]
            if (i == 1 || limit < greatest[kind]) {
                greatest[kind] = limit
                binding[kind] = name
            }
        }
    }

    # tt rails from the greatest currents; the logic pfet and buffer nfet see 1.8 - Vs2
    top = supply["tt"]
    least_vs2 = 0
    greatest_vd2 = top
    for (k = 1; k <= 4; k++) {
        kind = kinds[k]
        x = reach(column[kind], greatest[kind])
        printf "reach_%s_ua = %.2f\n", kind, greatest[kind]
        printf "# %s: reach set by %s\n", kind, binding[kind]
        if (rail[kind] == "vs2") {
            bound = top - x
            printf "vs2_least_%s = %.4f\n", kind, bound
            if (bound > least_vs2) least_vs2 = bound
        } else {
            printf "vd2_greatest_%s = %.4f\n", kind, x
            if (x < greatest_vd2) greatest_vd2 = x
        }
    }
    printf "vs2_least = %.4f\n", least_vs2
    printf "vd2_greatest = %.4f\n", greatest_vd2

    if (window == "") exit 0
    if (split(window, rails, " ") != 2 || !numeric(rails[1]) || !numeric(rails[2]) || !(rails[1] + 0 < rails[2] + 0)) {
        fail("window " window " is not VS2 VD2")
        exit 1
    }
    reachable = 1
    for (k = 1; k <= 4; k++) {
        kind = kinds[k]
        x = rail[kind] == "vs2" ? top - rails[1] : rails[2]
        own = current(column[kind], x)
        printf "window_%s_ua = %.2f\n", kind, own
        for (i = 1; i <= count; i++) {
            name = order[i]
            target = own * scale[name]
            printf "target_%s_ua_%s = %.2f\n", kind, name, target
            # one part in 1e9 covers the rounding of 1.8 - Vs2
            if (target > clamp[name, column[kind]] * (1 + 1e-9)) reachable = 0
        }
    }
    print "reachable = " reachable
}
