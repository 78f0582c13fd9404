* bias_aux_x2: written by python -m kusrfcells.netlist from kusrfcells.cells; edit the Python, not this file
.subckt bias_aux_x2 VCC_0 IREF_0 VBB_0 VCB_0 VCC_1 IREF_1 VBB_1 VCB_1 VSS
XT0QREF CREF_0 BREF_0 EREF_0 VSS npn13G2 Nx=1 le=0.9u we=0.07u
XT0RREFE EREF_0 VSS VSS rppd w=4u l=0.5u m=1 b=0
XT0RREFB JOFF_0 BREF_0 VSS rppd w=4u l=0.655u m=1 b=0
XT0QREFC IREF_0 IREF_0 CREF_0 VSS npn13G2 Nx=1 le=0.9u we=0.07u
XT0ROFF VF_0 JOFF_0 VSS rhigh w=0.5u l=3.27u m=1 b=0
XT0RUP VCC_0 JOFF_0 VSS rhigh w=0.5u l=25.6u m=1 b=0
XT0COFF VF_0 JOFF_0 cap_cmim w=10u l=10u m=1
XT0QFD VCC_0 VCC_0 CFD_0 VSS npn13G2 Nx=2 le=0.9u we=0.07u
XT0RFC CFD_0 CF_0 VSS rppd w=0.5u l=1.675u m=1 b=0
XT0QF CF_0 IREF_0 VF_0 VSS npn13G2 Nx=2 le=0.9u we=0.07u
XT0RPULL VF_0 VSS VSS rppd w=0.5u l=4.925u m=1 b=0
XT0CREF IREF_0 VSS cap_cmim w=10u l=10u m=1
XT0CF VF_0 VSS cap_cmim w=30u l=30u m=1
XT0RF VF_0 VBB_0 VSS rppd w=4u l=1.27u m=1 b=0
XT0RB2FEED VCC_0 B2_0 VSS rppd w=2u l=9.84u m=1 b=0
XT0QB2D B2_0 B2_0 B2L_0 VSS npn13G2 Nx=1 le=0.9u we=0.07u
XT0QB2 B2L_0 B2M_0 VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u
XT0RB2TOP B2L_0 B2M_0 VSS rppd w=0.5u l=1.7u m=1 b=0
XT0RB2BOT B2M_0 VSS VSS rppd w=0.5u l=19.19u m=1 b=0
XT0CB2 B2_0 VSS cap_cmim w=10u l=10u m=1
XT0RB2 B2_0 VCB_0 VSS rppd w=4u l=2.81u m=1 b=0
XT1QREF CREF_1 BREF_1 EREF_1 VSS npn13G2 Nx=1 le=0.9u we=0.07u
XT1RREFE EREF_1 VSS VSS rppd w=4u l=0.5u m=1 b=0
XT1RREFB JOFF_1 BREF_1 VSS rppd w=4u l=0.655u m=1 b=0
XT1QREFC IREF_1 IREF_1 CREF_1 VSS npn13G2 Nx=1 le=0.9u we=0.07u
XT1ROFF VF_1 JOFF_1 VSS rhigh w=0.5u l=3.27u m=1 b=0
XT1RUP VCC_1 JOFF_1 VSS rhigh w=0.5u l=25.6u m=1 b=0
XT1COFF VF_1 JOFF_1 cap_cmim w=10u l=10u m=1
XT1QFD VCC_1 VCC_1 CFD_1 VSS npn13G2 Nx=2 le=0.9u we=0.07u
XT1RFC CFD_1 CF_1 VSS rppd w=0.5u l=1.675u m=1 b=0
XT1QF CF_1 IREF_1 VF_1 VSS npn13G2 Nx=2 le=0.9u we=0.07u
XT1RPULL VF_1 VSS VSS rppd w=0.5u l=4.925u m=1 b=0
XT1CREF IREF_1 VSS cap_cmim w=10u l=10u m=1
XT1CF VF_1 VSS cap_cmim w=30u l=30u m=1
XT1RF VF_1 VBB_1 VSS rppd w=4u l=1.27u m=1 b=0
XT1RB2FEED VCC_1 B2_1 VSS rppd w=2u l=9.84u m=1 b=0
XT1QB2D B2_1 B2_1 B2L_1 VSS npn13G2 Nx=1 le=0.9u we=0.07u
XT1QB2 B2L_1 B2M_1 VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u
XT1RB2TOP B2L_1 B2M_1 VSS rppd w=0.5u l=1.7u m=1 b=0
XT1RB2BOT B2M_1 VSS VSS rppd w=0.5u l=19.19u m=1 b=0
XT1CB2 B2_1 VSS cap_cmim w=10u l=10u m=1
XT1RB2 B2_1 VCB_1 VSS rppd w=4u l=2.81u m=1 b=0
.ends bias_aux_x2
