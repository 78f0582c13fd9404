matched 6.02 dB T pads on both halves, written as the sp bench writes its sweep

* a = 0.5 in 50 ohm
.param rseries = '50/3'
.param rshunt = '200/3'

VP1 port1 0 dc 0 ac 1 portnum 1 z0 50
VP2 port2 0 dc 0 ac 1 portnum 2 z0 50
VP3 port3 0 dc 0 ac 1 portnum 3 z0 50
VP4 port4 0 dc 0 ac 1 portnum 4 z0 50

RAP port1 mid_p 'rseries'
RSP mid_p 0 'rshunt'
RBP mid_p port2 'rseries'

RAN port3 mid_n 'rseries'
RSN mid_n 0 'rshunt'
RBN mid_n port4 'rseries'

.control
set wr_vecnames
set wr_singlescale
sp lin 80 1e9 80e9
wrdata pads_sp.txt S_1_1 S_1_2 S_1_3 S_1_4 S_2_1 S_2_2 S_2_3 S_2_4 S_3_1 S_3_2 S_3_3 S_3_4 S_4_1 S_4_2 S_4_3 S_4_4
sp lin 31 26.5e9 29.5e9
set appendwrite
wrdata pads_sp.txt S_1_1 S_1_2 S_1_3 S_1_4 S_2_1 S_2_2 S_2_3 S_2_4 S_3_1 S_3_2 S_3_3 S_3_4 S_4_1 S_4_2 S_4_3 S_4_4
sp lin 120 81e9 200e9
wrdata pads_sp.txt S_1_1 S_1_2 S_1_3 S_1_4 S_2_1 S_2_2 S_2_3 S_2_4 S_3_1 S_3_2 S_3_3 S_3_4 S_4_1 S_4_2 S_4_3 S_4_4
.endc

.end
