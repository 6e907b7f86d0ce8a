* ----------------------------------------------------------------------------
* bench_common.spice : supplies, reference sink and the next stage
* ----------------------------------------------------------------------------

.include $ROOT/bench/bench_supplies.spice

* Mixer input pair
xmix     rf_mix   mixsup   0 mixer_pair
