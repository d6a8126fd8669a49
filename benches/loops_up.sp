* Filter power-up for the loop breaks
.include cells.inc
.include fixture.inc

* KLU, because Sparse runs the extracted core's coupling capacitors five times slower
.options klu rshunt=1e12

* power up from zero
.param start=0 refstart=0 tramp=10u loop_step=0

.control
* Keep only the last microsecond, whose end seeds the loop deck's operating point.
set filetype=ascii
tran 0.5u 200u 199u 0.5u
write loops_up.raw
let servo_error = abs(v(xdut.xservo.x1)-v(xdut.xservo.x2))
let servo_end = servo_error[length(servo_error)-1]
if servo_end > 10m
  echo "ERROR: servo out of regulation after power-up, replica X pair $&servo_end V apart"
  quit 1
end
.endc
