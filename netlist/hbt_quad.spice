* hbt_quad: written by python -m kusrfcells.netlist from kusrfcells.cells; edit the Python, not this file
.subckt hbt_quad CA CB BA BB E VSS
XQB0 CB BIB0 EMB0 VSS npn13G2 Nx=1 le=0.9u we=0.07u
XRB0 EMB0 E VSS rppd w=4u l=0.5u m=1 b=0
XRBB0 BB BIB0 VSS rppd w=4u l=0.655u m=1 b=0
XQA0 CA BIA0 EMA0 VSS npn13G2 Nx=1 le=0.9u we=0.07u
XRA0 EMA0 E VSS rppd w=4u l=0.5u m=1 b=0
XRBA0 BA BIA0 VSS rppd w=4u l=0.655u m=1 b=0
XQA1 CA BIA1 EMA1 VSS npn13G2 Nx=1 le=0.9u we=0.07u
XRA1 EMA1 E VSS rppd w=4u l=0.5u m=1 b=0
XRBA1 BA BIA1 VSS rppd w=4u l=0.655u m=1 b=0
XQB1 CB BIB1 EMB1 VSS npn13G2 Nx=1 le=0.9u we=0.07u
XRB1 EMB1 E VSS rppd w=4u l=0.5u m=1 b=0
XRBB1 BB BIB1 VSS rppd w=4u l=0.655u m=1 b=0
.ends hbt_quad
