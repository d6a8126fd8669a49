* Filter start-up with vref 3 ms late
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

* supply ramp from zero, vref from 3 ms on
.param start=0 refstart=0 tramp=10u tref=3m

.control
tran 1u 3.4m 0 2u
let vaf = v(xdut.va)[length(v(xdut.va))-1]
let bad = (abs(v(xdut.va)-vaf) gt 2m) | (abs(v(out)-v(vcm)) gt 25m)
let settle_us = (vecmax(bad*time)-3m)*1e6
print settle_us
.endc
