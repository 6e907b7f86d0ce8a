Edelna model noise figure at every code
* ----------------------------------------------------------------------------
* model_card_noise.spice : noise figure of the fitted Verilog-A model
* ----------------------------------------------------------------------------

* measure/model_bench.py adds the corner temperature and the fitted card
* (model edelna_card) after the title line.

.param code = 5 compression = 1

* Model between the pads
cpadin  rf_in  0 0.1p
cpadout rf_out 0 0.1p
nlna    rf_in  rf_out 0 edelna_card code={code} compression={compression}

* Source and noiseless load
vsrc    src    0      dc 0 ac 1
rsrc    src    rf_in  50
rload   rf_out 0      50 noisy=0

.control
set num_threads=1
pre_osdi $ROOT/build/model/edelna.osdi
set wr_singlescale
set wr_vecnames
let source_dtemp = 16.85 - $temp
foreach index 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam code = $index
  reset
  alter rsrc dtemp = $&source_dtemp
  noise v(rf_out) vsrc lin 3 902e6 928e6
  setplot previous
  let nf_db = 10*log10(inoise_spectrum^2/(4*1.380649e-23*290*50))
  wrdata model_noise_code{$index}.txt nf_db
  destroy all
end
quit 0
.endc
.end
