* Filter recovery from an input overload
.include cells.inc
.include fixture.inc
.include nodeset.inc

* 400 mVpp tone, 1.2 Vpp until a peak at 225 us, so the release is a 0.4 V step
.param vpk=0.1 tburst=225u

* Shunt every node, because the burst release at ff stopped with a time step too small at the input.
.option rshunt=1e12
* KLU, because Sparse runs the extracted core's coupling capacitors five times slower
.options klu

.control
alterparam burst=0
reset
tran 0.2u 500u 0 0.2u
let vout = v(outp)-v(outn)
linearize vout
let quiet = vout
alterparam burst=0.2
reset
tran 0.2u 500u 0 0.2u
let vout = v(outp)-v(outn)
linearize vout
let bad = (abs(vout-tran2.quiet) gt 25m) & (time gt 225u)
let settle_us = (vecmax(bad*time)-225u)*1e6
print settle_us
.endc
