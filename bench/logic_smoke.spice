Edelna sequencer logic smoke test
* ----------------------------------------------------------------------------
* logic_smoke.spice : wake, code change and sleep of edelna_logic
* ----------------------------------------------------------------------------

.lib cornerMOSlv.lib mos_tt
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/bench/edelna_logic.spice

* ============================================================================
* Supply and timing
* ============================================================================

* fast_charge, charge_tail and settle must match the parameters that
* build/rtl/edelna_seq.vvp was compiled with.
.param vddd        = 1.5
.param period      = 31.25n
.param fast_charge = 16
.param charge_tail = 9
.param settle      = 12
.param path_max    = 2n

.csparam vddd_level  = {vddd}
.csparam period      = {period}
.csparam fast_charge = {fast_charge}
.csparam charge_tail = {charge_tail}
.csparam settle      = {settle}
.csparam path_max    = {path_max}

vvddd vddd 0 {vddd}

* ============================================================================
* Stimulus
* ============================================================================

* 96 clock pulses from 20 ns. The last rising edge is at 2988.75 ns and the
* clock then stops low at 3004.5 ns, so no rising edge follows the en fall
* at 3000 ns.
vclk clk_src 0 PULSE(0 {vddd} 20n 100p 100p 15.525n {period} 96)
rclk clk_src clk 50

* No reset pulse, so the power-up sleep state comes from en alone.
vrst rst_n 0 PWL(0 {vddd})
ven  en    0 PWL(0 0 100n 0 100.1n {vddd} 3000n {vddd} 3000.1n 0)

* Code 5 at wake, 9 from 1600 ns.
vcode0 code0 0 PWL(0 {vddd})
vcode1 code1 0 PWL(0 0)
vcode2 code2 0 PWL(0 {vddd} 1600n {vddd} 1600.1n 0)
vcode3 code3 0 PWL(0 0 1600n 0 1600.1n {vddd})

* ============================================================================
* Device under test
* ============================================================================

xlogic en clk rst_n code0 code1 code2 code3
+ pd fc charge_all cq0 cq1 cq2 cq3 ready vddd 0 edelna_logic

cpd         pd         0 20f
cfc         fc         0 20f
ccharge_all charge_all 0 20f
ccq0        cq0        0 20f
ccq1        cq1        0 20f
ccq2        cq2        0 20f
ccq3        cq3        0 20f
cready      ready      0 20f

.tran 10p 3.6u 0 1n

* ============================================================================
* Measurements and checks
* ============================================================================

* Every window below follows from the stimulus. The sequence starts on the
* third rising edge after en rises (two synchronizer stages), ready rises
* fast_charge + settle cycles later, and each output adds at most path_max.
* A code change while ready passes one edge in the settle state before the
* charge phase starts again.
* A measurement that cannot be made leaves its vector undefined, which the
* check counts as a failure.

.control
set num_threads = 1
set rndseed     = 1
set noinit
run

let vth     = vddd_level / 2
let vhi     = 0.9 * vddd_level
let vlo     = 0.1 * vddd_level
let t_cycle = period
let t_path  = path_max
let passed  = 0
let failed  = 0

* power-up, en low, no clock
meas tran pd_powerup         find v(pd)         at=10n
meas tran fc_powerup         find v(fc)         at=10n
meas tran charge_all_powerup find v(charge_all) at=10n
meas tran ready_powerup      find v(ready)      at=10n

* wake with code 5
meas tran t_pd_wake       trig v(en) val=$&vth rise=1 targ v(pd)         val=$&vth fall=1
meas tran t_ready_wake    trig v(en) val=$&vth rise=1 targ v(ready)      val=$&vth rise=1
meas tran t_fc_high       trig v(fc) val=$&vth rise=1 targ v(fc)         val=$&vth fall=1
meas tran t_charge_high   trig v(fc) val=$&vth rise=1 targ v(charge_all) val=$&vth fall=1
meas tran cq0_wake find v(cq0) at=1500n
meas tran cq1_wake find v(cq1) at=1500n
meas tran cq2_wake find v(cq2) at=1500n
meas tran cq3_wake find v(cq3) at=1500n

* code change to 9 while awake
meas tran t_ready_drop    trig v(code3) val=$&vth rise=1 targ v(ready) val=$&vth fall=1
meas tran t_ready_code    trig v(code3) val=$&vth rise=1 targ v(ready) val=$&vth rise=2
meas tran t_cq3_rise      when v(cq3)=$&vth rise=1
meas tran t_cq2_fall      when v(cq2)=$&vth fall=1
meas tran cq0_code find v(cq0) at=1700n
meas tran cq1_code find v(cq1) at=1700n
meas tran cq2_code find v(cq2) at=1700n
meas tran cq3_code find v(cq3) at=1700n

