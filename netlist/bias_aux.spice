* bias_aux: written by python -m kusrfcells.netlist from kusrfcells.cells; edit the Python, not this file
.subckt bias_aux VCC IREF VBB VCB VSS
XQREF CREF BREF EREF VSS npn13G2 Nx=1 le=0.9u we=0.07u
XRREFE EREF VSS VSS rppd w=4u l=0.5u m=1 b=0
XRREFB JOFF BREF VSS rppd w=4u l=0.655u m=1 b=0
XQREFC IREF IREF CREF VSS npn13G2 Nx=1 le=0.9u we=0.07u
XROFF VF JOFF VSS rhigh w=0.5u l=3.27u m=1 b=0
XRUP VCC JOFF VSS rhigh w=0.5u l=25.6u m=1 b=0
XCOFF VF JOFF cap_cmim w=10u l=10u m=1
XQFD VCC VCC CFD VSS npn13G2 Nx=2 le=0.9u we=0.07u
XRFC CFD CF VSS rppd w=0.5u l=1.675u m=1 b=0
XQF CF IREF VF VSS npn13G2 Nx=2 le=0.9u we=0.07u
XRPULL VF VSS VSS rppd w=0.5u l=4.925u m=1 b=0
XCREF IREF VSS cap_cmim w=10u l=10u m=1
XCF VF VSS cap_cmim w=30u l=30u m=1
XRF VF VBB VSS rppd w=4u l=1.27u m=1 b=0
XRB2FEED VCC B2 VSS rppd w=2u l=9.84u m=1 b=0
XQB2D B2 B2 B2L VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQB2 B2L B2M VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u
XRB2TOP B2L B2M VSS rppd w=0.5u l=1.7u m=1 b=0
XRB2BOT B2M VSS VSS rppd w=0.5u l=19.19u m=1 b=0
XCB2 B2 VSS cap_cmim w=10u l=10u m=1
XRB2 B2 VCB VSS rppd w=4u l=2.81u m=1 b=0
.ends bias_aux
