* bias_strip_test: written by python -m kusrfcells.netlist from kusrfcells.cells; edit the Python, not this file
.subckt bias_strip_test VCC IREF VBB VCB VSS
XQREF NR BR ER VSS npn13G2 Nx=1 le=0.9u we=0.07u
XRREF ER VSS VSS rppd w=4u l=0.5u m=1 b=0
XRBREF VB BR VSS rppd w=4u l=0.655u m=1 b=0
XQCAS IREF VCB NR VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQFOL VCC IREF VB VSS npn13G2 Nx=2 le=0.9u we=0.07u
XRPD VB VSS VSS rppd w=1u l=10u m=1 b=0
XRFIL VB VBB VSS rppd w=4u l=1u m=1 b=0
XCFIL VBB VSS cap_cmim w=30u l=30u m=1
XRTOP VCC NT VSS rppd w=1u l=8u m=1 b=0
XQD1 NT NT ND VSS npn13G2 Nx=2 le=0.9u we=0.07u
XQD2 ND ND NM VSS npn13G2 Nx=2 le=0.9u we=0.07u
XRM NM VSS VSS rppd w=2u l=2u m=1 b=0
XRVCB NT VCB VSS rppd w=2u l=2u m=1 b=0
XCVCB VCB VSS cap_cmim w=10u l=10u m=1
.ends bias_strip_test
