* ----------------------------------------------------------------------------
* edelna_bench.spice : supplies, bias levels and loads around edelna_amp
* ----------------------------------------------------------------------------

* Supply feed
vsupply vdda_src 0        {vdd}
lfeed   vdda_src vfeed    1n
rfeed   vfeed    vdda     0.2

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

* PTAT reference sink on its own supply, stops near vss
vrefsup refsup 0    {vdd}
bptat   refsup nref i=10u*(temper+273.15)/300.15
xnref   nref  nref  0 0 sg13_lv_nmos w=4u l=10u
xnsink  iref  nref  0 0 sg13_lv_nmos w=4u l=10u
rleak   iref  0     1meg

* Amplifier and next stage, the mixer pair on its own supply
vmixsup mixsup 0    {vdd}
xamp    rf_in rf_out rf_mix iref pd fc all c0 c1 c2 c3 vdda 0 edelna_amp
xmix    rf_mix mixsup 0 mixer_pair
