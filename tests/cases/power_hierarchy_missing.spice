* a half that instances a subcircuit defined nowhere
.subckt stage IN_P IN_N OUT VCC VSS
XMAIN IN_P OUT VCC VSS half
.ends stage

.subckt half DRIVE COLLECTOR SUPPLY GROUND
XCORE DRIVE COLLECTOR SUPPLY GROUND nokit_pair
.ends half
