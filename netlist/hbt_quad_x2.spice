* hbt_quad_x2: written by python -m kusrfcells.netlist from kusrfcells.cells; edit the Python, not this file
.subckt hbt_quad_x2 CA_0 CB_0 BA_0 BB_0 E_0 CA_1 CB_1 BA_1 BB_1 E_1 VSS
XT0QB0 CB_0 BIB0_0 EMB0_0 VSS npn13G2 Nx=1 le=0.9u we=0.07u
XT0RB0 EMB0_0 E_0 VSS rppd w=4u l=0.5u m=1 b=0
XT0RBB0 BB_0 BIB0_0 VSS rppd w=4u l=0.655u m=1 b=0
XT0QA0 CA_0 BIA0_0 EMA0_0 VSS npn13G2 Nx=1 le=0.9u we=0.07u
XT0RA0 EMA0_0 E_0 VSS rppd w=4u l=0.5u m=1 b=0
XT0RBA0 BA_0 BIA0_0 VSS rppd w=4u l=0.655u m=1 b=0
XT0QA1 CA_0 BIA1_0 EMA1_0 VSS npn13G2 Nx=1 le=0.9u we=0.07u
XT0RA1 EMA1_0 E_0 VSS rppd w=4u l=0.5u m=1 b=0
XT0RBA1 BA_0 BIA1_0 VSS rppd w=4u l=0.655u m=1 b=0
XT0QB1 CB_0 BIB1_0 EMB1_0 VSS npn13G2 Nx=1 le=0.9u we=0.07u
XT0RB1 EMB1_0 E_0 VSS rppd w=4u l=0.5u m=1 b=0
XT0RBB1 BB_0 BIB1_0 VSS rppd w=4u l=0.655u m=1 b=0
XT1QB0 CB_1 BIB0_1 EMB0_1 VSS npn13G2 Nx=1 le=0.9u we=0.07u
XT1RB0 EMB0_1 E_1 VSS rppd w=4u l=0.5u m=1 b=0
XT1RBB0 BB_1 BIB0_1 VSS rppd w=4u l=0.655u m=1 b=0
XT1QA0 CA_1 BIA0_1 EMA0_1 VSS npn13G2 Nx=1 le=0.9u we=0.07u
XT1RA0 EMA0_1 E_1 VSS rppd w=4u l=0.5u m=1 b=0
XT1RBA0 BA_1 BIA0_1 VSS rppd w=4u l=0.655u m=1 b=0
XT1QA1 CA_1 BIA1_1 EMA1_1 VSS npn13G2 Nx=1 le=0.9u we=0.07u
XT1RA1 EMA1_1 E_1 VSS rppd w=4u l=0.5u m=1 b=0
XT1RBA1 BA_1 BIA1_1 VSS rppd w=4u l=0.655u m=1 b=0
XT1QB1 CB_1 BIB1_1 EMB1_1 VSS npn13G2 Nx=1 le=0.9u we=0.07u
XT1RB1 EMB1_1 E_1 VSS rppd w=4u l=0.5u m=1 b=0
XT1RBB1 BB_1 BIB1_1 VSS rppd w=4u l=0.655u m=1 b=0
.ends hbt_quad_x2
