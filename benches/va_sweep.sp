Servo equilibria with the loop broken at Va
.include ../circuits/servo.spice

* Feed supplies and references
VDD vdd 0 {vdd}
VREF vref 0 1.8
VBS bs 0 {vdd}
IB bs ib 10u

* Set trim code 1000
VT3 t3 0 {vdd}
VT2 t2 0 0
VT1 t1 0 0
VT0 t0 0 0

* Force va apart from the OTA output
XSERVO vref ib t0 t1 t2 t3 vo va vb vdd 0 servo
VVA va 0 {vcm}

.control
op
let vsup = v(vdd)
set vsupply = "$&vsup"

* Sweep va up from vss and count the sign changes of vo - va
dc vva 0 $vsupply 5m
let va_cross = 0
let d = v(vo) - v(va)
let sweep = v(va)
let found = 0
let i = 1
while i < length(d)
  if d[i]*d[i - 1] <= 0
    let found = found + 1
    let va_cross = sweep[i - 1] + (sweep[i] - sweep[i - 1])*d[i - 1]/(d[i - 1] - d[i])
  end
  let i = i + 1
end
echo "rising sweep: $&found crossings"
set found_up = "$&found"
set va_up = "$&va_cross"

* Sweep back down from vdd
* Each direction follows its own branch, so a second solution on either one counts.
dc vva $vsupply 0 -5m
let d = v(vo) - v(va)
let sweep = v(va)
let found = 0
let i = 1
while i < length(d)
  if d[i]*d[i - 1] <= 0
    let found = found + 1
    let va_cross = sweep[i - 1] + (sweep[i] - sweep[i - 1])*d[i - 1]/(d[i - 1] - d[i])
  end
  let i = i + 1
end
echo "falling sweep: $&found crossings"
let crossings = found
if $found_up > found
  let crossings = $found_up
end
let va_cross = $va_up
print crossings va_cross
.endc
.end
