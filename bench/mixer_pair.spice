* ----------------------------------------------------------------------------
* mixer_pair.spice : mixer input pair that loads rf_mix
* ----------------------------------------------------------------------------

.subckt mixer_pair rf_mix vdda vss

* Input coupling, the other base held at RF
xcin    rf_mix inp    cap_cmim w=30u l=30u
xcref   inn    vss    cap_cmim w=30u l=30u

* Base bias, 1.1 V at 1.35 V supply
xrtop   vdda   vbm    vss rppd w=0.5u l=9.2u
xrbot   vbm    vss    vss rppd w=0.5u l=37u
xcbm    vbm    vss    cap_cmim w=30u l=30u
xrbp    vbm    inp    vss rppd w=0.5u l=19.2u
xrbn    vbm    inn    vss rppd w=0.5u l=19.2u

* Pair and collector loads
* The bench's transistors run without self-heating (selft=0). At 1.65 V
* each dissipates about 0.1 mW or less, under 0.3 K with the card's
* thermal resistance, and with self-heating on the time step collapsed in
* xqp where a large input overdrives the pair (design notes, entry 63).
xqp     colp   inp    tail vss npn13G2 Nx=4 selft=0
xqn     coln   inn    tail vss npn13G2 Nx=4 selft=0
xrcp    vdda   colp   vss rppd w=0.5u l=3.7u
xrcn    vdda   coln   vss rppd w=0.5u l=3.7u

* Tail, 130 uA from a 1:2 npn mirror
xrdiode vdda   vdio   vss rppd w=0.5u l=19.2u
xqdio   vdio   vdio   vss  vss npn13G2 Nx=4 selft=0
xqtail  tail   vdio   vss  vss npn13G2 Nx=8 selft=0

.ends mixer_pair
