* Filter AC response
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
ac dec 100 100 10meg

* gain against the differential input at the pins
let h = v(out)/(v(inp)-v(inn))
let hdb = db(h)
let ph = cph(h)
meas ac dc_gain_db find hdb at=100
meas ac f0 when ph=-1.5707963 cross=1
meas ac hf0 find hdb when ph=-1.5707963 cross=1
meas ac h1meg find hdb at=1meg
.endc
