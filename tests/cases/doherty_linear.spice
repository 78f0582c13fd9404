* doherty_pa ports with resistive sides and a VCC current of aux_gain times the current into iref_aux
.param aux_gain = 20
.subckt doherty_pa RFIN_P RFIN_N RFOUT_P RFOUT_N VCC VDD_BIAS IREF VSS
RTP RFIN_P RFOUT_P 100
RTN RFIN_N RFOUT_N 100
RSP RFOUT_P VSS 200
RSN RFOUT_N VSS 200
RREF IREF VSS 5k
RQUIET VCC VSS 2.5k
VSENSE iref_aux AUXSINK 0
RAUX AUXSINK VSS 500
FAUX VCC VSS VSENSE {aux_gain}
.ends doherty_pa
