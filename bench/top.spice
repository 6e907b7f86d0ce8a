Edelna whole circuit, wake-up at the nominal code
* ----------------------------------------------------------------------------
* top.spice : wake-up at code 5, tone gain and power
* ----------------------------------------------------------------------------

* Wake-up after 0.5 us asleep (five time constants of R_iso with Cs and
* Cin), then 1.8 us awake with the tone on

.param code   = 5     code_after = 5
.param t_en   = 0.5u  t_change   = 10u
.param t_tone = 0.4u  t_quiet    = 10u  t_burst = 11u
.param t_stop = 2.3u

.include $ROOT/bench/top_body.spice
.end
