* tt
.temp warm
.param vdd=3.3
