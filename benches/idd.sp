* Filter supply current
.include cells.inc
.include fixture.inc
.include nodeset.inc

* KLU, because Sparse runs the extracted core's coupling capacitors five times slower
.options klu rshunt=1e12

.control
tran 0.2u 60u
meas tran isupply avg i(Vdd) from=40u to=60u
let idd_ma = -isupply*1000
print idd_ma
.endc
