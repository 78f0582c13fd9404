doherty_pa small-signal S-parameters at the quiescent point, 50 ohm a side at the block's pins

XDUT rfin_p rfin_n rfout_p rfout_n vcc vdd_bias iref 0 doherty_pa

* ports, straight on the pins because the block carries its own match and DC blocks
VP1 rfin_p 0 dc 0 ac 1 portnum 1 z0 50
VP2 rfout_p 0 dc 0 ac 1 portnum 2 z0 50
VP3 rfin_n 0 dc 0 ac 1 portnum 3 z0 50
VP4 rfout_n 0 dc 0 ac 1 portnum 4 z0 50

* supplies and the ideal bench reference current
VCC vcc 0 {vdd}
VBIAS vdd_bias 0 {vdd_bias}
IREF vdd_bias iref 100u

.control
set num_threads=1
set wr_vecnames
set wr_singlescale

op
let icc = -i(VCC)*1e3
let ibias = -i(VBIAS)*1e3
let port_dc = 1e6*(abs(i(VP1)) + abs(i(VP2)) + abs(i(VP3)) + abs(i(VP4)))
echo "icc_ma = $&icc"
echo "ibias_ma = $&ibias"
echo "port_dc_ua = $&port_dc"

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
