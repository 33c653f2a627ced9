# Corners of the rails bench and checks on a bench's arguments; sourced, never run
every="tt ss_hot ss_cold ff fs_hot fs_cold sf_hot sf_cold"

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
