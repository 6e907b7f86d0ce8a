Edelna two-tone intercept at code 5, beside the model's
* ----------------------------------------------------------------------------
* model_two_tone.spice : transistor two tones of -40 dBm at code 5
* ----------------------------------------------------------------------------

* measure/model_bench.py runs this deck at tt only and adds the corner header
* and the cells after the title line. The intercept is fitted from 0.3 to
* 0.8 us, which gave the figure of the 0.8 to 1.3 us window within 0.05 dB.

.include $ROOT/netlist/edelna_amp.spice
.param code = 5 amplitude = 6.32456m
.include $ROOT/bench/edelna_bench.spice

* Two tones of -40 dBm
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
tran 20p 800n 0 20p
let vout = v(rf_out)
wrdata amp_two_tone.txt vout
quit 0
.endc
.end
