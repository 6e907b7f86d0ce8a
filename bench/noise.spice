Edelna noise figure at the nominal code
* ----------------------------------------------------------------------------
* noise.spice : noise figure from 902 to 928 MHz, nominal code
* ----------------------------------------------------------------------------

.include $ROOT/netlist/edelna_amp.spice
.param code = 5
.include $ROOT/bench/edelna_bench.spice
.include $ROOT/bench/source_temp.spice

* Source at 290 K
vsrc    src    0      dc 0 ac 1
rsrc    src    rf_in  50

* Noiseless receiver load
rload   rf_out 0      50 noisy=0

.control
* Source at 290 K at every corner. Set dtemp from the circuit temperature,
* because signoff's .temp card sets the option temp and an instance
* temp=16.85 would be noise-simulated at 16.85 C plus the nominal 27 C.
let source_dtemp = 16.85 - $temp
alter rsrc dtemp = $&source_dtemp
alter rtemp dtemp = $&source_dtemp

* Noise figure, 27 points, 915 MHz is index 13
noise v(rf_out) vsrc lin 27 902e6 928e6
setplot noise1
let nf_db = 10*log10(inoise_spectrum^2/(4*1.380649e-23*290*50))
let nf_max_db = vecmax(nf_db)
let nf_915_db = nf_db[13]
print nf_max_db nf_915_db

* Datasheet curve, 500 MHz to 1.5 GHz
noise v(rf_out) vsrc lin 101 500e6 1.5e9
setplot noise3
let nf_curve_db = 10*log10(inoise_spectrum^2/(4*1.380649e-23*290*50))
set wr_singlescale
set wr_vecnames
wrdata nf_curve.txt nf_curve_db

* Temperature of the lone source copy
noise v(tsrc) itemp lin 1 915e6 915e6
setplot noise5
let source_temp_k = onoise_spectrum^2/(4*1.380649e-23*50)
print source_temp_k
.endc
.end
