Edelna noise figure at the nominal code
* ----------------------------------------------------------------------------
* noise.spice : noise figure from 902 to 928 MHz, nominal code
* ----------------------------------------------------------------------------

.include $ROOT/netlist/edelna_amp.spice
.param code = 5
.include $ROOT/bench/edelna_bench.spice

* Source at 290 K whatever the circuit's temperature
vsrc    src    0      dc 0 ac 1
rsrc    src    rf_in  50 temp=16.85

* Receiver load, its own noise belongs to the next stage
rload   rf_out 0      50 noisy=0

.control
noise v(rf_out) vsrc lin 27 902e6 928e6
setplot noise1
let nf_db = 10*log10(inoise_spectrum^2/(4*1.380649e-23*290*50))
* 27 points, 915 MHz is index 13
let nf_max_db = vecmax(nf_db)
let nf_915_db = nf_db[13]
print nf_max_db nf_915_db
.endc
.end
