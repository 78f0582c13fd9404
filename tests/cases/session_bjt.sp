session test: a sine-driven npn into 1 kohm
.model nq npn is=1e-16 bf=100
Q1 c b 0 nq
RC vcc c 1k
VCC vcc 0 2
VB b 0 dc 0.7 sin(0.7 0.02 1e9)
.end
