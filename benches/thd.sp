* Filter 10 kHz distortion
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

* 400 mVpp differential
.param vpk=0.1

.control
tran 100n 250u 0 100n
wrdata thd.dat v(out)-v(vcm) v(inp)-v(inn)
.endc
