* Filter recovery from an input overload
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

* 400 mVpp tone, 1.2 Vpp until a peak at 225 us, so the release is a 0.4 V step
.param vpk=0.1 tburst=225u

.control
alterparam burst=0
reset
tran 0.2u 500u 0 0.2u
linearize v(out)
let quiet = v(out)
alterparam burst=0.2
reset
tran 0.2u 500u 0 0.2u
linearize v(out)
let bad = (abs(v(out)-tran2.quiet) gt 25m) & (time gt 225u)
let settle_us = (vecmax(bad*time)-225u)*1e6
print settle_us
.endc
