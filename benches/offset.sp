* Filter output offset
.include cells.inc
.include fixture.inc
.include nodeset.inc
.include hints.inc

* KLU, because Sparse runs the extracted core's coupling capacitors five times slower
.options klu rshunt=1e12

.control
op
let servo_error = abs(v(xdut.xservo.x1)-v(xdut.xservo.x2))
if servo_error > 10m
  echo "ERROR: servo out of regulation at the operating point, replica X pair $&servo_error V apart"
  quit 1
end
let offset_mv = (v(outp)-v(outn))*1000
print offset_mv

* Hold the point for 20 us and stop if the output moves by 0.1 mV, because an operating point
* reached through ngspice's transient fallback once left DCVC nodes unsettled.
tran 0.5u 20u
let moved = abs((v(outp)-v(outn))*1000 - op1.offset_mv)
let drift_mv = vecmax(moved)
echo "held 20 us: the output moved $&drift_mv mV"
if drift_mv > 0.1
  echo "ERROR: the operating point is not settled, the output moved $&drift_mv mV in 20 us"
  quit 1
end
.endc
