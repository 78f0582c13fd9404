* wide connects one net too many to half's four ports, narrow one too few
.subckt wide IN_P IN_N OUT VCC VSS
XMAIN IN_P IN_N OUT VCC VSS half
.ends wide

.subckt narrow IN_P IN_N OUT VCC VSS
XAUX IN_N OUT VSS half
.ends narrow

.subckt half DRIVE COLLECTOR SUPPLY GROUND
XQ1 COLLECTOR DRIVE GROUND GROUND npn13G2 Nx=1
.ends half
