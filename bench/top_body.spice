* ----------------------------------------------------------------------------
* top_body.spice : whole circuit, sources and record of the top benches
* ----------------------------------------------------------------------------

* The including deck sets these params before it includes this file:
*
*   code, code_after   code before and after t_change
*   t_en               rise of en, which stays high to the end
*   t_tone, t_quiet    tone on and off
*   t_burst            tone on again, to the end
*   t_stop             end of the run
*
* A deck without a code change or a closing burst puts t_change, t_quiet and
* t_burst past t_stop.

.include $ROOT/netlist/edelna_amp.spice
.include $ROOT/bench/edelna_logic.spice
.include $ROOT/bench/bench_common.spice

.param tone = 6.32m
.func bit(value, index) {floor(value/pow(2, index)) - 2*floor(value/pow(2, index + 1))}

* ============================================================================
* Control inputs, 50 ohm sources with 100 ps edges
* ============================================================================
* The operating point is awake, because d_cosim holds pd low until the first
* time step, so a sleep before t_en also counts from time zero. The clock
* runs throughout.

vclk     clk_src  0 pulse(0 {vddd} 0 100p 100p 15.525n 31.25n)
rclk     clk_src  clk   50
ven      en_src   0 pwl(0 0 {t_en} 0 {t_en + 0.1n} {vddd})
ren      en_src   en    50
vrst     rst_src  0 pwl(0 0 50n 0 50.1n {vddd})
rrst     rst_src  rst_n 50

vcode0   k0_src   0 pwl(0 {vddd*bit(code, 0)} {t_change} {vddd*bit(code, 0)}
+                       {t_change + 0.1n} {vddd*bit(code_after, 0)})
vcode1   k1_src   0 pwl(0 {vddd*bit(code, 1)} {t_change} {vddd*bit(code, 1)}
+                       {t_change + 0.1n} {vddd*bit(code_after, 1)})
vcode2   k2_src   0 pwl(0 {vddd*bit(code, 2)} {t_change} {vddd*bit(code, 2)}
+                       {t_change + 0.1n} {vddd*bit(code_after, 2)})
vcode3   k3_src   0 pwl(0 {vddd*bit(code, 3)} {t_change} {vddd*bit(code, 3)}
+                       {t_change + 0.1n} {vddd*bit(code_after, 3)})
rcode0   k0_src   code0 50
rcode1   k1_src   code1 50
rcode2   k2_src   code2 50
rcode3   k3_src   code3 50

* ============================================================================
* RF source, load and pads
* ============================================================================
* The tone is gated, so that a long awake span can run without it at long
* time steps. It starts 0.1 us ahead of what it measures, which lets the
* input match settle, and the gate is saved for post_top.

vgate    gate     0 pwl(0 0 {t_tone} 0 {t_tone + 0.1n} 1 {t_quiet} 1
+                       {t_quiet + 0.1n} 0 {t_burst} 0 {t_burst + 0.1n} 1)
btone    tone_src 0 v = {tone}*v(gate)*sin(6.283185307179586*915e6*time)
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
* and power within 0.02 us and 0.1%. The 1 ns step limit lets the steps grow
* where the tone is off. Where it is on, the truncation error keeps them
* near 90 ps, and post_top refuses a tone window with fewer than 8 points a
* cycle.
.options reltol=3e-3
.save v(en) v(ready) v(fc) v(all) v(code0) v(code1) v(code2) v(code3) v(gate)
+     v(rf_out) v(vdda_src) v(vddd_src) i(vsupply) i(vsupplyd) l.xamp.xlload.l1#branch
.csparam t_stop = {t_stop}

.control
tran 100p $&t_stop 0 1n
let en = v(en)
let ready = v(ready)
let fc = v(fc)
let charge_all = v(all)
let code0 = v(code0)
let code1 = v(code1)
let code2 = v(code2)
let code3 = v(code3)
let tone = v(gate)
let ic = l.xamp.xlload.l1#branch
let vout = v(rf_out)
let psupply = -(v(vdda_src)*i(vsupply) + v(vddd_src)*i(vsupplyd))
set wr_singlescale
set wr_vecnames
wrdata top_wave.txt en ready fc charge_all code0 code1 code2 code3 tone ic vout psupply
.endc
