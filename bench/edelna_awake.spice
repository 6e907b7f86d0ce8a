* ----------------------------------------------------------------------------
* edelna_awake.spice : edelna_amp awake at a fixed code, with pads
* ----------------------------------------------------------------------------

* Pads
cpadin  rf_in  0 0.1p
cpadout rf_out 0 0.1p

* Logic levels, awake at the selected code
vpd     pd  0 0
vfc     fc  0 0
vall    all 0 0
vc0     c0  0 {vdd*(code-2*floor(code/2))}
vc1     c1  0 {vdd*(floor(code/2)-2*floor(code/4))}
vc2     c2  0 {vdd*(floor(code/4)-2*floor(code/8))}
vc3     c3  0 {vdd*floor(code/8)}

xamp    rf_in rf_out rf_mix iref pd fc all c0 c1 c2 c3 vdda 0 edelna_amp
