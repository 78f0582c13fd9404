* power bench circuit around doherty_pa, which is matched to 100 ohm differential by its own networks
XDUT rfin_p rfin_n rfout_p rfout_n vcc vdd_bias iref 0 doherty_pa

* drive: a 100 ohm differential source
VSP src_p 0 dc 0 sin(0 {amp/2} {f0})
VSN src_n 0 dc 0 sin(0 {-amp/2} {f0})
RSP src_p rfin_p 50
RSN src_n rfin_n 50

* supplies; the ideal reference current is drawn from VDD_BIAS, so that source's current holds it
VCC vcc 0 {vdd}
VDD_BIAS vdd_bias 0 {vdd_bias}
IREF vdd_bias iref 100u

* load, 50 ohm a side; the block blocks its own output's DC
RLP rfout_p 0 50
RLN rfout_n 0 50
