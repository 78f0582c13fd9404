session test: a source with an unknown node count, which ngspice refuses
V1 a sin(0 1 1e9)
R1 a 0 1k
.end
