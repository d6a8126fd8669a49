* tt at 3.0 V
.temp 27
.param vdd=3.0
.param vcm=1.2
