* one kit capacitor to ground, for the series loop check
.subckt rescell TOP VSS
X0 TOP VSS cap_cmim l=10u w=10u
.ends rescell
