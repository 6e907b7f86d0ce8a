* vccs_sp.cir : unilateral two-port, S12 = 0, for the stability tests
v1 p1 0 dc 0 ac 1 portnum 1 z0 50
v2 p2 0 dc 0 ac 0 portnum 2 z0 50
rin p1 0 50
g1 p2 0 p1 0 0.1
rout p2 0 50

.control
sp dec 1 10meg 10g
let Rbase = 50
wrs2p vccs.s2p
.endc
.end
