cascode_aux small-signal S-parameters at the auxiliary's mean current under drive, 50 ohm a side at the cell's pins

XDUT in_p in_n out_p out_n vcc iref vbb 0 cascode_aux

* reference current into the cell's own bias; the class-C offset holds the array far below it
.param iref_ce = 0.3m

* ports
VP1 port1 0 dc 0 ac 1 portnum 1 z0 50
VP2 port2 0 dc 0 ac 1 portnum 2 z0 50
VP3 port3 0 dc 0 ac 1 portnum 3 z0 50
VP4 port4 0 dc 0 ac 1 portnum 4 z0 50
CB1 port1 in_p 1
CB2 port2 out_p 1
CB3 port3 in_n 1
CB4 port4 out_n 1

* bias: the cell's own reference current sets VCB; an ideal bench reference (a diode-connected
* npn13G2 with the array's ballast, fed iref_on) holds the bases at the mean current under drive,
* which the class-C network cannot reach at DC, and VBB is left open
.param iref_on = 2m
IREF vcc iref {iref_ce}
ION vcc ref {iref_on}
XQREF ref ref eref 0 npn13G2 Nx=1 le=0.9u we=0.07u
XRREF eref 0 0 rppd w=4u l=0.5u m=1 b=0
LBP ref in_p 2n
LBN ref in_n 2n

* collector feeds
VCC vcc 0 {vdd}
LCP vcc out_p 1u
LCN vcc out_n 1u

.control
set num_threads=1
set wr_vecnames
set wr_singlescale

op
let icc = -i(VCC)*1e3
let vref = v(ref)
let vcb = v(xdut.vcb)
echo "icc_ma = $&icc"
echo "vref_v = $&vref"
echo "vcb_v = $&vcb"

* wide sweep, the dense band, then past 80 GHz for the unilateral-gain check
sp lin 80 1e9 80e9
wrdata sp.txt S_1_1 S_1_2 S_1_3 S_1_4 S_2_1 S_2_2 S_2_3 S_2_4 S_3_1 S_3_2 S_3_3 S_3_4 S_4_1 S_4_2 S_4_3 S_4_4
sp lin 81 26e9 30e9
set appendwrite
wrdata sp.txt S_1_1 S_1_2 S_1_3 S_1_4 S_2_1 S_2_2 S_2_3 S_2_4 S_3_1 S_3_2 S_3_3 S_3_4 S_4_1 S_4_2 S_4_3 S_4_4
sp lin 120 81e9 200e9
wrdata sp.txt S_1_1 S_1_2 S_1_3 S_1_4 S_2_1 S_2_2 S_2_3 S_2_4 S_3_1 S_3_2 S_3_3 S_3_4 S_4_1 S_4_2 S_4_3 S_4_4
.endc

.end
