* power bench circuit around cascode_main; vref, ltank, lmatch and cmatch come from the sp deck
XDUT in_p in_n out_p out_n vcb 0 cascode_main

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

* bias: the base voltage that the sp deck's reference emitter takes at this corner, held stiff
* a reference fed by a current source let the bases sag under drive and settle over 40 periods
VREF ref 0 {vref}
LBP ref in_p 2n
LBN ref in_n 2n
* common-base bases through 100 ohm, about the bias stack's output resistance,
* so the cell's own bypass grounds them at RF
VCB vcbs 0 1.7
RCBF vcbs vcb 100

* tank inductors feed VCC; the output DC blocks hold VCC at every drive, so they never recharge
VCC vcc 0 {vdd}
LTP vcc out_p {ltank}
LTN vcc out_n {ltank}
COP out_p load_p 1n
CON out_n load_n 1n
RLP load_p 0 50
RLN load_n 0 50
