* two-level stand-in for the power bench's hierarchical reader: stage holds two halves, each half a pair
.subckt stage IN_P IN_N OUT VCC VSS
XMAIN IN_P OUT VCC VSS half
XAUX IN_N OUT VCC VSS half
RBIAS VCC OUT 2k
.ends stage

.subckt half DRIVE COLLECTOR SUPPLY GROUND
XCORE DRIVE tap SUPPLY
+ GROUND pair
XQ3 COLLECTOR SUPPLY tap GROUND npn13G2 Nx=2 le=0.9u we=0.07u
XR1 tap GROUND GROUND rppd w=4u l=0.5u m=1 b=0
.ends half

.subckt pair B C VCC VSS
XQ1 mid B em VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQ2 C VCC mid 0 npn13G2 Nx=4 le=0.9u we=0.07u
XR2 em VSS VSS rppd w=4u l=0.5u m=1 b=0
CEM em VSS 1p
.ends pair
