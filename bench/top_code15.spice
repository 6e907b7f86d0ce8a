Edelna whole circuit, wake-up at code 15 to its steady state
* ----------------------------------------------------------------------------
* top_code15.spice : wake-up at code 15, held to steady state
* ----------------------------------------------------------------------------

* Wake-up after 0.5 us asleep, then 6 us awake, so that the final value is
* the steady state. The tone covers the first 1.8 us and a closing 0.5 us
* burst, whose second half gives the steady-state values. The tone itself
* raises Ic by about 0.1%, so Ic is not read in the quiet span.

.param code   = 15    code_after = 15
.param t_en   = 0.5u  t_change   = 10u
.param t_tone = 0.4u  t_quiet    = 2.35u  t_burst = 6u
.param t_stop = 6.5u

.include $ROOT/bench/top_body.spice
.end
