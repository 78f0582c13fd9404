* hbt_array_wide: written by python -m kusrfcells.netlist from kusrfcells.cells; edit the Python, not this file
.subckt hbt_array_wide CA CB BA BB E VSS
XQB0 CB BB EMB0 VSS npn13G2 Nx=1 le=0.9u we=0.07u
XRB0 EMB0 E VSS rppd w=5.88u l=0.5u m=1 b=0
XQA0 CA BA EMA0 VSS npn13G2 Nx=1 le=0.9u we=0.07u
XRA0 EMA0 E VSS rppd w=5.88u l=0.5u m=1 b=0
XQB1 CB BB EMB1 VSS npn13G2 Nx=1 le=0.9u we=0.07u
XRB1 EMB1 E VSS rppd w=5.88u l=0.5u m=1 b=0
XQA1 CA BA EMA1 VSS npn13G2 Nx=1 le=0.9u we=0.07u
XRA1 EMA1 E VSS rppd w=5.88u l=0.5u m=1 b=0
XQA2 CA BA EMA2 VSS npn13G2 Nx=1 le=0.9u we=0.07u
XRA2 EMA2 E VSS rppd w=5.88u l=0.5u m=1 b=0
XQB2 CB BB EMB2 VSS npn13G2 Nx=1 le=0.9u we=0.07u
XRB2 EMB2 E VSS rppd w=5.88u l=0.5u m=1 b=0
XQA3 CA BA EMA3 VSS npn13G2 Nx=1 le=0.9u we=0.07u
XRA3 EMA3 E VSS rppd w=5.88u l=0.5u m=1 b=0
XQB3 CB BB EMB3 VSS npn13G2 Nx=1 le=0.9u we=0.07u
XRB3 EMB3 E VSS rppd w=5.88u l=0.5u m=1 b=0
XQB4 CB BB EMB4 VSS npn13G2 Nx=1 le=0.9u we=0.07u
XRB4 EMB4 E VSS rppd w=5.88u l=0.5u m=1 b=0
XQA4 CA BA EMA4 VSS npn13G2 Nx=1 le=0.9u we=0.07u
XRA4 EMA4 E VSS rppd w=5.88u l=0.5u m=1 b=0
XQB5 CB BB EMB5 VSS npn13G2 Nx=1 le=0.9u we=0.07u
XRB5 EMB5 E VSS rppd w=5.88u l=0.5u m=1 b=0
XQA5 CA BA EMA5 VSS npn13G2 Nx=1 le=0.9u we=0.07u
XRA5 EMA5 E VSS rppd w=5.88u l=0.5u m=1 b=0
XQA6 CA BA EMA6 VSS npn13G2 Nx=1 le=0.9u we=0.07u
XRA6 EMA6 E VSS rppd w=5.88u l=0.5u m=1 b=0
XQB6 CB BB EMB6 VSS npn13G2 Nx=1 le=0.9u we=0.07u
XRB6 EMB6 E VSS rppd w=5.88u l=0.5u m=1 b=0
XQA7 CA BA EMA7 VSS npn13G2 Nx=1 le=0.9u we=0.07u
XRA7 EMA7 E VSS rppd w=5.88u l=0.5u m=1 b=0
XQB7 CB BB EMB7 VSS npn13G2 Nx=1 le=0.9u we=0.07u
XRB7 EMB7 E VSS rppd w=5.88u l=0.5u m=1 b=0
.ends hbt_array_wide
