* bench environment parameters
.param mc=8 bc=3
.param lg=11.2n ls=2.0n lbond=1.0n ld=10n
.param rg_finger=0.446
