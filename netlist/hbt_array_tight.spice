* hbt_array_tight: written by python -m kusrfcells.netlist from kusrfcells.cells; edit the Python, not this file
.subckt hbt_array_tight CA CB BA BB E VSS
XQB0 CB BB EMB0 VSS npn13G2 Nx=1 le=0.9u we=0.07u
XRB0 EMB0 E VSS rppd w=5.69u l=0.5u m=1 b=0
XQA0 CA BA EMA0 VSS npn13G2 Nx=1 le=0.9u we=0.07u
XRA0 EMA0 E VSS rppd w=5.69u l=0.5u m=1 b=0
XQB1 CB BB EMB1 VSS npn13G2 Nx=1 le=0.9u we=0.07u
XRB1 EMB1 E VSS rppd w=5.69u l=0.5u m=1 b=0
XQA1 CA BA EMA1 VSS npn13G2 Nx=1 le=0.9u we=0.07u
XRA1 EMA1 E VSS rppd w=5.69u l=0.5u m=1 b=0
XQA2 CA BA EMA2 VSS npn13G2 Nx=1 le=0.9u we=0.07u
XRA2 EMA2 E VSS rppd w=5.69u l=0.5u m=1 b=0
XQB2 CB BB EMB2 VSS npn13G2 Nx=1 le=0.9u we=0.07u
XRB2 EMB2 E VSS rppd w=5.69u l=0.5u m=1 b=0
XQA3 CA BA EMA3 VSS npn13G2 Nx=1 le=0.9u we=0.07u
XRA3 EMA3 E VSS rppd w=5.69u l=0.5u m=1 b=0
XQB3 CB BB EMB3 VSS npn13G2 Nx=1 le=0.9u we=0.07u
XRB3 EMB3 E VSS rppd w=5.69u l=0.5u m=1 b=0
.ends hbt_array_tight
