# Solved rails and device currents from one rails.spice log; exits 1 on any fault.
# usage: awk -v corner=NAME -f rails.awk rails.log
# prints: vs2 vd2 swing ion_n ioff_n ion_p ioff_p (volts, uA/um)

function numeric(x) {
    return x ~ /^[-+]?([0-9]+[.]?[0-9]*|[.][0-9]+)([eE][-+]?[0-9]+)?$/
}

function fail(message) {
    print "ERROR " corner ": " message
    failed = 1
}

function allnumeric(i) {
    for (i = 2; i <= NF; i++)
        if (!numeric($i)) return 0
    return 1
}

BEGIN {
    if (corner == "") corner = "unnamed"
}

/ERROR|[Ee]rror/ {
    fail("simulator reported: " $0)
    next
}

$1 == "RAILS" {
    if (NF != 5 || !allnumeric()) {
        fail("garbled line: " $0)
        next
    }
    rails++
    vs2 = $2; vd2 = $3; swing = $4
}

$1 == "CURRENTS" {
    if (NF != 7 || !allnumeric()) {
        fail("garbled line: " $0)
        next
    }
    currents++
    ionn = $2; ioffn = $3; ionp = $5; ioffp = $6
}

END {
    if (rails != 1) fail("expected one RAILS line, found " (rails + 0))
    if (currents != 1) fail("expected one CURRENTS line, found " (currents + 0))
    if (failed) exit 1
    if (vs2 <= 0 || vd2 <= vs2 || (vd2 - vs2 - swing) ^ 2 > 1e-10) {
        fail("inconsistent rails " vs2 " " vd2 " " swing)
        exit 1
    }
    if (ionn <= 0 || ioffn <= 0 || ionp <= 0 || ioffp <= 0) {
        fail("non-positive current")
        exit 1
    }
    printf "%.6g %.6g %.6g %.4g %.4g %.4g %.4g\n", vs2, vd2, swing, ionn * 1e6, ioffn * 1e6, ionp * 1e6, ioffp * 1e6
}
