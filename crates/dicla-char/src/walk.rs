// A walk over every input edge of a cell, for the corner-delay bench

/// Input vectors of a walk that starts and ends at 0, flips one input a step
/// and takes each directed edge of the cube of `inputs` bits exactly once,
/// so that every input edge is simulated at every side state. The walk has
/// inputs x 2^inputs steps and one more vector than steps. Bit i of a vector
/// is input i counted from the least significant bit.
///
/// Every vector has as many edges in as out, so the cube holds such a walk,
/// and Hierholzer's construction finds it; each vector's edges are taken from
/// the most significant bit down, so the walk is the same on every run.
pub fn cube_walk(inputs: usize) -> Vec<usize> {
    assert!((1..=12).contains(&inputs), "1 to 12 inputs");
    let vectors = 1usize << inputs;
    // next[v] counts the edges already taken out of v
    let mut next = vec![0usize; vectors];
    let mut stack = vec![0usize];
    let mut walk = Vec::with_capacity(inputs * vectors + 1);
    while let Some(&vector) = stack.last() {
        if next[vector] < inputs {
            let bit = inputs - 1 - next[vector];
            next[vector] += 1;
            stack.push(vector ^ (1 << bit));
        } else {
            walk.push(vector);
            stack.pop();
        }
    }
    // the construction closes the walk from its end
    walk.reverse();
    walk
}

/// The input that changes between two vectors one flip apart, as a bit index
pub fn flipped_bit(from: usize, to: usize) -> Option<usize> {
    let change = from ^ to;
    (change.count_ones() == 1).then(|| change.trailing_zeros() as usize)
}
