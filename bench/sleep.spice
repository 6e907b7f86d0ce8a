Edelna power-down supply current
* ----------------------------------------------------------------------------
* sleep.spice : supply current asleep, clock stopped after en falls
* ----------------------------------------------------------------------------

.include $ROOT/netlist/edelna_amp.spice
.include $ROOT/bench/edelna_logic.spice
.include $ROOT/bench/bench_common.spice

* ============================================================================
* Control inputs
* ============================================================================
* en falls at 2.01 us and the clock stops in its low phase at 2.02 us,
* so the sequencer sees no clock edge after en falls.

vclkfree clk_free 0 pulse(0 {vddd} 0 100p 100p 15.525n 31.25n)
bclk     clk_src  0 v=(time < 2.02u) ? v(clk_free) : 0
rclk     clk_src  clk   50
ven      en_src   0 pwl(0 0 0.2u 0 0.2001u {vddd} 2.01u {vddd} 2.0101u 0)
ren      en_src   en    50
vrst     rst_src  0 pwl(0 0 50n 0 50.1n {vddd})
rrst     rst_src  rst_n 50
vcode0   k0_src   0 {vddd}
vcode2   k2_src   0 {vddd}
rcode0   k0_src   code0 50
rcode1   0        code1 50
rcode2   k2_src   code2 50
rcode3   0        code3 50

* RF ports terminated, pads
rsrc     rf_in    0 50
cpadin   rf_in    0 0.1p
cpadout  rf_out   0 0.1p
rload    rf_out   0 50

* ============================================================================
* Circuit
* ============================================================================

xlogic   en clk rst_n code0 code1 code2 code3 pd fc all cq0 cq1 cq2 cq3 ready vddd 0 edelna_logic
xamp     rf_in rf_out rf_mix iref pd fc all cq0 cq1 cq2 cq3 vdda 0 edelna_amp

.options method=gear reltol=1e-4
.save v(en) i(vsupply) i(vsupplyd)

.control
tran 1n 6u 0 2n
let en = v(en)
let isupply = -(i(vsupply) + i(vsupplyd))
set wr_singlescale
set wr_vecnames
wrdata sleep_wave.txt en isupply
.endc
.end
