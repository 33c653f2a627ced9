# fa_qr_1 alone, for the comparison with benches/corner_delay/one_arc.spice
[[dut]]
label = "fa_qr_1"
cell = "fa_qr_1"
model = "cells/fa_qr_1/fa_qr_1.v"
swing = "inner"
group = "adders"
