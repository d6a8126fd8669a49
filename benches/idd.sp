* Filter supply current
.include ../circuits/dcvc.spice
.include ../circuits/quad.spice
.include ../circuits/quad4.spice
.include ../circuits/replica.spice
.include ../circuits/ota.spice
.include ../circuits/refbuf.spice
.include ../circuits/vb_gen.spice
.include ../circuits/trim_dac.spice
.include ../circuits/bias.spice
.include ../circuits/core1.spice
.include ../circuits/servo.spice
.include ../circuits/redtow.spice
.include fixture.inc
.include nodeset.inc

.control
tran 0.2u 60u
meas tran isupply avg i(Vdd) from=40u to=60u
let idd_ma = -isupply*1000
print idd_ma
.endc
