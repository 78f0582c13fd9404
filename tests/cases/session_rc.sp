session test: a 1 GHz sine into an RC of 0.159 ns
V1 a 0 sin(0 1 1e9)
R1 a b 1k
C1 b 0 0.159p
.end
