* Generated: copied by make model-card from the model bench run
* signoff sim signoff/edelna.toml model --corner tt on commit 0ce0745
* edelna_card.spice, written by measure/model_bench.py at corner tt
* from transistor runs at codes 0 5 8 15 (S-parameters, noise) and 5 15 (one tone), and the two-tone intercepts at codes 0 5 15 with a linear mixer load
.model edelna_card edelna
+ rin          = 46.357961
+ rin_slope    = 2.25438603
+ rin_curve    = -0.00685534655
+ lin          = 2.44320602e-08
+ lin_slope    = -1.39809097e-10
+ lin_curve    = -5.88900763e-12
+ cin          = 1.24505094e-12
+ cin_slope    = 4.20654277e-17
+ cin_curve    = -6.48141455e-17
+ gm           = 0.0204368853
+ gm_slope     = 0.00189105269
+ gm_curve     = -1.85640967e-05
+ gtank        = 0.00119655174
+ gtank_slope  = 1.44709064e-06
+ gtank_curve  = 0
+ gshunt       = 0.00105369024
+ ltank        = 1.61365375e-08
+ ctank        = 6.60900807e-13
+ ctap         = 1.43511202e-12
+ cout         = 2.84802264e-12
+ rn           = 22.7823601
+ rn_slope     = -1.5148559
+ rn_curve     = 0.100361853
+ vsat         = 0.149878629
+ vsat_slope   = 0.00642985185
+ vsat_curve   = -0.000594329182
+ vlim         = 1.20995187
+ glim         = 0.0956188158
+ softness     = 0.05
