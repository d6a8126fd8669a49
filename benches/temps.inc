* Filter f0 at the temperature ends, trim code held
* The ac deck at 27 C and 3.3 V ends with this block. The run keeps its mismatch across
* the temperature changes, and each end starts Newton from the state before it.
.control
echo "va_27 = $&op1.v(xdut.va)"

* cold end
option temp=-40
op
let servo_error = abs(v(xdut.xservo.x1)-v(xdut.xservo.x2))
if servo_error > 10m
  echo "ERROR: servo out of regulation at -40 C, replica X pair $&servo_error V apart, Va = $&v(xdut.va) V"
  quit 1
end
echo "va_cold = $&v(xdut.va)"
ac dec 100 30k 300k
let ph = cph((v(outp)-v(outn))/(v(inp)-v(inn)))
meas ac f0_cold when ph=-1.5707963 cross=1

* hot end
option temp=105
op
let servo_error = abs(v(xdut.xservo.x1)-v(xdut.xservo.x2))
if servo_error > 10m
  echo "ERROR: servo out of regulation at 105 C, replica X pair $&servo_error V apart, Va = $&v(xdut.va) V"
  quit 1
end
echo "va_hot = $&v(xdut.va)"
ac dec 100 30k 300k
let ph = cph((v(outp)-v(outn))/(v(inp)-v(inn)))
meas ac f0_hot when ph=-1.5707963 cross=1
.endc
