* divider
.param upper=1k
V1 in 0 1.8
R1 in out {upper}
R2 out 0 1k
.end
