# Figures of one energy.spice log; prints the names in keep, exits 1 on any fault.
# usage: awk -v run=NAME -v load=LOAD -v keep="NAME ..." -v operations=N -v period=T -f energy.awk energy.log

function numeric(x) {
    return x ~ /^[-+]?([0-9]+[.]?[0-9]*|[.][0-9]+)([eE][-+]?[0-9]+)?$/
}

function fail(message) {
    print "ERROR " run ": " message
    failed = 1
}

function near(x, y) {
    return x - y <= 1e-6 * y && y - x <= 1e-6 * y
}

BEGIN {
    failed = 0
    begin = period
    stop = (operations + 1) * period
    if (!(operations > 0) || !(period > 0) || keep == "") {
        fail("operations, period and keep must be given")
        exit 1
    }
    split("window_end_s qd1 qs1 qd2 qs2 charge_vd1_fc charge_vs1_fc charge_vd2_fc charge_vs2_fc " \
        "energy_sr_fj energy_ideal_fj energy_dyn_sr_fj static_sr_nw static_ideal_nw", required, " ")
}

/ERROR|[Ee]rror/ {
    fail("simulator reported: " $0)
    next
}

# echo lines hold three fields and meas lines seven, with the window
$2 == "=" {
    if ($1 in value) {
        fail("repeated figure: " $0)
        next
    }
    if (!numeric($3) || (NF != 3 && !(NF == 7 && $4 == "from=" && $6 == "to=" && numeric($5) && numeric($7)))) {
        fail("garbled line: " $0)
        next
    }
    value[$1] = $3
    if (NF == 7 && (!near($5, begin) || !near($7, stop)))
        fail(sprintf("%s integrates from %s to %s s, not %g to %g s", $1, $5, $7, begin, stop))
}

END {
    for (i = 1; i in required; i++)
        if (!(required[i] in value)) fail("no figure " required[i])
    if (("window_end_s" in value) && !near(value["window_end_s"], stop))
        fail(sprintf("transient ended at %s s, not %g s", value["window_end_s"], stop))
    if (failed) exit 1

    count = split(keep, names, " ")
    for (i = 1; i <= count; i++) {
        name = names[i]
        if (!(name in value)) {
            fail("no figure " name)
            exit 1
        }
        shown = name
        if (name ~ /^energy_/ && load != "") sub(/_[a-z]+$/, "_" load "&", shown)
        print shown " = " value[name]
    }
}
