* run at fs_cold
.param vdd=0.06
.param seed_sigma=3n
.param horizon=0.6m tail=30u
.param horizon=0.005
