* Filter output offset
.include cells.inc
.include fixture.inc
.include nodeset.inc

* KLU, because Sparse runs the extracted core's coupling capacitors five times slower
.options klu rshunt=1e12

* power up from zero
.param start=0 refstart=0 tramp=10u

.control
* Read the output after a power-up transient, because the DC operating point alone can land elsewhere.
tran 0.5u 300u 0 0.5u
let servo_error = abs(v(xdut.xservo.x1)-v(xdut.xservo.x2))
meas tran verr avg servo_error from=250u to=300u
if verr > 10m
  echo "ERROR: servo out of regulation after power-up, replica X pair $&verr V apart"
  quit 1
end
let vout = v(outp)-v(outn)
meas tran vdiff avg vout from=250u to=300u
let offset_mv = vdiff*1000
print offset_mv
.endc
