* tt
.param vdd=3.3
.param vcm=1.2
