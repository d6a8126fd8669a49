Servo loop, operating point and start-up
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

* Break the Va loop at the OTA output
VI va vo dc 0 ac 1
II 0 vo dc 0 ac 0

* Break the k loop at its Va sense, a gate
VK vasense va dc 0 ac 0

* Load va and vb like the filter
XQ1 vcm vcm vcm vcm va vb 0 quad
XQ2 vcm vcm vcm vcm va vb 0 quad
XQ3 vcm vcm vcm vcm va vb 0 quad
XQ4 vcm vcm vcm vcm va vb 0 quad4

* Measure k on unit devices
VKA ka 0 {vcm+1m}
VKB kb 0 {vcm+1m}
XKA ka va vcm 0 sg13_hv_nmos w=1.8u l=6u
XKB kb vb vcm 0 sg13_hv_nmos w=1.8u l=6u

* Preset va for start-up
VPRE pre 0 dc 0
VSW sw 0 dc 0 pwl(0 1 1u 1 1.01u 0)
SPRE va pre sw 0 preset
.model preset sw vt=0.5 vh=0.1 ron=10 roff=1e12

.control
* Read the operating point
op
let ga = -i(vka)/1m
let gb = -i(vkb)/1m
let k = (ga + gb)/(gb - ga)
let g_us = 4*(gb - ga)*1e6
let va_v = v(va)
let vb_v = v(vb)
let vpn_v = v(xservo.p) - v(xservo.n)
let d_v = 1.6*v(vref) - v(vb)
let target_v = v(xservo.xvb.vt)
let va_ov_v = (k - 1)*(v(vb) - v(va))/2
let servo_idd_ua = -i(vdd)*1e6
let vsup = v(vdd)
set vsupply = "$&vsup"
set correction = "$&d_v"
print k g_us va_v vb_v d_v target_v va_ov_v vpn_v servo_idd_ua

* Inject voltage, then current, at the break
* The va decoupling sits past the break, so an inductor break would leave vo unloaded.
* The two injections combine into the loaded loop gain instead.
ac dec 20 10 100meg
let tv = -v(vo)/v(va)
set voltage_run = $curplot
alter @vi[acmag] = 0
alter @ii[acmag] = 1
ac dec 20 10 100meg
let is = -i(vi)
let ti = (1 - is)/is
let tv2 = {$voltage_run}.tv
let t = (tv2*ti - 1)/(tv2 + ti + 2)
let tmag = mag(t)
let tph = cph(t)*180/pi
meas ac ugf when tmag=1 fall=1
meas ac phase_ugf find tph at=ugf
let pm_deg = 180 + phase_ugf
let ugf_khz = ugf/1e3
let dc_gain_db = db(tmag[0])
print pm_deg ugf_khz dc_gain_db

* Inject at the k loop's Va sense, Va loop closed
alter @vi[acmag] = 0
alter @ii[acmag] = 0
alter @vk[acmag] = 1
ac dec 20 10 100meg
let tk = -v(va)/v(vasense)
let tkmag = mag(tk)
let tkph = cph(tk)*180/pi
let k_dc_gain_db = db(tkmag[0])
let k_peak_db = db(vecmax(tkmag))
print k_dc_gain_db k_peak_db

* A correction resting at its bound leaves the k loop open, with no crossover to measure.
if vecmax(tkmag) > 1
  meas ac kugf when tkmag=1 fall=1
  meas ac kphase_ugf find tkph at=kugf
  let k_pm_deg = 180 + kphase_ugf
  let k_ugf_khz = kugf/1e3
  print k_pm_deg k_ugf_khz
else
  echo "k loop open: loop gain peaks at $&k_peak_db dB with d = $correction V"
end
alter @vk[acmag] = 0

* Settle from va at vss, then at vdd
alter VSW dc = 1
tran 0.2u 300u
let vend = v(va)[length(v(va)) - 1]
let err = abs(v(va) - vend)
meas tran tlow when err=1m cross=last
let settle_low_us = (tlow - 1u)*1e6
set settle_low = "$&settle_low_us"
alter VPRE dc = $vsupply
tran 0.2u 300u
let vend = v(va)[length(v(va)) - 1]
let err = abs(v(va) - vend)
meas tran thigh when err=1m cross=last
let settle_high_us = (thigh - 1u)*1e6
let servo_settle_us = settle_high_us
if $settle_low > settle_high_us
  let servo_settle_us = $settle_low
end
echo "settle_low_us = $settle_low"
print settle_high_us servo_settle_us
.endc
.end
