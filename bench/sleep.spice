Edelna power-down supply current
* ----------------------------------------------------------------------------
* sleep.spice : supply current asleep, clock stopped after en falls
* ----------------------------------------------------------------------------

.include $ROOT/netlist/edelna_amp.spice
.include $ROOT/bench/edelna_gates.spice
.include $ROOT/bench/bench_common.spice

* ============================================================================
* Control inputs
* ============================================================================
* en rises at 0.1 us with the clock running, and falls at 0.3751 us, just
* after the rising clock edge at 0.375 us and in the middle of the
* fast-charge, so every gate has left its cleared state. The clock stops
* high at 0.38 us, and at 5 us it falls and stays low. No rising edge follows
* en, and every register is held in its clear, so the second window is that
* of a clock stopped low right after en fell. The awake span is kept short
* because the runs that woke to ready stopped with a time step too small at
* clock edges of the settle phase (design notes, entry 35).

vclkfree clk_free 0 pulse(0 {vddd} 0 100p 100p 15.525n 31.25n)
vclkstop clk_stop 0 pwl(0 {vddd} 5u {vddd} 5.0001u 0)
bclk     clk_src  0 v=(time < 0.38u) ? v(clk_free) : v(clk_stop)
rclk     clk_src  clk   50
ven      en_src   0 pwl(0 0 0.1u 0 0.1001u {vddd} 0.3751u {vddd} 0.3752u 0)
ren      en_src   en    50
vrst     rst_src  0 pwl(0 0 20n 0 20.1n {vddd})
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

xlogic   en clk rst_n code0 code1 code2 code3 pd fc all cq0 cq1 cq2 cq3 ready
+        vddd vddd_seq 0 edelna_logic_gates
vseq     vddd     vddd_seq 0
xamp     rf_in rf_out rf_mix iref pd fc all cq0 cq1 cq2 cq3 vdda 0 edelna_amp

.options reltol=3e-3 trtol=1
.save v(en) v(clk) v(pd) v(ready) i(vsupply) i(vsupplyd) i(vseq)

.control
tran 2n 8u 0 50n
let isupply = -(i(vsupply) + i(vsupplyd))
let ilogic = -i(vsupplyd)
let iseq = i(vseq)
set wr_singlescale
set wr_vecnames
wrdata sleep_wave.txt en clk pd ready isupply ilogic iseq
.endc
.end
