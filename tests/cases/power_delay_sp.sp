matched lines with a shunt capacitor at each output, S21dd known in closed form
* S21dd = exp(-j w td) 2 / (2 + j w C Z0): the lines are matched, so the capacitor's reflection ends in port 1

VP1 port1 0 dc 0 ac 1 portnum 1 z0 50
VP2 port2 0 dc 0 ac 1 portnum 2 z0 50
VP3 port3 0 dc 0 ac 1 portnum 3 z0 50
VP4 port4 0 dc 0 ac 1 portnum 4 z0 50
TP port1 0 port2 0 z0=50 td=100p
TN port3 0 port4 0 z0=50 td=100p
CP port2 0 0.2p
CN port4 0 0.2p

.control
set wr_vecnames
set wr_singlescale
sp lin 5 26e9 30e9
wrdata sp.txt S_1_1 S_1_2 S_1_3 S_1_4 S_2_1 S_2_2 S_2_3 S_2_4 S_3_1 S_3_2 S_3_3 S_3_4 S_4_1 S_4_2 S_4_3 S_4_4
.endc

.end
