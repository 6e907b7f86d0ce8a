* ----------------------------------------------------------------------------
* mixer_linear.spice : linear stand-in for the mixer pair's input
* ----------------------------------------------------------------------------

* A copy of the pair, driven by vmixref, gives the input admittance that
* the deck sets as gmix and cmix before its transient. The stand-in hangs
* on rf_mix through 100 pF, because rf_mix sits at vdda.
.param gmix = 1m cmix = 1p

xmixref  mixref   mixsup   0 mixer_pair
vmixref  mixref   0        dc {vdd} ac 1

cmixdc   rf_mix   mixlin   100p
rmixlin  mixlin   0        {1/gmix}
cmixlin  mixlin   0        {cmix}
