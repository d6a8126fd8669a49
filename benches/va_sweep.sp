Servo equilibria with each loop broken in turn
.include ../circuits/servo.spice
.include ../circuits/pdctl.spice

* Feed supplies and references
VDD vdd 0 {vdd}
VCM vcm 0 {vcm}
VREF vref 0 1.8
VBS bs 0 {vdd}
IB bs ib 10u

* Set trim code 1000
VT3 t3 0 {vdd}
VT2 t2 0 0
VT1 t1 0 0
VT0 t0 0 0

* Power-down control, pd low: the servo runs from the switched supply and takes the limiter's levels
VPD pd 0 0
XPD pd ib vdda pdn en lim k2 vdd 0 pdctl

XSERVO vref ib t0 t1 t2 t3 vo va vasense vb vcm pdn en lim k2 vdda 0 servo

* Shunt every node, because with Va forced above 3 V and the correction at its top, ff sample 11
* failed every sweep point from 3.04 V up and fell back to a transient op at each.
.options rshunt=1e12

* Force va apart from the OTA output, the k loop sensing the forced va
* Resistors switch the breaks, because ngspice can alter them between sweeps.
VVA vaforce 0 {vcm}
RVA vaforce va 1m
RCLOSE vo va 1e12
VVS vsforce 0 {vcm}
RVS vsforce vasense 1e12
RSENSE va vasense 1m

.control
* Read the supply from its source, because a cold operating point first took 1,677 iterations at tt
let vsup = @vdd[dc]
set vsupply = "$&vsup"

* Sweep va up from vss and count the sign changes of vo - va
dc vva 0 $vsupply 10m
let d = v(vo) - v(va)
let last = length(d) - 1
let first = last - 1
let change = (d[1,$&last]*d[0,$&first] le 0)
let found = mean(change)*length(change)
let sweep = v(va)
let index = vecmax(change*vector(length(change)))
let next = index + 1
let va_top = sweep[$&index] + (sweep[$&next] - sweep[$&index])*d[$&index]/(d[$&index] - d[$&next])
echo "rising sweep: $&found crossings"
set found_up = "$&found"
set va_up = "$&va_top"

* Sweep back down from vdd
* Each direction follows its own branch, so a second solution on either one counts.
dc vva $vsupply 0 -10m
let d = v(vo) - v(va)
let last = length(d) - 1
let first = last - 1
let change = (d[1,$&last]*d[0,$&first] le 0)
let found = mean(change)*length(change)
echo "falling sweep: $&found crossings"
let crossings = found
if $found_up > found
  let crossings = $found_up
end
let va_cross = $va_up
print crossings va_cross
set va_found = "$&crossings"

* Close the Va loop and force the k loop's sense instead
alter rva = 1e12
alter rclose = 1m
alter rsense = 1e12
alter rvs = 1m

* Sweep the sense up and count the sign changes of va - vasense
dc vvs 0 $vsupply 10m
let d = v(va) - v(vasense)
let last = length(d) - 1
let first = last - 1
let change = (d[1,$&last]*d[0,$&first] le 0)
let found = mean(change)*length(change)
echo "k loop rising sweep: $&found crossings"
set found_up = "$&found"

* Sweep the sense back down
dc vvs $vsupply 0 -10m
let d = v(va) - v(vasense)
let last = length(d) - 1
let first = last - 1
let change = (d[1,$&last]*d[0,$&first] le 0)
let found = mean(change)*length(change)
echo "k loop falling sweep: $&found crossings"
let pair_crossings = found
if $found_up > found
  let pair_crossings = $found_up
end
print pair_crossings
.endc
.end
