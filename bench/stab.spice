Edelna stability over all sixteen codes
* ----------------------------------------------------------------------------
* stab.spice : S-parameters from 10 MHz to 10 GHz, all codes
* ----------------------------------------------------------------------------

.include $ROOT/netlist/edelna_amp.spice
.param code = 0
.include $ROOT/bench/edelna_bench.spice

* 50 ohm ports
vport1  rf_in  0 dc 0 ac 1 portnum 1 z0 50
vport2  rf_out 0 dc 0 ac 0 portnum 2 z0 50

.control
foreach index 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam code = $index
  reset
  sp dec 40 10e6 10e9
  let Rbase = 50
  wrs2p stab_code{$index}.s2p
  destroy all
end
.endc
.end
