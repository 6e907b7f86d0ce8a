* Generated: copied by make model-card from the model bench run
* signoff sim signoff/edelna.toml model --corner tt on commit 6509cdc, with local changes to bench/edelna_seq_tb.sv and signoff/pending only
* edelna_card.spice, written by measure/model_bench.py at corner tt
* from transistor runs at codes 0 5 8 15 (S-parameters, noise) and 5 15 (one tone), and the two-tone intercept at code 5 with a linear mixer load
.model edelna_card edelna
+ rin          = 51.0886475
+ rin_slope    = 2.19507042
+ rin_curve    = -0.00330197484
+ lin          = 2.63030748e-08
+ lin_slope    = -1.57336205e-10
+ lin_curve    = -6.47523265e-12
+ cin          = 1.14779987e-12
+ cin_slope    = -7.5806019e-17
+ cin_curve    = -8.74732707e-17
+ gm           = 0.0218853133
+ gm_slope     = 0.00198532524
+ gm_curve     = -2.31960437e-05
+ gtank        = 0.00120407753
+ gtank_slope  = 1.65380657e-06
+ gtank_curve  = 0
+ gshunt       = 0.00102135897
+ ltank        = 1.58367919e-08
+ ctank        = 6.79326007e-13
+ ctap         = 1.4490853e-12
+ cout         = 2.84128546e-12
+ rn           = 21.8839814
+ rn_slope     = -1.31074547
+ rn_curve     = 0.0877127394
+ vsat         = 0.116854386
+ vsat_slope   = -0.00197732293
+ vsat_curve   = 0
+ vlim         = 1.17268312
+ glim         = 0.0134642651
+ softness     = 0.05
