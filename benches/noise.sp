* Filter output noise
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
noise v(out) Vinp dec 20 80 600k
setplot noise1
wrdata noise.dat onoise_spectrum
.endc
