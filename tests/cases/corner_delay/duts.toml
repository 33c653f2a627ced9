# Two cells of the corner-delay bench's tests (crates/dicla-char/tests/delays.rs)
[[dut]]
label = "qr"
cell = "fa_qr_1"
model = "cells/fa_qr_1/fa_qr_1.v"
swing = "inner"
group = "adders"

[[dut]]
label = "full"
cell = "fa_2"
model = "cells/fa_2/fa_2.v"
swing = "full"
group = "adders"
