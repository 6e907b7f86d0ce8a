Edelna whole circuit with the sequencer
* ----------------------------------------------------------------------------
* top.spice : wake-up, code change, tone gain and power
* ----------------------------------------------------------------------------

.include $ROOT/netlist/edelna_amp.spice
.include $ROOT/bench/edelna_logic.spice
.include $ROOT/bench/bench_common.spice

* ============================================================================
* Schedule
* ============================================================================
* Three wake-ups from power-down, each after 0.5 us asleep (five time
* constants of R_iso with Cs and Cin). The first two stay awake 1.8 us. The
* last stays awake 6 us, so that its final value is the steady state, and
* post_top also reads it over its first 1.8 us. The code then steps from 15
* to 12 while awake and is held 1.8 us, which re-runs fc without charge_all.
* The operating point is awake because d_cosim holds pd low until the first
* time step, so the first sleep also counts from time zero. The clock runs
* throughout.

.param tone = 6.32m

* ============================================================================
* Control inputs, 50 ohm sources with 100 ps edges
* ============================================================================

vclk     clk_src  0 pulse(0 {vddd} 0 100p 100p 15.525n 31.25n)
rclk     clk_src  clk   50
ven      en_src   0 pwl(0 0 0.5u 0 0.5001u {vddd} 2.3u {vddd} 2.3001u 0
+                       2.8u 0 2.8001u {vddd} 4.6u {vddd} 4.6001u 0
+                       5.1u 0 5.1001u {vddd})
ren      en_src   en    50
vrst     rst_src  0 pwl(0 0 50n 0 50.1n {vddd})
rrst     rst_src  rst_n 50

* Code 0, then 5, then 15, then 12 while awake
vcode0   k0_src   0 pwl(0 0 2.55u 0 2.5501u {vddd} 11.1u {vddd} 11.1001u 0)
vcode1   k1_src   0 pwl(0 0 4.85u 0 4.8501u {vddd} 11.1u {vddd} 11.1001u 0)
vcode2   k2_src   0 pwl(0 0 2.55u 0 2.5501u {vddd})
vcode3   k3_src   0 pwl(0 0 4.85u 0 4.8501u {vddd})
rcode0   k0_src   code0 50
rcode1   k1_src   code1 50
rcode2   k2_src   code2 50
rcode3   k3_src   code3 50

* ============================================================================
* RF source, load and pads
* ============================================================================

vtone    tone_src 0 dc 0 sin(0 {tone} 915meg)
rsrc     tone_src rf_in 50
cpadin   rf_in    0 0.1p
cpadout  rf_out   0 0.1p
rload    rf_out   0 50

* ============================================================================
* Circuit
* ============================================================================

xlogic   en clk rst_n code0 code1 code2 code3 pd fc all cq0 cq1 cq2 cq3 ready vddd 0 edelna_logic
xamp     rf_in rf_out rf_mix iref pd fc all cq0 cq1 cq2 cq3 vdda 0 edelna_amp

* Trapezoidal integration keeps the tone amplitude, where gear damps it.
* reltol 3e-3 takes 40% fewer time points than the default. At tt it read
* the tone gain 0.15 dB below the default's 17.24 dB, and the wake-up times
* and power within 0.02 us and 0.1%.
.options reltol=3e-3
.save v(en) v(ready) v(all) v(code0) v(code1) v(code2) v(code3) v(rf_out)
+     v(vdda_src) v(vddd_src) i(vsupply) i(vsupplyd) l.xamp.xlload.l1#branch

.control
tran 100p 12.9u 0 100p
let en = v(en)
let ready = v(ready)
let charge_all = v(all)
let code0 = v(code0)
let code1 = v(code1)
let code2 = v(code2)
let code3 = v(code3)
let ic = l.xamp.xlload.l1#branch
let vout = v(rf_out)
let psupply = -(v(vdda_src)*i(vsupply) + v(vddd_src)*i(vsupplyd))
set wr_singlescale
set wr_vecnames
wrdata top_wave.txt en ready charge_all code0 code1 code2 code3 ic vout psupply
.endc
.end
