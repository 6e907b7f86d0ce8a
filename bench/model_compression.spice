Edelna model one-tone compression at every code
* ----------------------------------------------------------------------------
* model_compression.spice : one tone, -40 to -2 dBm, into the model
* ----------------------------------------------------------------------------

* measure/model_records.py adds the card (model edelna_card) after the title
* line.

.param code = 5 amplitude = 1m

* Model between the pads
cpadin  rf_in  0 0.1p
cpadout rf_out 0 0.1p
nlna    rf_in  rf_out 0 edelna_card code={code}

* Tone source
vtone   tone_src 0      dc 0 sin(0 {amplitude} 915meg)
rsrc    tone_src rf_in  50
rload   rf_out   0      50

.options reltol=1e-6 abstol=1e-15 vntol=1e-9

.control
set num_threads=1
pre_osdi $ROOT/build/model/edelna.osdi
set wr_singlescale
set wr_vecnames
foreach index 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam code = $index
  foreach dbm -40 -36 -32 -30 -28 -26 -24 -22 -20 -18 -16 -14 -12 -10 -8 -6 -4 -2
    let emf = sqrt(8*50*1e-3*10^($dbm/10))
    alterparam amplitude = $&emf
    reset
    tran 20p 100n 0 20p
    let vout = v(rf_out)
    wrdata comp_code{$index}_{$dbm}.txt vout
    destroy all
  end
end
quit 0
.endc
.end
