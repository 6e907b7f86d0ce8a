Edelna S-parameters near 915 MHz at every code, for the model
* ----------------------------------------------------------------------------
* model_sp.spice : transistor S-parameters near 915 MHz, all codes
* ----------------------------------------------------------------------------

* measure/model_bench.py adds the corner header and the cells after the
* title line.

.include $ROOT/netlist/edelna_amp.spice
.param code = 0
.include $ROOT/bench/edelna_bench.spice

* 50 ohm ports
vport1  rf_in  0 dc 0 ac 1 portnum 1 z0 50
vport2  rf_out 0 dc 0 ac 0 portnum 2 z0 50

.control
set num_threads=1
foreach index 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam code = $index
  reset
  sp lin 21 815e6 1015e6
  let Rbase = 50
  wrs2p amp_sp_code{$index}.s2p
  destroy all
end
quit 0
.endc
.end
