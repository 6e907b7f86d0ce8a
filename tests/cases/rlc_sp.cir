* rlc_sp.cir : ngspice wrs2p two-ports for the stability tests
v1 p1 0 dc 0 ac 1 portnum 1 z0 50
v2 p2 0 dc 0 ac 0 portnum 2 z0 50
r1 p1 m 10
l1 m n 10n
c1 n 0 2p
r2 n p2 20

.control
sp dec 3 10meg 10g
let Rbase = 50
wrs2p rlc.s2p
.endc
.end
