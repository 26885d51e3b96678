* tt
.param corner_factor=1
.temp 27
.param vdd=1.8
