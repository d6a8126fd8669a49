* Filter AC response
.include cells.inc
.include fixture.inc
.include nodeset.inc

* KLU and a shunt at every node, as in the trim search
.options klu rshunt=1e12

.control
op
* stop out of regulation
let servo_error = abs(v(xdut.xservo.x1)-v(xdut.xservo.x2))
if servo_error > 10m
  echo "ERROR: servo out of regulation at the operating point, replica X pair $&servo_error V apart, Va = $&v(xdut.va) V"
  quit 1
end

* gain against the differential input at the pins
ac dec 100 100 10meg
let h = (v(outp)-v(outn))/(v(inp)-v(inn))
let hdb = db(h)
let ph = cph(h)
meas ac dc_gain_db find hdb at=100
meas ac f0 when ph=-1.5707963 cross=1
meas ac hf0 find hdb when ph=-1.5707963 cross=1
meas ac h1meg find hdb at=1meg

* write |H| in dB for the datasheet plots
wrdata response.dat hdb
.endc
