# Argument checks and run folders shared by measure.sh and check.sh; sourced, never run
# usage inside a script: [JOBS=N] [LOADS="10f fo4"] [CORNER=tt] . common.sh OUT_DIR CELL NETLIST VS2 VD2 [NAME=VALUE ...]

here=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
arcs=$(cd "$here/../arcs" && pwd)
. "$here/../corners.sh" || exit 1
status=0
operations=100
period=10e-9
number='^[-+]?([0-9]+[.]?[0-9]*|[.][0-9]+)([eE][-+]?[0-9]+)?$'
parallel=${JOBS:-2}
corner=${CORNER:-tt}
read -r -a loads <<< "${LOADS-10f fo4}"

fail() {
    echo "ERROR $*"
    status=1
}

if [ $# -lt 5 ]; then
    echo "ERROR usage: $(basename "$0") OUT_DIR CELL NETLIST VS2 VD2 [NAME=VALUE ...]"
    exit 2
fi
out=$1 cell=$2 netlist=$3 low=$4 high=$5
shift 5
sizes=("$@")

# tools and inputs
command -v ngspice > /dev/null || { echo "ERROR ngspice not found"; exit 1; }
if [ -z "${PDK_ROOT:-}" ] || [ ! -f "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" ]; then
    echo "ERROR no combined sky130A models under PDK_ROOT=${PDK_ROOT:-unset}"
    exit 1
fi
case $cell in
    fa_qr_1 | fa_2 | sky130_fd_sc_hd__fa_2) ;;
    *) echo "ERROR cell $cell is not fa_qr_1, fa_2 or sky130_fd_sc_hd__fa_2"; exit 2 ;;
esac
if [[ ! $parallel =~ ^[1-9][0-9]*$ ]]; then
    echo "ERROR JOBS=$parallel is not a positive count of ngspice runs"
    exit 2
fi

# corner and loads
setting=$(corner_of "$corner" 2>&1) || { echo "$setting"; exit 2; }
read -r process vdd temp <<< "$setting"
[ ${#loads[@]} -gt 0 ] || { echo "ERROR LOADS is empty"; exit 2; }
for load in "${loads[@]}"; do
    if [[ ! $load =~ ^(fo4|[1-9][0-9]*f)$ ]]; then
        echo "ERROR load $load is neither fo4 nor a whole number of fF such as 58f"
        exit 2
    fi
    if [ "$(printf '%s\n' "${loads[@]}" | grep -c -x "$load")" -gt 1 ]; then
        echo "ERROR load $load is listed twice"
        exit 2
    fi
done
[ -f "$netlist" ] || { echo "ERROR $netlist not found"; exit 1; }
if [[ ! $low =~ $number || ! $high =~ $number ]] || ! awk -v low="$low" -v high="$high" 'BEGIN { exit !(low + 0 < high + 0) }'; then
    echo "ERROR input levels $low and $high are not two numbers, low before high"
    exit 2
fi
if ! awk -v low="$low" -v high="$high" -v vdd="$vdd" 'BEGIN { exit !(low + 0 >= 0 && high + 0 <= vdd + 0) }'; then
    echo "ERROR input levels $low and $high lie outside 0 to $vdd V, the rails of corner $corner"
    exit 2
fi
for size in "${sizes[@]}"; do
    name=${size%%=*}
    value=${size#*=}
    if [[ $size != *=* || ! $name =~ ^[A-Za-z_][A-Za-z0-9_]*$ || ! $value =~ ^[-+]?[0-9.]+([eE][-+]?[0-9]+)?[a-zA-Z]*$ ]]; then
        echo "ERROR $size is not NAME=VALUE"
        exit 2
    fi
    case ${name,,} in
        vdd | vs2 | vd2 | cload | window | edge | operations | period)
            echo "ERROR $name is a parameter of the bench itself"
            exit 2 ;;
    esac
done

# The kit's library holds every cell, so only the one subcircuit is copied.
mkdir -p "$out" || exit 1
awk -v cell="$cell" 'tolower($1) == ".subckt" && $2 == cell { inside = 1 }
    inside { print }
    inside && tolower($1) == ".ends" { exit }' "$netlist" > "$out/cell.spice"
if ! grep -q -i '^\.ends' "$out/cell.spice" || grep -q '^[Mm]' "$out/cell.spice"; then
    echo "ERROR $netlist holds no complete $cell subcircuit, or M lines where the kit's FETs are subcircuits"
    exit 1
fi

# stimulus for the energy runs
awk -v count=$operations -f "$here/vectors.awk" > "$out/vectors.txt"
awk 'function level(bit) { return bit ? "{vd2}" : "{vs2}" }
    { for (pin = 1; pin <= 3; pin++) {
        bit = $(pin + 1)
        if (NR > 1 && bit != last[pin])
            points[pin] = points[pin] sprintf("\n+ {%d*period} %s {%d*period+edge} %s", $1, level(last[pin]), $1, level(bit))
        last[pin] = bit
    } }
    END { split("VA a,VB b,VCIN cin", source, ",")
        for (pin = 1; pin <= 3; pin++) printf "%s 0 dc {vs2} pwl(0 {vs2}%s)\n", source[pin], points[pin] }' \
    "$out/vectors.txt" > "$out/stimulus.spice"

# pins A B CIN COUT SUM VD1 VS1 VD2 VS2: an instance of the cell on those nodes
pins() {
    case $cell in
        fa_qr_1 | fa_2) echo "$1 $2 $3 $4 $5 $6 $7 $8 $9 $cell" ;;
        *) echo "$1 $2 $3 $7 $7 $6 $6 $4 $5 $cell" ;;
    esac
}

