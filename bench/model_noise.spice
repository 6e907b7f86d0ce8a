Edelna noise figure at the model's fit codes
* ----------------------------------------------------------------------------
* model_noise.spice : transistor noise figure at the model's fit codes
* ----------------------------------------------------------------------------

* measure/model_bench.py adds the corner header and the cells after the
* title line.

.include $ROOT/netlist/edelna_amp.spice
.param code = 0
.include $ROOT/bench/edelna_bench.spice

* Source at 290 K
vsrc    src    0      dc 0 ac 1
rsrc    src    rf_in  50

* Noiseless receiver load
rload   rf_out 0      50 noisy=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let source_dtemp = 16.85 - $temp
foreach index 0 5 8 15
  alterparam code = $index
  reset
  alter rsrc dtemp = $&source_dtemp
  noise v(rf_out) vsrc lin 3 902e6 928e6
  setplot previous
  let nf_db = 10*log10(inoise_spectrum^2/(4*1.380649e-23*290*50))
  wrdata amp_noise_code{$index}.txt nf_db
  destroy all
end
quit 0
.endc
.end
