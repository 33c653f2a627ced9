# Test harness shared by the bench test scripts; sourced, never run
# check NAME EXPECTED_EXIT ACTUAL_EXIT [PATTERN]: PATTERN must match a line of $scratch/out

scratch=$(mktemp -d)
trap 'rm -rf "$scratch"' EXIT
passed=0
failed=0

check() {
    local name=$1 expected=$2 actual=$3 pattern=${4:-}
    if [ "$actual" -ne "$expected" ]; then
        echo "FAIL $name: exit $actual, expected $expected"
        failed=$((failed + 1))
    elif [ -n "$pattern" ] && ! grep -q -- "$pattern" "$scratch/out"; then
        echo "FAIL $name: no line matching '$pattern'"
        failed=$((failed + 1))
    else
        passed=$((passed + 1))
    fi
}

# rails_stand_in FILE: a rails bench that writes final rails for tt, sf_cold
# and ss_hot, garbled ones for sf_hot and none for the other corners, and
# prints which netlist it was given
rails_stand_in() {
    cat > "$1" << 'EOF'
#!/bin/sh
echo "netlist ${SIGNOFF_NETLIST:-unset}"
for corner in "$@"; do
    case $corner in
        tt) pair="vs2=0.516000 vd2=1.242400" ;;
        sf_cold) pair="vs2=0.432900 vd2=0.873300" ;;
        ss_hot) pair="vs2=0.462100 vd2=1.155300" ;;
        sf_hot) pair="vs2=0.4x1 vd2=1.1" ;;
        *) continue ;;
    esac
    mkdir -p "$SIGNOFF_DIR/rails/$corner"
    printf '.param vdd=1.8\n.param %s\n' "$pair" > "$SIGNOFF_DIR/rails/$corner/final.spice"
done
EOF
    chmod +x "$1"
}

