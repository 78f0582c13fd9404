* power bench circuit around cascode_main; ltank, lmatch and cmatch come from the sp deck
.param iref_ce = 0.5m
XDUT in_p in_n out_p out_n vcc iref vbb 0 cascode_main

* drive through the ideal input match
VSP src_p 0 dc 0 sin(0 {amp/2} {f0})
VSN src_n 0 dc 0 sin(0 {-amp/2} {f0})
RSP src_p drv_p 50
RSN src_n drv_n 50
CMP drv_p 0 {cmatch}
CMN drv_n 0 {cmatch}
LMP drv_p blk_p {lmatch}
LMN drv_n blk_n {lmatch}
CBP blk_p in_p {cblock}
CBN blk_n in_n {cblock}

* bias: an ideal reference current from VCC, and ideal 2 nH chokes from VBB to the bases
IREF vcc iref {iref_ce}
LBP vbb in_p 2n
LBN vbb in_n 2n

* tank inductors feed VCC; the output DC blocks hold VCC at every drive, so they never recharge
VCC vcc 0 {vdd}
LTP vcc out_p {ltank}
LTN vcc out_n {ltank}
COP out_p load_p 1n
CON out_n load_n 1n
RLP load_p 0 50
RLN load_n 0 50
