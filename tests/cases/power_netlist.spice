* two-device stand-in for the power bench's netlist reader
.subckt pair IN OUT VCB VSS
XQ1 mid IN em VSS npn13G2 Nx=1 le=0.9u we=0.07u
XR1 em VSS VSS rppd w=4u l=0.5u m=1 b=0
XQ2 OUT VCB mid VSS npn13G2 Nx=5 le=0.9u we=0.07u
.ends pair
.subckt other A B
XQ9 A B A B npn13G2 Nx=2
.ends other