# dut LOAD: the cell under test with a capacitor on each output, or fo4
dut() {
    echo ".include cell.spice"
    echo "Xdut $(pins a b cin cout sum vd1 vs1 vd2 vs2)"
    if [ "$1" != fo4 ]; then
        printf '%s\n' 'Ccout cout 0 {cload}' 'Csum sum 0 {cload}'
        return
    fi
    # The loads sit on rails of their own, so their charge is never counted.
    printf '%s\n' 'Vload_d1 load_d1 0 {vdd}' 'Vload_s1 load_s1 0 0' 'Vload_d2 load_d2 0 {vd2}' 'Vload_s2 load_s2 0 {vs2}'
    for output in cout sum; do
        for copy in 1 2 3 4; do
            echo "X${output}_$copy $(pins $output load_s2 load_s2 ${output}_${copy}_cout ${output}_${copy}_sum load_d1 load_s1 load_d2 load_s2)"
        done
    done
}

# setup NAME DECK LOAD: a run folder of its own
setup() {
    local folder=$out/$1 size
    rm -rf "$folder"
    mkdir -p "$folder"
    printf 'set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n' > "$folder/.spiceinit"
    {
        # $PDK_ROOT stays literal here, ngspice expands it
        echo '.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice '"$process"
        echo ".temp $temp"
        echo ".param vdd=$vdd vs2=$low vd2=$high window=20n operations=$operations period=$period"
        [ "$3" != fo4 ] && echo ".param cload=$3"
        for size in "${sizes[@]}"; do echo ".param $size"; done
    } > "$folder/corner.spice"
    dut "$3" > "$folder/dut.spice"
    case $2 in
        arcs) cp "$arcs/arcs.spice" "$folder/" ;;
        *) cp "$here/$2.spice" "$folder/" ;;
    esac
    cp "$out/cell.spice" "$out/stimulus.spice" "$folder/"
}

# simulate NAME DECK: runs in the background, leaves DECK.log and DECK.rc
simulate() {
    # at most JOBS runs at a time
    while [ "$(jobs -r -p | wc -l)" -ge "$parallel" ]; do
        wait -n
    done
    (cd "$out/$1" && ngspice -b "$2.spice" > "$2.log" 2>&1; echo $? > "$2.rc") &
}

# finished NAME DECK: whether the run exited cleanly
finished() {
    local rc
    rc=$(cat "$out/$1/$2.rc" 2> /dev/null)
    [ "$rc" = 0 ] && return 0
    fail "$1: $2.spice exited with ${rc:-nothing}"
    grep -m3 -i 'error' "$out/$1/$2.log" 2> /dev/null | sed 's/^/    /'
    return 1
}

# energy NAME LOAD KEEP: validated figures of an energy run, or nothing
energy() {
    finished "$1" energy || return 1
    awk -v run="$1" -v load="$2" -v keep="$3" -v operations=$operations -v period=$period \
        -f "$here/energy.awk" "$out/$1/energy.log" || { status=1; return 1; }
}
