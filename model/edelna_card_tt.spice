* Generated: copied by make model-card from the model bench run
* signoff sim signoff/edelna.toml model --corner tt on commit 69f63e3
* edelna_card.spice, written by measure/model_bench.py at corner tt
* from transistor runs at codes 0 5 8 15 (S-parameters, noise) and 5 15 (one tone), and the two-tone intercept at code 5 with a linear mixer load
.model edelna_card edelna
+ rin          = 50.9008195
+ rin_slope    = 2.18365239
+ rin_curve    = -0.00326620293
+ lin          = 2.62996885e-08
+ lin_slope    = -1.58856298e-10
+ lin_curve    = -6.46780361e-12
+ cin          = 1.14966446e-12
+ cin_slope    = 1.94157402e-18
+ cin_curve    = -8.69725966e-17
+ gm           = 0.0216850639
+ gm_slope     = 0.00197174097
+ gm_curve     = -2.27693521e-05
+ gtank        = 0.00119778526
+ gtank_slope  = 1.65181664e-06
+ gtank_curve  = 0
+ gshunt       = 0.00105221115
+ ltank        = 1.61583307e-08
+ ctank        = 6.59525405e-13
+ ctap         = 1.43444602e-12
+ cout         = 2.85034366e-12
+ rn           = 21.8554017
+ rn_slope     = -1.31898938
+ rn_curve     = 0.0882383101
+ vsat         = 0.118507627
+ vsat_slope   = -0.00224197693
+ vsat_curve   = 0
+ vlim         = 9.98263309
+ glim         = 0.000100022639
+ softness     = 0.05
