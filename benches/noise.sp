* Filter output noise
.include cells.inc
.include fixture.inc
.include nodeset.inc

* Sparse, because KLU breaks .noise, with a shunt at every node to keep its fill-in down
.options rshunt=1e12

.control
op
* stop out of regulation
let servo_error = abs(v(xdut.xservo.x1)-v(xdut.xservo.x2))
if servo_error > 10m
  echo "ERROR: servo out of regulation at the operating point, replica X pair $&servo_error V apart, Va = $&v(xdut.va) V"
  quit 1
end

* differential output noise
noise v(outp,outn) Vinp dec 20 80 600k
setplot noise1
wrdata noise.dat onoise_spectrum
.endc
