* ss_cold
.param MC_MM_SWITCH=0
.param MC_PR_SWITCH=0
.param corner_factor=1
.include params_parameters_cap_high.spice
.temp -40
.param vdd=1.62
