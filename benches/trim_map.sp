* Filter f0 at every trim code on the DCVC model
.include cells.inc
.include fixture.inc
.include nodeset.inc

.control
set noaskquit
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam code = $code
  reset

  * check the servo
  op
  let servo_error = abs(v(xdut.xservo.x1)-v(xdut.xservo.x2))
  if servo_error > 10m
    echo "trim_map failed at code $code: servo out of regulation, replica X pair $&servo_error V apart, Va = $&v(xdut.va) V"
  else

    * find the -90 degree crossing
    ac dec 100 30k 300k
    let ph = cph((v(outp)-v(outn))/(v(inp)-v(inn)))
    let f0 = 0
    * Skip the measure when the phase never reaches -90 degrees, because its error would stop the other codes.
    if vecmax(ph) > -1.5707963 & vecmin(ph) < -1.5707963
      meas ac f0 when ph=-1.5707963 cross=1
    end
    if f0 > 0
      echo "f0_code_$code = $&f0"
    else
      echo "trim_map failed at code $code: no -90 degree crossing from 30 to 300 kHz"
    end
  end
end
.endc
