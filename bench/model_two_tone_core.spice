Edelna two-tone intercepts with a linear mixer load, for the model
* ----------------------------------------------------------------------------
* model_two_tone_core.spice : two tones of -40 dBm, linear mixer load
* ----------------------------------------------------------------------------

* measure/model_bench.py adds the corner header and the cells after the title
* line, and runs the deck once for each code, with the foreach index line
* narrowed to that code (codes 0, 5 and 15 at every corner, code 10 at tt).
* The mixer pair is replaced by its input admittance at 915 MHz, so that the
* third-order products are the amplifier's own, and the intercept is fitted
* from 150 to 650 ns.

.include $ROOT/netlist/edelna_amp.spice
.param code = 5 amplitude = 6.32456m
.include $ROOT/bench/bench_supplies.spice
.include $ROOT/bench/edelna_awake.spice
.include $ROOT/bench/mixer_linear.spice

* Two tones of -40 dBm
vtone1  tone_mid 0        dc 0 sin(0 {amplitude} 914meg)
vtone2  tone_src tone_mid dc 0 sin(0 {amplitude} 916meg)
rsrc    tone_src rf_in    50
rload   rf_out   0        50

.options reltol=1e-3
.save v(rf_out) i(vmixref)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach index 0 5 10 15
  alterparam code = $index
  reset

  * Mixer input admittance
  ac lin 1 915meg 915meg
  let ymix = -i(vmixref)
  let gmix_now = real(ymix)
  let cmix_now = imag(ymix)/(2*pi*915e6)
  print gmix_now cmix_now
  alterparam gmix = $&gmix_now
  alterparam cmix = $&cmix_now
  reset

  tran 20p 650n 0 20p
  let vout = v(rf_out)
  wrdata amp_two_tone_core_code{$index}.txt vout
  destroy all
end
quit 0
.endc
.end
