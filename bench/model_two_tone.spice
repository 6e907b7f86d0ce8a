Edelna two-tone intercept at code 5, beside the model's
* ----------------------------------------------------------------------------
* model_two_tone.spice : transistor two tones of -40 dBm at code 5
* ----------------------------------------------------------------------------

* measure/model_bench.py runs this deck at tt only, with the corner header
* and the cells added after the title line. The bias network settles in
* about 0.8 us, so the intercept is fitted from 0.8 to 1.3 us.

.include $ROOT/netlist/edelna_amp.spice
.param code = 5 amplitude = 6.32456m
.include $ROOT/bench/edelna_bench.spice

* Tones at 914 and 916 MHz, each of -40 dBm available
vtone1  tone_mid 0        dc 0 sin(0 {amplitude} 914meg)
vtone2  tone_src tone_mid dc 0 sin(0 {amplitude} 916meg)
rsrc    tone_src rf_in    50
rload   rf_out   0        50

.options reltol=1e-3
.save v(rf_out)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 20p 1300n 0 20p
let vout = v(rf_out)
wrdata amp_two_tone.txt vout
quit 0
.endc
.end
