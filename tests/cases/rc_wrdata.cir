* rc_wrdata.cir : ngspice wrdata tables for the reader tests
v1 a 0 dc 0 ac 1 pulse(0 1 1u 10n 10n 20u 40u)
r1 a b 1k
c1 b 0 1n

.control
set wr_singlescale
set wr_vecnames
tran 0.2u 8u
wrdata rc_tran.txt v(a) v(b)
let logb = ln(v(b))
wrdata rc_inf.txt v(b) logb
ac dec 2 10k 1meg
wrdata rc_ac.txt v(b)
.endc
.end
