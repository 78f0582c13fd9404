session test: an RC of 1 ns from a preset of its capacitor, the preset a parameter
.param vstart=1
V1 a 0 0
R1 a b 1k
C1 b 0 1p
.ic v(b)={vstart}
.end
