* ----------------------------------------------------------------------------
* bench_common.spice : supplies, reference sink and the next stage
* ----------------------------------------------------------------------------

* Supply feeds, 1 nH and 0.2 ohm each
vsupply  vdda_src 0        {vdd}
lfeed    vdda_src vfeed    1n
rfeed    vfeed    vdda     0.2
vsupplyd vddd_src 0        {vddd}
lfeedd   vddd_src vfeedd   1n
rfeedd   vfeedd   vddd     0.2

* PTAT reference sink on its own supply, stops near vss
* viref reads the whole pin current, the 1 Mohm included.
vrefsup  refsup   0        {vdd}
bptat    refsup   nref     i=10u*(temper+273.15)/300.15
xnref    nref     nref     0 0 sg13_lv_nmos w=4u l=10u
xnsink   isink    nref     0 0 sg13_lv_nmos w=4u l=10u
rleak    isink    0        1meg
viref    iref     isink    0

* Mixer input pair on its own supply
vmixsup  mixsup   0        {vdd}
xmix     rf_mix   mixsup   0 mixer_pair
