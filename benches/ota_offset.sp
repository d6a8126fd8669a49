* Servo OTA input offset as a unity-gain follower
.include ../circuits/ota.spice

* supply, bias and input
vdd vdd 0 {vdd}
ib vdd ib 10u
vin inp 0 1.19

XOTA inp out out ib vdd 0 ota

.control
op
let offset_mv = (v(out) - v(inp))*1e3
print offset_mv
.endc
