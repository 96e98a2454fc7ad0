* ss_cold
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param mismatch_factor=1
.option seed=1 method=gear
.temp -40
.param vdd=1.62
