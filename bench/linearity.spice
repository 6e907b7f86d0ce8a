Edelna one-tone compression and two-tone intercept
* ----------------------------------------------------------------------------
* linearity.spice : transistor P1dB and IIP3, linear mixer load
* ----------------------------------------------------------------------------

.include $ROOT/netlist/edelna_amp.spice
.param code = 5 a1 = 1m a2 = 0 f1 = 915meg f2 = 916meg
.include $ROOT/bench/bench_supplies.spice
.include $ROOT/bench/edelna_awake.spice
.include $ROOT/bench/mixer_linear.spice

* Two tone sources in series
vtone1  tone_mid 0        dc 0 sin(0 {a1} {f1})
vtone2  tone_src tone_mid dc 0 sin(0 {a2} {f2})
rsrc    tone_src rf_in    50
rload   rf_out   0        50

.options reltol=1e-3
.save v(rf_out) i(vmixref)

* Two-tone runs last 1.3 us and only their last 500 ns (one period of the
* 2 MHz spacing) are fitted. The bias network takes about 0.8 us to settle
* after the tones start, and its decay leaks sidebands into the IM3 bins.
* The mixer pair is replaced by its input admittance at 915 MHz, so that the
* compression and the products are the amplifier's own.
.control
set wr_singlescale
set wr_vecnames

* Mixer input admittance
ac lin 1 915meg 915meg
let ymix = -i(vmixref)
let gmix_now = real(ymix)
let cmix_now = imag(ymix)/(2*pi*915e6)
print gmix_now cmix_now
alterparam gmix = $&gmix_now
alterparam cmix = $&cmix_now
reset

echo "code tones dbm" > lin_runs.txt
foreach code 5 15
  alterparam code = $code
  foreach dbm -40 -36 -32 -28 -26 -24 -22 -20 -18 -16 -14
    let amplitude = sqrt(8*50*1e-3*10^($dbm/10))
    alterparam a1 = $&amplitude
    alterparam a2 = 0
    alterparam f1 = 915meg
    reset
    tran 20p 100n 0 20p
    let vout = v(rf_out)
    wrdata lin_c{$code}_t1_{$dbm}.txt vout
    echo "$code 1 $dbm" >> lin_runs.txt
    destroy all
  end
  foreach dbm -40 -34
    let amplitude = sqrt(8*50*1e-3*10^($dbm/10))
    alterparam a1 = $&amplitude
    alterparam a2 = $&amplitude
    alterparam f1 = 914meg
    reset
    tran 20p 1300n 0 20p
    let vout = v(rf_out)
    wrdata lin_c{$code}_t2_{$dbm}.txt vout
    echo "$code 2 $dbm" >> lin_runs.txt
    destroy all
  end
end
.endc
.end
