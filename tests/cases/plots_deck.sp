* run at ss, 1.08 v, -40 c

.temp -40
.param vdd=1.08

.end
