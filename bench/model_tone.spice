Edelna one-tone compression at codes 5 and 15, for the model
* ----------------------------------------------------------------------------
* model_tone.spice : transistor one-tone gain at four input levels
* ----------------------------------------------------------------------------

* measure/model_bench.py adds the corner header and the cells after the
* title line, and runs the deck once for each code, with the foreach index
* line narrowed to that code. The tone gain is read from 70 to 100 ns, as in
* bench/linearity.spice.

.include $ROOT/netlist/edelna_amp.spice
.param code = 5 amplitude = 1m
.include $ROOT/bench/edelna_bench.spice

* Tone source
vtone   tone_src 0      dc 0 sin(0 {amplitude} 915meg)
rsrc    tone_src rf_in  50
rload   rf_out   0      50

.options reltol=1e-3
.save v(rf_out)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach index 5 15
  alterparam code = $index
  foreach dbm -26 -22 -18 -14
    let emf = sqrt(8*50*1e-3*10^($dbm/10))
    alterparam amplitude = $&emf
    reset
    tran 20p 100n 0 20p
    let vout = v(rf_out)
    wrdata amp_tone_code{$index}_{$dbm}.txt vout
    destroy all
  end
end
quit 0
.endc
.end
