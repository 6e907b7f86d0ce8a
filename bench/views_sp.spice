Edelna S-parameter view from 10 MHz to 10 GHz at one code
* ----------------------------------------------------------------------------
* views_sp.spice : S-parameters of the macro for its Touchstone view
* ----------------------------------------------------------------------------

* measure/views_bench.py adds the corner header and the cells after the
* title line, and sets the code.

.include $ROOT/netlist/edelna_amp.spice
.param code = 5
.include $ROOT/bench/edelna_bench.spice

* 50 ohm ports
vport1  rf_in  0 dc 0 ac 1 portnum 1 z0 50
vport2  rf_out 0 dc 0 ac 0 portnum 2 z0 50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Log grid and the band
sp dec 40 10e6 10e9
wrdata views_sp_wide.txt s_1_1 s_2_1 s_1_2 s_2_2
sp lin 27 902e6 928e6
wrdata views_sp_band.txt s_1_1 s_2_1 s_1_2 s_2_2
quit 0
.endc
.end
