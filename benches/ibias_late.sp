* Filter start-up with ibias 3 ms late
.include cells.inc
.include fixture.inc

* KLU, because Sparse runs the extracted core's coupling capacitors five times slower
.options klu rshunt=1e12

* Integrate by backward Euler, because the second-order gear method stopped with a time
* step too small 53 us after ibias arrived at ss, and 42 us after at ff once the trim
* limiter and the replica clamp were in
.options maxord=1

* supply and vref ramp from zero, ibias from 3 ms on
.param start=0 refstart=0 biasstart=0 tramp=10u tbias=3m

* only the nodes the settling and regulation tests read
.save v(xdut.va) v(outp) v(outn) v(bpp) v(bpn) v(vcm) v(xdut.xservo.x1) v(xdut.xservo.x2)

.control
* Hold the step to 1 us, because at ss the run stopped with a time step too small at the ibias pin 53 us after ibias arrived.
tran 1u 3.4m 0 1u
let vaf = v(xdut.va)[length(v(xdut.va))-1]
let off = (abs(v(outp)-v(vcm)) gt 25m) | (abs(v(outn)-v(vcm)) gt 25m) | (abs(v(bpp)-v(vcm)) gt 25m) | (abs(v(bpn)-v(vcm)) gt 25m)
let bad = (abs(v(xdut.va)-vaf) gt 2m) | off
let settle_us = (vecmax(bad*time)-3m)*1e6
print settle_us

* Fail the run unless the servo regulates at the end
let servo = v(xdut.xservo.x1)-v(xdut.xservo.x2)
let servo_x = abs(servo[length(servo)-1])
echo "regulation: replica X pair $&servo_x V apart at the end"
if servo_x gt 10m
  echo "Error: out of regulation at the end, replica X pair $&servo_x V apart against 10 mV"
end
.endc
