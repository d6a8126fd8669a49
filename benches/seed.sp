* Operating point that seeds the later decks of one bench run
.include cells.inc
.include fixture.inc
.include nodeset.inc
* every other node at tt, because a cold start took dynamic gmin stepping and 2,757 iterations
.include hints.inc

* KLU and a shunt at every node, as in the trim search
.options klu rshunt=1e12

.control
op
* every node voltage and branch current, one 'name = value' a line
print all > seed.txt
* stop out of regulation, so that no later deck starts from a wrong state
let servo_error = abs(v(xdut.xservo.x1)-v(xdut.xservo.x2))
if servo_error > 10m
  echo "ERROR: servo out of regulation at the operating point, replica X pair $&servo_error V apart, Va = $&v(xdut.va) V"
  quit 1
end
.endc
