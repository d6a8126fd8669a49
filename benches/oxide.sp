* Gate oxide voltage in operation and with vref absent
.include cells.inc
.include fixture.inc

* KLU, because Sparse runs the extracted core's coupling capacitors five times slower
.options klu rshunt=1e12

* supply ramp from zero, vref from 3 ms on, as in the vref_late bench
.param start=0 refstart=0 tramp=10u tref=3m

.control
* Keep only points 50 us apart from 2.9 ms on, because every node of the extracted core at every step would fill gigabytes.
option interp
tran 50u 3.4m 2.9m 2u

* Check that the servo regulates at the end
let last = length(time)-1
let servo_x = abs(v(xdut.xservo.x1)[last]-v(xdut.xservo.x2)[last])
echo "servo: replica X pair $&servo_x V apart at the end"
if servo_x > 10m
  echo "Error: the servo is out of regulation at the end, replica X pair $&servo_x V apart against 10 mV"
end

* Write the flat netlist and the node voltages for tools/oxide.tcl
* ngspice warns of every model card too long for the listing and cuts it, while the device cards keep their nodes and model.
listing expand > oxide.lis
set filetype=ascii
write oxide.raw
.endc
