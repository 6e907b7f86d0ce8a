* ----------------------------------------------------------------------------
* edelna_amp.spice : Edelna analog top, leaf cells and coils
* ----------------------------------------------------------------------------

.subckt edelna_amp rf_in rf_out rf_mix iref pd fc charge_all c0 c1 c2 c3 vdda vss

* Input match and degeneration
xlb     rf_in  rfb    inductor ind=24n   q=15
xle     emit   vss    inductor ind=2.8n  q=10

* Tuned load
xlload  vdda   rf_mix inductor ind=17n   q=10

* Core and bias
xcore   rfb vbias emit rf_mix rf_out idac qb c3 vdda vss         lna_core
xmirror idac qb vbias pd fc vdda vss                             bias_mirror
xdac    iref idac pd charge_all c0 c1 c2 c3 vdda vss             bias_dac

.ends edelna_amp
