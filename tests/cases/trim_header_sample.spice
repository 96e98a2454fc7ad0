* tt sample 7
.param MC_MM_SWITCH=1
.param MC_PR_SWITCH=0
.param mismatch_factor=1
.option seed=7 method=gear
.temp 27
.param vdd=1.8
