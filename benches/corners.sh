# Corners of the rails bench and checks on a bench's arguments; sourced, never run
every="tt ss_hot ss_cold ff ff_hot fs_hot fs_cold sf_hot sf_cold"

# corner_of NAME: prints "process vdd temp" of a corner of $every
corner_of() {
    case $1 in
        tt) echo "tt 1.8 25" ;;
        ss_hot) echo "ss 1.6 100" ;;
        ss_cold) echo "ss 1.6 -40" ;;
        ff) echo "ff 1.95 -40" ;;
        ff_hot) echo "ff 1.95 100" ;;
        fs_hot) echo "fs 1.6 100" ;;
        fs_cold) echo "fs 1.6 -40" ;;
        sf_hot) echo "sf 1.6 100" ;;
        sf_cold) echo "sf 1.6 -40" ;;
        *) echo "ERROR unknown corner $1 (known: $every)" >&2; return 2 ;;
    esac
}

# known_corners CORNER ...: stops the bench on a name not in $every
known_corners() {
    local run
    for run in "$@"; do
        case " $every " in
            *" $run "*) ;;
            *) echo "ERROR unknown corner $run (known: $every)"; exit 2 ;;
        esac
    done
}

# positive_jobs COUNT: stops the bench unless COUNT is a whole number above 0
positive_jobs() {
    if [[ ! $1 =~ ^[1-9][0-9]*$ ]]; then
        echo "ERROR JOBS=$1 is not a positive count of ngspice runs"
        exit 2
    fi
}
