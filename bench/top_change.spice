Edelna whole circuit, code change while awake
* ----------------------------------------------------------------------------
* top_change.spice : code step from 15 to 12 while awake
* ----------------------------------------------------------------------------

* A wake-up at code 15 without the tone leads in. The code steps to 12 at
* 2 us, 1.9 us after en, so ready has risen for any ready time up to 1.4 us.
* The new code is held 1.8 us with the tone on, and re-runs fc without
* charge_all.

.param code   = 15    code_after = 12
.param t_en   = 0.1u  t_change   = 2u
.param t_tone = 1.9u  t_quiet    = 10u  t_burst = 11u
.param t_stop = 3.8u

.include $ROOT/bench/top_body.spice
.end
