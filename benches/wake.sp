* Wake from power-down
.include cells.inc
.include fixture.inc

* supply, references and ibias up from the start
* wcase 0: the filter in power-down, pd falls at twake, after the fixture's ramp time, so that its PWL stays in time order
* wcase 1: pd low throughout, and the internal pd node preset high with Vb at vss (the state of finding K2), timed from 0
.param wcase=0 twake=20u
.param pdhi={1-wcase}
.ic v(xdut.pdn)={vdd} v(xdut.vb)=0

* Shunt every node, as in the start-up decks
.option rshunt=1e12
* KLU, because Sparse runs the extracted core's coupling capacitors five times slower
.options klu

* only the nodes the settling and regulation tests read
.save v(xdut.va) v(outp) v(outn) v(bpp) v(bpn) v(vcm) v(xdut.xservo.x1) v(xdut.xservo.x2) v(pd)

.control
foreach c 0 1
  alterparam wcase = $c
  reset
  tran 0.5u 320u 0 1u
  let t0 = (1-$c)*20u
  let vaf = v(xdut.va)[length(v(xdut.va))-1]
  let off = (abs(v(outp)-v(vcm)) gt 25m) | (abs(v(outn)-v(vcm)) gt 25m) | (abs(v(bpp)-v(vcm)) gt 25m) | (abs(v(bpn)-v(vcm)) gt 25m)
  let bad = (abs(v(xdut.va)-vaf) gt 2m) | off
  let settle_us = (vecmax(bad*time)-t0)*1e6
  print settle_us
  let servo = v(xdut.xservo.x1)-v(xdut.xservo.x2)
  let servo_x = abs(servo[length(servo)-1])
  echo "regulation: case $c, replica X pair $&servo_x V apart at the end"
  if servo_x gt 10m
    echo "Error: case $c is out of regulation at the end, replica X pair $&servo_x V apart against 10 mV"
  end
  destroy
end
.endc
