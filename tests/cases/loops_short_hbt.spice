* the common-base device has lost its substrate node, so its terminals cannot be read
.subckt loopcell IN OUT VCB VSS
X0 em0 VSS VSS rppd l=0.5u w=4u b=0
X1 VSS em1 VSS rppd l=0.5u w=4u b=0
X2 IN bi0 VSS rppd l=0.655u w=4u b=0
X3 ce bi0 em0 VSS npn13g2 nx=1
X4 ce bi0 em1 VSS npn13g2 nx=1
X5 OUT VCB ce npn13g2 nx=5
X6 VCB VSS cap_cmim l=23.4u w=27.3u
X7 VCB VSS cap_cmim l=23.4u w=27.3u
Cw0 ce VSS 1e-15
.ends loopcell
