* Filter supply current
.include cells.inc
.include fixture.inc
.include nodeset.inc
.control
tran 0.2u 60u
meas tran isupply avg i(Vdd) from=40u to=60u
let idd_ma = -isupply*1000
print idd_ma
.endc
