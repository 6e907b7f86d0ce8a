* ----------------------------------------------------------------------------
* edelna_bench.spice : edelna_amp awake, loaded by the mixer pair
* ----------------------------------------------------------------------------

.include $ROOT/bench/bench_common.spice
.include $ROOT/bench/edelna_awake.spice
