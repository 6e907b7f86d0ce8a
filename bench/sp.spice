Edelna S-parameters at the nominal code
* ----------------------------------------------------------------------------
* sp.spice : S21 and S11 at the nominal code
* ----------------------------------------------------------------------------

.include $ROOT/netlist/edelna_amp.spice
.param code = 5
.include $ROOT/bench/edelna_bench.spice

* 50 ohm ports
vport1  rf_in  0 dc 0 ac 1 portnum 1 z0 50
vport2  rf_out 0 dc 0 ac 0 portnum 2 z0 50

.control
sp lin 27 902e6 928e6
let s11_db = db(s_1_1)
let s21_db = db(s_2_1)
meas sp s21_db find s21_db at=915e6
meas sp s11_max_db max s11_db
.endc
.end
