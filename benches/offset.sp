* Filter output offset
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
* read the output after a settled transient, because a failed operating point falls back to an unsettled one
tran 0.5u 150u 0 0.5u
meas tran vout avg v(out) from=100u to=150u
meas tran vref_cm avg v(vcm) from=100u to=150u
let offset_mv = (vout-vref_cm)*1000
print offset_mv
.endc
