Edelna model gain under a blocker at every code
* ----------------------------------------------------------------------------
* model_blocker.spice : -50 dBm wanted tone beside a blocker, fitted model
* ----------------------------------------------------------------------------

* measure/model_records.py adds the card (model edelna_card) after the title
* line. The run with a -200 dBm blocker is the reference.

.param code = 5 wanted = 2m blocker = 0 offset = 20meg

* Model between the pads
cpadin  rf_in  0 0.1p
cpadout rf_out 0 0.1p
nlna    rf_in  rf_out 0 edelna_card code={code}

* Wanted tone and blocker in series
vwanted tone_mid 0        dc 0 sin(0 {wanted} 915meg)
vblock  tone_src tone_mid dc 0 sin(0 {blocker} {915meg + offset})
rsrc    tone_src rf_in    50
rload   rf_out   0        50

.options reltol=1e-6 abstol=1e-15 vntol=1e-9

.control
set num_threads=1
pre_osdi $ROOT/build/model/edelna.osdi
set wr_singlescale
set wr_vecnames
let emf = sqrt(8*50*1e-3*10^(-50/10))
alterparam wanted = $&emf
foreach index 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam code = $index
  foreach mhz 20 100
    alterparam offset = {$mhz}meg
    foreach dbm -200 -40 -35 -30 -25 -20 -15
      let emf = sqrt(8*50*1e-3*10^($dbm/10))
      alterparam blocker = $&emf
      reset
      tran 20p 300n 0 20p
      let vout = v(rf_out)
      wrdata block_code{$index}_{$mhz}mhz_{$dbm}.txt vout
      destroy all
    end
  end
end
quit 0
.endc
.end
