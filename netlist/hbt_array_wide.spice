* hbt_array_wide: written by python -m kusrfcells.netlist from kusrfcells.cells; edit the Python, not this file
.subckt hbt_array_wide CA CB BA BB E VSS
XQB0 CB BIB0 EMB0 VSS npn13G2 Nx=1 le=0.9u we=0.07u
XRB0 EMB0 E VSS rppd w=5.88u l=0.5u m=1 b=0
XRBB0 BB BIB0 VSS rppd w=5.88u l=0.655u m=1 b=0
XQA0 CA BIA0 EMA0 VSS npn13G2 Nx=1 le=0.9u we=0.07u
XRA0 EMA0 E VSS rppd w=5.88u l=0.5u m=1 b=0
XRBA0 BA BIA0 VSS rppd w=5.88u l=0.655u m=1 b=0
XQB1 CB BIB1 EMB1 VSS npn13G2 Nx=1 le=0.9u we=0.07u
XRB1 EMB1 E VSS rppd w=5.88u l=0.5u m=1 b=0
XRBB1 BB BIB1 VSS rppd w=5.88u l=0.655u m=1 b=0
XQA1 CA BIA1 EMA1 VSS npn13G2 Nx=1 le=0.9u we=0.07u
XRA1 EMA1 E VSS rppd w=5.88u l=0.5u m=1 b=0
XRBA1 BA BIA1 VSS rppd w=5.88u l=0.655u m=1 b=0
XQA2 CA BIA2 EMA2 VSS npn13G2 Nx=1 le=0.9u we=0.07u
XRA2 EMA2 E VSS rppd w=5.88u l=0.5u m=1 b=0
XRBA2 BA BIA2 VSS rppd w=5.88u l=0.655u m=1 b=0
XQB2 CB BIB2 EMB2 VSS npn13G2 Nx=1 le=0.9u we=0.07u
XRB2 EMB2 E VSS rppd w=5.88u l=0.5u m=1 b=0
XRBB2 BB BIB2 VSS rppd w=5.88u l=0.655u m=1 b=0
XQA3 CA BIA3 EMA3 VSS npn13G2 Nx=1 le=0.9u we=0.07u
XRA3 EMA3 E VSS rppd w=5.88u l=0.5u m=1 b=0
XRBA3 BA BIA3 VSS rppd w=5.88u l=0.655u m=1 b=0
XQB3 CB BIB3 EMB3 VSS npn13G2 Nx=1 le=0.9u we=0.07u
XRB3 EMB3 E VSS rppd w=5.88u l=0.5u m=1 b=0
XRBB3 BB BIB3 VSS rppd w=5.88u l=0.655u m=1 b=0
XQB4 CB BIB4 EMB4 VSS npn13G2 Nx=1 le=0.9u we=0.07u
XRB4 EMB4 E VSS rppd w=5.88u l=0.5u m=1 b=0
XRBB4 BB BIB4 VSS rppd w=5.88u l=0.655u m=1 b=0
XQA4 CA BIA4 EMA4 VSS npn13G2 Nx=1 le=0.9u we=0.07u
XRA4 EMA4 E VSS rppd w=5.88u l=0.5u m=1 b=0
XRBA4 BA BIA4 VSS rppd w=5.88u l=0.655u m=1 b=0
XQB5 CB BIB5 EMB5 VSS npn13G2 Nx=1 le=0.9u we=0.07u
XRB5 EMB5 E VSS rppd w=5.88u l=0.5u m=1 b=0
XRBB5 BB BIB5 VSS rppd w=5.88u l=0.655u m=1 b=0
XQA5 CA BIA5 EMA5 VSS npn13G2 Nx=1 le=0.9u we=0.07u
XRA5 EMA5 E VSS rppd w=5.88u l=0.5u m=1 b=0
XRBA5 BA BIA5 VSS rppd w=5.88u l=0.655u m=1 b=0
XQA6 CA BIA6 EMA6 VSS npn13G2 Nx=1 le=0.9u we=0.07u
XRA6 EMA6 E VSS rppd w=5.88u l=0.5u m=1 b=0
XRBA6 BA BIA6 VSS rppd w=5.88u l=0.655u m=1 b=0
XQB6 CB BIB6 EMB6 VSS npn13G2 Nx=1 le=0.9u we=0.07u
XRB6 EMB6 E VSS rppd w=5.88u l=0.5u m=1 b=0
XRBB6 BB BIB6 VSS rppd w=5.88u l=0.655u m=1 b=0
XQA7 CA BIA7 EMA7 VSS npn13G2 Nx=1 le=0.9u we=0.07u
XRA7 EMA7 E VSS rppd w=5.88u l=0.5u m=1 b=0
XRBA7 BA BIA7 VSS rppd w=5.88u l=0.655u m=1 b=0
XQB7 CB BIB7 EMB7 VSS npn13G2 Nx=1 le=0.9u we=0.07u
XRB7 EMB7 E VSS rppd w=5.88u l=0.5u m=1 b=0
XRBB7 BB BIB7 VSS rppd w=5.88u l=0.655u m=1 b=0
.ends hbt_array_wide
