* a subcircuit that instances itself, and a kit HBT of a kind the bench does not handle
.subckt stage IN OUT VSS
XSELF IN OUT VSS stage
.ends stage

.subckt tall IN OUT VSS
XQ1 OUT IN VSS VSS npn13G2v Nx=1
.ends tall
