Edelna model S-parameters near 915 MHz at every code
* ----------------------------------------------------------------------------
* model_card_sp.spice : fitted Verilog-A model between 50 ohm ports
* ----------------------------------------------------------------------------

* measure/model_bench.py adds the corner temperature and the fitted card
* (model edelna_card) after the title line.

.param code = 5

* Model between the pads
cpadin  rf_in  0 0.1p
cpadout rf_out 0 0.1p
nlna    rf_in  rf_out 0 edelna_card code={code}

* 50 ohm ports
vport1  rf_in  0 dc 0 ac 1 portnum 1 z0 50
vport2  rf_out 0 dc 0 ac 0 portnum 2 z0 50

.control
set num_threads=1
pre_osdi $ROOT/build/model/edelna.osdi
foreach index 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam code = $index
  reset
  sp lin 21 815e6 1015e6
  let Rbase = 50
  wrs2p model_sp_code{$index}.s2p
  destroy all
end
quit 0
.endc
.end
