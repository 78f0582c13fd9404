doherty_pa small-signal S-parameters with the auxiliary at its mean current at Psat, 50 ohm a side at the block's pins

XDUT rfin_p rfin_n rfout_p rfout_n vcc vdd_bias iref 0 doherty_pa

* mean current an emitter of the auxiliary's common-emitter row, and its emitter count
.param ie_aux_on = 2m
.param aux_emitters = 20
.csparam ie_aux_on = {ie_aux_on}
.csparam aux_emitters = {aux_emitters}

* ports, straight on the pins because the block carries its own match and DC blocks
VP1 rfin_p 0 dc 0 ac 1 portnum 1 z0 50
VP2 rfout_p 0 dc 0 ac 1 portnum 2 z0 50
VP3 rfin_n 0 dc 0 ac 1 portnum 3 z0 50
VP4 rfout_n 0 dc 0 ac 1 portnum 4 z0 50

* supplies and the ideal bench reference current
VCC vcc 0 {vdd}
VBIAS vdd_bias 0 {vdd_bias}
IREF vdd_bias iref 100u

* ideal bench current added to the auxiliary's reference, sized below
IAUX 0 xdut.iref_aux dc 0

.control
set num_threads=1
set wr_vecnames
set wr_singlescale
set emitters = $&aux_emitters

* the rise of the VCC current over the class-C quiescent point is taken as the
* auxiliary's collector current, because IAUX is fed from ground and the main's
* bias does not move with it
op
let icc_quiescent = -i(VCC)
set icc_quiescent = $&icc_quiescent
dc IAUX 0 20m 50u
let ie = (-i(VCC) - $icc_quiescent) / $emitters
meas dc iaux_a when ie=$&ie_aux_on
set iaux_a = $&iaux_a
if $?iaux_a = 0
  echo "error: the DC sweep of IAUX does not reach the auxiliary's target current"
  quit 1
end
alter IAUX dc = $iaux_a

op
let icc = -i(VCC)*1e3
let ie_on = (-i(VCC) - $icc_quiescent) / $emitters * 1e3
let vref = v(xdut.iref_aux)
echo "icc_ma = $&icc"
echo "ie_aux_ma = $&ie_on"
echo "vref_aux_v = $&vref"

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
