* Filter response for the model comparison
.include cells.inc
.include fixture.inc
.include nodeset.inc

.control
op
* stop out of regulation
let servo_error = abs(v(xdut.xservo.x1)-v(xdut.xservo.x2))
if servo_error > 10m
  echo "ERROR: servo out of regulation at the operating point, replica X pair $&servo_error V apart, Va = $&v(xdut.va) V"
  quit 1
end
set filetype=ascii
write op.raw

* differential gain from 100 Hz to 300 kHz
ac dec 50 100 300k
let h_db = db((v(outp)-v(outn))/(v(inp)-v(inn)))
wrdata biquad.dat h_db
.endc
