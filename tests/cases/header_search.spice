* tt sample 4
.option seed=4 method=gear reltol=1e-4 itl1=500
.temp 27
.param vdd=3.3
.param vcm=1.2
