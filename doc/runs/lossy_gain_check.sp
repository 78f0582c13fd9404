lossy tuned cascode check
* second simulation of gain_q15_db: the cell with the Q = 15 elements that
* kusrfcells.rf.tuning chose for the schematic at tt (signoff sim signoff/cascode.toml sp
* --corner tt --schematic), run beside the tt header of that run and
* build/netlist/cascode_main.spice with the kit .spiceinit
.include header.spice
.include cascode_main.spice
.param ltank=1.136521e-09 rtank=13.32982 lmatch=6.795815e-10 rmatch=7.970548 cmatch=1.119379e-13
XDUT in_p in_n out_p out_n vcb 0 cascode_main
VP1 port1 0 dc 0 ac 1 portnum 1 z0 50
VP2 port2 0 dc 0 ac 1 portnum 2 z0 50
VP3 port3 0 dc 0 ac 1 portnum 3 z0 50
VP4 port4 0 dc 0 ac 1 portnum 4 z0 50

* input match with the series inductor's loss, then the sp deck's 1 F blocks
CMP port1 0 {cmatch}
CMN port3 0 {cmatch}
RMP port1 mr_p {rmatch}
RMN port3 mr_n {rmatch}
LMP mr_p blk_p {lmatch}
LMN mr_n blk_n {lmatch}
CB1 blk_p in_p 1
CB3 blk_n in_n 1

* bias as in benches/cascode_sp.sp
IREF 0 ref 0.3m
XQREF ref ref eref 0 npn13G2 Nx=1 le=0.9u we=0.07u
XRREF eref 0 0 rppd w=4u l=0.5u m=1 b=0
LBP ref in_p 2n
LBN ref in_n 2n
VCB vcbs 0 1.7
RCBF vcbs vcb 100
VCC vcc 0 {vdd}
LCP vcc out_p 1u
LCN vcc out_n 1u

* the tank's loss would drop about 40 mV of VCC, so the tank is AC-coupled and the 1 uH feeds keep the bias
LTP out_p tp {ltank}
LTN out_n tn {ltank}
RTP tp tqp {rtank}
RTN tn tqn {rtank}
CTP tqp 0 1
CTN tqn 0 1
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
