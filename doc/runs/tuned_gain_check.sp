tuned cascode check
* second simulation of the sp_tuned gain: the cell with the ideal elements that
* kusrfcells.rf.tuning chose for the schematic at tt (power bench, commit 9341558),
* run beside the tt header and build/netlist/cascode_main.spice with the kit .spiceinit
.include header.spice
.include cascode_main.spice
.param ltank=1.27535e-09 lmatch=9.04005e-10 cmatch=1.47758e-13 cblock=0.3p
XDUT in_p in_n out_p out_n vcb 0 cascode_main
VP1 port1 0 dc 0 ac 1 portnum 1 z0 50
VP2 port2 0 dc 0 ac 1 portnum 2 z0 50
VP3 port3 0 dc 0 ac 1 portnum 3 z0 50
VP4 port4 0 dc 0 ac 1 portnum 4 z0 50
CMP port1 0 {cmatch}
CMN port3 0 {cmatch}
LMP port1 blk_p {lmatch}
LMN port3 blk_n {lmatch}
CBP blk_p in_p {cblock}
CBN blk_n in_n {cblock}
IREF 0 ref 0.3m
XQREF ref ref eref 0 npn13G2 Nx=1 le=0.9u we=0.07u
XRREF eref 0 0 rppd w=4u l=0.5u m=1 b=0
LBP ref in_p 2n
LBN ref in_n 2n
VCB vcb 0 1.7
VCC vcc 0 {vdd}
LTP vcc out_p {ltank}
LTN vcc out_n {ltank}
CB2 out_p port2 1
CB4 out_n port4 1
.control
set num_threads=1
op
sp lin 3 27.9e9 28.1e9
let sdd21 = 0.5*(s_2_1 - s_2_3 - s_4_1 + s_4_3)
let sdd11 = 0.5*(s_1_1 - s_1_3 - s_3_1 + s_3_3)
let g = db(sdd21[1])
let r = db(sdd11[1])
echo "gain_dd_db = $&g"
echo "s11_dd_db = $&r"
.endc
.end
