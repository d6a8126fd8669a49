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

* Take the reference pins' currents too, into each pin
meas tran iref avg i(Vref) from=40u to=60u
meas tran icommon avg i(Vcm) from=40u to=60u
let ivref_ua = -iref*1e6
let ivcm_ua = -icommon*1e6
print ivref_ua ivcm_ua

* Drop across the analog supply switch
meas tran vsupply avg v(vdd) from=40u to=60u
meas tran vanalog avg v(xdut.vdda) from=40u to=60u
let switch_drop_mv = (vsupply-vanalog)*1000
print switch_drop_mv
.endc
