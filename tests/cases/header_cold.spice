* ff temp=-40
.option seed=3 method=gear reltol=1e-4 itl1=500
.temp -40
.param vdd=3.6
.param vcm=1.2
