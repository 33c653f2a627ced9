* divider with its supply left undefined
V1 a 0 {supply}
R1 a 0 1k
.end
