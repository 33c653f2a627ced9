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
