* bias_strip_test_x2: written by python -m kusrfcells.netlist from kusrfcells.cells; edit the Python, not this file
.subckt bias_strip_test_x2 VCC_0 IREF_0 VBB_0 VCB_0 VCC_1 IREF_1 VBB_1 VCB_1 VSS
XT0QREF NR_0 BR_0 ER_0 VSS npn13G2 Nx=1 le=0.9u we=0.07u
XT0RREF ER_0 VSS VSS rppd w=4u l=0.5u m=1 b=0
XT0RBREF VB_0 BR_0 VSS rppd w=4u l=0.655u m=1 b=0
XT0QCAS IREF_0 VCB_0 NR_0 VSS npn13G2 Nx=1 le=0.9u we=0.07u
XT0QFOL VCC_0 IREF_0 VB_0 VSS npn13G2 Nx=2 le=0.9u we=0.07u
XT0RPD VB_0 VSS VSS rppd w=1u l=10u m=1 b=0
XT0RFIL VB_0 VBB_0 VSS rppd w=4u l=1u m=1 b=0
XT0CFIL VBB_0 VSS cap_cmim w=30u l=30u m=1
XT0RTOP VCC_0 NT_0 VSS rppd w=1u l=8u m=1 b=0
XT0QD1 NT_0 NT_0 ND_0 VSS npn13G2 Nx=2 le=0.9u we=0.07u
XT0QD2 ND_0 ND_0 NM_0 VSS npn13G2 Nx=2 le=0.9u we=0.07u
XT0RM NM_0 VSS VSS rppd w=2u l=2u m=1 b=0
XT0RVCB NT_0 VCB_0 VSS rppd w=2u l=2u m=1 b=0
XT0CVCB VCB_0 VSS cap_cmim w=10u l=10u m=1
XT1QREF NR_1 BR_1 ER_1 VSS npn13G2 Nx=1 le=0.9u we=0.07u
XT1RREF ER_1 VSS VSS rppd w=4u l=0.5u m=1 b=0
XT1RBREF VB_1 BR_1 VSS rppd w=4u l=0.655u m=1 b=0
XT1QCAS IREF_1 VCB_1 NR_1 VSS npn13G2 Nx=1 le=0.9u we=0.07u
XT1QFOL VCC_1 IREF_1 VB_1 VSS npn13G2 Nx=2 le=0.9u we=0.07u
XT1RPD VB_1 VSS VSS rppd w=1u l=10u m=1 b=0
XT1RFIL VB_1 VBB_1 VSS rppd w=4u l=1u m=1 b=0
XT1CFIL VBB_1 VSS cap_cmim w=30u l=30u m=1
XT1RTOP VCC_1 NT_1 VSS rppd w=1u l=8u m=1 b=0
XT1QD1 NT_1 NT_1 ND_1 VSS npn13G2 Nx=2 le=0.9u we=0.07u
XT1QD2 ND_1 ND_1 NM_1 VSS npn13G2 Nx=2 le=0.9u we=0.07u
XT1RM NM_1 VSS VSS rppd w=2u l=2u m=1 b=0
XT1RVCB NT_1 VCB_1 VSS rppd w=2u l=2u m=1 b=0
XT1CVCB VCB_1 VSS cap_cmim w=10u l=10u m=1
.ends bias_strip_test_x2