* en low with the clock stopped
meas tran t_pd_sleep      trig v(en) val=$&vth fall=1 targ v(pd) val=$&vth rise=last
meas tran pd_asleep         find v(pd)         at=3500n
meas tran fc_asleep         find v(fc)         at=3500n
meas tran charge_all_asleep find v(charge_all) at=3500n
meas tran ready_asleep      find v(ready)      at=3500n

let code_wake = (cq0_wake gt vth) + 2 * (cq1_wake gt vth) + 4 * (cq2_wake gt vth) + 8 * (cq3_wake gt vth)
let code_new  = (cq0_code gt vth) + 2 * (cq1_code gt vth) + 4 * (cq2_code gt vth) + 8 * (cq3_code gt vth)
let cq_skew   = abs(t_cq3_rise - t_cq2_fall)
let t_ready_nominal = (2 + fast_charge + settle) * t_cycle
let t_ready_window  = t_cycle + t_path
let t_code_nominal  = (1 + fast_charge + settle) * t_cycle
echo "code_q at wake    = $&code_wake"
echo "code_q after code = $&code_new"

if pd_powerup > vhi & fc_powerup < vlo & charge_all_powerup < vlo & ready_powerup < vlo
  echo "PASS sleep at power-up without reset or clock"
  let passed = passed + 1
else
  echo "FAIL sleep at power-up without reset or clock"
  let failed = failed + 1
end

if t_pd_wake > 2 * t_cycle & t_pd_wake < 3 * t_cycle + t_path
  echo "PASS pd falls on the third edge after en rises"
  let passed = passed + 1
else
  echo "FAIL pd falls on the third edge after en rises"
  let failed = failed + 1
end

if t_ready_wake > t_ready_nominal & t_ready_wake < t_ready_nominal + t_ready_window
  echo "PASS ready rises (2 + fast_charge + settle) cycles after en rises"
  let passed = passed + 1
else
  echo "FAIL ready rises (2 + fast_charge + settle) cycles after en rises"
  let failed = failed + 1
end

if abs(t_fc_high - fast_charge * t_cycle) < t_path
  echo "PASS fc high for fast_charge cycles"
  let passed = passed + 1
else
  echo "FAIL fc high for fast_charge cycles"
  let failed = failed + 1
end

if abs(t_charge_high - (fast_charge - charge_tail) * t_cycle) < t_path
  echo "PASS charge_all high for fast_charge - charge_tail cycles"
  let passed = passed + 1
else
  echo "FAIL charge_all high for fast_charge - charge_tail cycles"
  let failed = failed + 1
end

if code_wake = 5
  echo "PASS code_q is 5 after wake"
  let passed = passed + 1
else
  echo "FAIL code_q is 5 after wake"
  let failed = failed + 1
end

if t_ready_drop > 0 & t_ready_drop < t_cycle + t_path
  echo "PASS ready drops on the first edge after the code change"
  let passed = passed + 1
else
  echo "FAIL ready drops on the first edge after the code change"
  let failed = failed + 1
end

if t_ready_code > t_code_nominal & t_ready_code < t_code_nominal + t_ready_window
  echo "PASS ready returns (1 + fast_charge + settle) cycles after the code change"
  let passed = passed + 1
else
  echo "FAIL ready returns (1 + fast_charge + settle) cycles after the code change"
  let failed = failed + 1
end

if code_new = 9 & cq_skew < 100p
  echo "PASS code_q is 9 after the change, bits switch together"
  let passed = passed + 1
else
  echo "FAIL code_q is 9 after the change, bits switch together"
  let failed = failed + 1
end

if t_pd_sleep > 0 & t_pd_sleep < 5n
  echo "PASS pd rises within 5 ns of en falling with no clock"
  let passed = passed + 1
else
  echo "FAIL pd rises within 5 ns of en falling with no clock"
  let failed = failed + 1
end

if pd_asleep > vhi & fc_asleep < vlo & charge_all_asleep < vlo & ready_asleep < vlo
  echo "PASS sleep state holds with the clock stopped"
  let passed = passed + 1
else
  echo "FAIL sleep state holds with the clock stopped"
  let failed = failed + 1
end

echo "logic_smoke: $&passed passed, $&failed failed"
if failed > 0
  quit 1
end
quit 0
.endc

.end
