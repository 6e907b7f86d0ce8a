Edelna model two-tone intercepts at codes 0, 5, 10 and 15
* ----------------------------------------------------------------------------
* model_card_tones.spice : two tones of -40 dBm into the fitted model
* ----------------------------------------------------------------------------

* measure/model_bench.py adds the corner temperature and the fitted card
* (model edelna_card) after the title line. Only 100 ns of start precede the
* 500 ns window, because the model has no bias network to settle.

.param code = 5 amplitude = 6.32456m

* Model between the pads
cpadin  rf_in  0 0.1p
cpadout rf_out 0 0.1p
nlna    rf_in  rf_out 0 edelna_card code={code}

* Two tones of -40 dBm
vtone1  tone_mid 0        dc 0 sin(0 {amplitude} 914meg)
vtone2  tone_src tone_mid dc 0 sin(0 {amplitude} 916meg)
rsrc    tone_src rf_in    50
rload   rf_out   0        50

.options reltol=1e-6 abstol=1e-15 vntol=1e-9

.control
set num_threads=1
pre_osdi $ROOT/build/model/edelna.osdi
set wr_singlescale
set wr_vecnames
foreach index 0 5 10 15
  alterparam code = $index
  reset
  tran 20p 600n 0 20p
  let vout = v(rf_out)
  wrdata model_two_tone_code{$index}.txt vout
  destroy all
end
quit 0
.endc
.end
