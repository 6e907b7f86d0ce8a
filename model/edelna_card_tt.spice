* Generated: copied by make model-card from the model bench run
* signoff sim signoff/edelna.toml model --corner tt on commit 452295e, with local changes to doc/ only
* edelna_card.spice, written by measure/model_bench.py at corner tt
* from transistor runs at codes 0 5 8 15 (S-parameters, noise) and 5 15 (one tone)
.model edelna_card edelna
+ rin          = 51.0886475
+ rin_slope    = 2.19507042
+ rin_curve    = -0.0033019735
+ lin          = 2.63030752e-08
+ lin_slope    = -1.57336181e-10
+ lin_curve    = -6.47523955e-12
+ cin          = 1.14779985e-12
+ cin_slope    = -7.58071638e-17
+ cin_curve    = -8.74729418e-17
+ gm           = 0.0218853129
+ gm_slope     = 0.0019853252
+ gm_curve     = -2.31960353e-05
+ gtank        = 0.00120407753
+ gtank_slope  = 1.65380657e-06
+ gtank_curve  = 0
+ gshunt       = 0.00102135897
+ ltank        = 1.58367919e-08
+ ctank        = 6.79326007e-13
+ ctap         = 1.4490853e-12
+ cout         = 2.84128546e-12
+ rn           = 21.8839814
+ rn_slope     = -1.3107455
+ rn_curve     = 0.0877127425
+ vsat         = 0.251512615
+ vsat_slope   = -0.00934382534
+ vsat_curve   = 0
+ vlim         = 0.61827035
+ glim         = 0.00328728413
+ softness     = 0.05
