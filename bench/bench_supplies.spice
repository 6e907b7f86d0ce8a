* ----------------------------------------------------------------------------
* bench_supplies.spice : supplies and reference sink
* ----------------------------------------------------------------------------

* Supply feeds
vsupply  vdda_src 0        {vdd}
lfeed    vdda_src vfeed    1n
rfeed    vfeed    vdda     0.2
vsupplyd vddd_src 0        {vddd}
lfeedd   vddd_src vfeedd   1n
rfeedd   vfeedd   vddd     0.2

* PTAT reference sink
* The sink has its own supply and stops near vss. The 1 Mohm stands for the
* bias block beside the pin, and the pin current read by viref must be
* 10 uA x T/300.15 K with it included. A replica pair reads the mirror gain g
* with its output held at the pin voltage, and the mirror is fed iwant (in A)
* times (2 - g), which leaves an error of (1 - g)^2. Keep the sources linear
* and clamped, because a product or quotient of node values overflows on a
* wild Newton step of the operating point. mm_ok=0 keeps the kit's mismatch
* out of these transistors.
vrefsup  refsup   0        {vdd}
bwant    iwant    0        v=10u*(temper+273.15)/300.15 - max(0, min(v(isink), vdd))/1meg
brep     refsup   nrep     i=min(max(v(iwant), 0), 20u)
xnrep    nrep     nrep     0 0 sg13_lv_nmos w=4u l=10u mm_ok=0
xnrepout drep     nrep     0 0 sg13_lv_nmos w=4u l=10u mm_ok=0
brepv    repout   0        v=max(0, min(v(isink), vdd))
vrep     repout   drep     0
bptat    refsup   nref     i=min(max(2*v(iwant) - i(vrep), 0), 25u)
xnref    nref     nref     0 0 sg13_lv_nmos w=4u l=10u mm_ok=0
xnsink   isink    nref     0 0 sg13_lv_nmos w=4u l=10u mm_ok=0
rleak    isink    0        1meg
viref    iref     isink    0

* Mixer supply
vmixsup  mixsup   0        {vdd}
