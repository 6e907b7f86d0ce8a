Edelna whole circuit, wake-up at code 0
* ----------------------------------------------------------------------------
* top_code0.spice : wake-up at code 0
* ----------------------------------------------------------------------------

* Wake-up after 0.5 us asleep (five time constants of R_iso with Cs and
* Cin), then 1.8 us awake with the tone on

.param code   = 0     code_after = 0
.param t_en   = 0.5u  t_change   = 10u
.param t_tone = 0.4u  t_quiet    = 10u  t_burst = 11u
.param t_stop = 2.3u

.include $ROOT/bench/top_body.spice
.end
