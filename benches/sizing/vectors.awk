# Input vectors for the energy runs: step, A, B, CIN, starting from 000
# usage: awk [-v count=100] -f vectors.awk

# The 16-bit Fibonacci LFSR x^16 + x^14 + x^13 + x^11 + 1 from seed 0xACE1
# gives one bit a shift. Only arithmetic is used, because mawk has no xor.
function shift(feedback) {
    feedback = (state + int(state / 4) + int(state / 8) + int(state / 32)) % 2
    bit = state % 2
    state = int(state / 2) + 32768 * feedback
    return bit
}

BEGIN {
    if (count == "") count = 100
    state = 44257
    print 0, 0, 0, 0
    for (step = 1; step <= count; step++) {
        a = shift()
        b = shift()
        c = shift()
        print step, a, b, c
    }
}
