* DCVC block bench at its own filter loads

.include ../circuits/dcvc.spice
.include ../circuits/quad.spice
.include ../circuits/quad4.spice

* supplies and references
vdd vdd 0 {vdd}
vcm vcm 0 {vcm}
vvb vb 0 2.88
vhold hold 0 {vcm}

* gate drive for the quads
* A replica quad and an ideal controlled source stand in for the servo, so Va makes a quad carry G = 25.1 uS at 0.4 V at every corner.
vrp rp 0 {vcm+0.2}
vrn rn 0 {vcm-0.2}
vrx1 rx1 0 {vcm}
vrx2 rx2 0 {vcm}
XREP rp rn rx1 rx2 va vb 0 quad
bva vaset 0 v = 2.6 - 0.6*tanh(2e7*(i(vrx1) - i(vrx2) + 10.04u))
rva vaset va 1meg
cva va 0 1n

* DCVC1 for small-signal figures
ib1 vdd ib1 10u
XD1 a1x1 a1x2 a1z a1o vcm ib1 vdd 0 dcvc xs=2.4 rl=40u
XD1Q1 vcm vcm a1x1 a1x2 va vb 0 quad
XD1Q3 vcm vcm a1x1 a1x2 va vb 0 quad
XD1Q4 vcm vcm a1x1 a1x2 va vb 0 quad4
XD1P4 a1o vcm hold hold va vb 0 quad4
XD1P2 a1o vcm hold hold va vb 0 quad
cd1o a1o 0 1p
vz1 a1z 0 dc {vcm} ac 0
ix11 0 a1x1 dc 0 ac 1 sin(0 59u 100k)
ix12 0 a1x2 dc 0 ac 1 180 sin(0 51u 100k)
io1 0 a1o dc 0 ac 0

* DCVC2 for small-signal figures
ib2 vdd ib2 10u
XD2 a2x1 a2x2 a2z a2o vcm ib2 vdd 0 dcvc
XD2Q2 vcm vcm a2x1 a2x2 va vb 0 quad
XD2P1 a2o vcm hold hold va vb 0 quad
cd2o a2o 0 5p
vz2 a2z 0 dc {vcm} ac 0
ix21 0 a2x1 dc 0 ac 1 sin(0 32u 100k)
ix22 0 a2x2 dc 0 ac 1 180 sin(0 24u 100k)
io2 0 a2o dc 0 ac 0

* step source
vstep step 0 dc {vcm} pulse({vcm} {vcm+0.02} 1u 5n 5n 10u 20u)
rs1 step s1 100
rs2 step s2 100

* DCVC1 as a unity-gain quad amplifier
ib3 vdd ib3 10u
XA1 b1x1 b1x2 b1z b1o vcm ib3 vdd 0 dcvc xs=2.4 rl=40u
XA1IN s1 vcm b1x1 b1x2 vb va 0 quad
XA1FB b1o vcm b1x1 b1x2 va vb 0 quad
XA1Q4 vcm vcm b1x1 b1x2 va vb 0 quad4
XA1P4 b1o vcm hold hold va vb 0 quad4
ca1o b1o 0 1p

* DCVC2 as a unity-gain quad amplifier
ib4 vdd ib4 10u
XA2 b2x1 b2x2 b2z b2o vcm ib4 vdd 0 dcvc
XA2IN s2 vcm b2x1 b2x2 vb va 0 quad
XA2FB b2o vcm b2x1 b2x2 va vb 0 quad
ca2o b2o 0 5p

.control
set noaskquit
op
print v(va)

* differential current gain
ac dec 10 10 1g
let dcvc1_alpha = real(i(vz1)[0])/2
let dcvc2_alpha = real(i(vz2)[0])/2
let gain1 = mag(i(vz1))/2
let gain2 = mag(i(vz2))/2
let edge1 = gain1[0]/sqrt(2)
let edge2 = gain2[0]/sqrt(2)
meas ac pole1 when gain1=$&edge1 fall=1
meas ac pole2 when gain2=$&edge2 fall=1
let dcvc1_p_i = pole1/1e6
let dcvc2_p_i = pole2/1e6
print dcvc1_alpha dcvc1_p_i dcvc2_alpha dcvc2_p_i

* common-mode current into both X
alter @ix12[acphase]=0
alter @ix22[acphase]=0
ac dec 10 10 1g
let dcvc1_alpha_cm = mag(i(vz1)[0])
let dcvc2_alpha_cm = mag(i(vz2)[0])
let dcvc1_alpha_cm_100k = mag(i(vz1)[40])
let dcvc2_alpha_cm_100k = mag(i(vz2)[40])
print dcvc1_alpha_cm dcvc1_alpha_cm_100k dcvc2_alpha_cm dcvc2_alpha_cm_100k

* X impedance to 1 MHz
alter @ix12[acmag]=0
alter @ix22[acmag]=0
ac dec 10 10 1g
let zmag1 = mag(v(a1x1))
let zmag2 = mag(v(a2x1))
meas ac dcvc1_zx max zmag1 from=10 to=1e6
meas ac dcvc2_zx max zmag2 from=10 to=1e6
let zx1_dc = zmag1[20]
let zx2_dc = zmag2[20]
print zx1_dc zx2_dc

* buffer from an AC source on Z
alter @ix11[acmag]=0
alter @ix21[acmag]=0
alter @vz1[acmag]=1
alter @vz2[acmag]=1
ac dec 10 10 1g
let dcvc1_beta = real(v(a1o)[0])
let dcvc2_beta = real(v(a2o)[0])
let dcvc1_beta_100k = mag(v(a1o)[40])
let dcvc2_beta_100k = mag(v(a2o)[40])
let buffer1 = mag(v(a1o))
let buffer2 = mag(v(a2o))
let edge1 = buffer1[0]/sqrt(2)
let edge2 = buffer2[0]/sqrt(2)
meas ac pole1 when buffer1=$&edge1 fall=last
meas ac pole2 when buffer2=$&edge2 fall=last
let dcvc1_p_v = pole1/1e6
let dcvc2_p_v = pole2/1e6
let dcvc1_cpz = -imag(i(vz1)[50])/(2*pi*1e6)*1e12
let dcvc2_cpz = -imag(i(vz2)[50])/(2*pi*1e6)*1e12
let dcvc1_rz = -1/real(i(vz1)[0])/1e6
let dcvc2_rz = -1/real(i(vz2)[0])/1e6
print dcvc1_beta dcvc1_beta_100k dcvc1_p_v dcvc1_cpz dcvc1_rz dcvc2_beta dcvc2_beta_100k dcvc2_p_v dcvc2_cpz dcvc2_rz

* output resistance
alter @vz1[acmag]=0
alter @vz2[acmag]=0
alter @io1[acmag]=1
alter @io2[acmag]=1
ac dec 10 10 1g
let dcvc1_rout = mag(v(a1o)[30])
let dcvc2_rout = mag(v(a2o)[30])
print dcvc1_rout dcvc2_rout

* unity-gain amplifier step
tran 1n 3u 0 1n
meas tran start1 find v(b1o) at=0.99u
meas tran peak1 max v(b1o) from=1u to=3u
meas tran final1 avg v(b1o) from=2.7u to=3u
meas tran start2 find v(b2o) at=0.99u
meas tran peak2 max v(b2o) from=1u to=3u
meas tran final2 avg v(b2o) from=2.7u to=3u
let overshoot_pct = 100*(peak1 - final1)/(final1 - start1)
print overshoot_pct
let overshoot_pct = 100*(peak2 - final2)/(final2 - start2)
print overshoot_pct
let dcvc1_step_gain = (final1 - start1)/0.02
let dcvc2_step_gain = (final2 - start2)/0.02
print dcvc1_step_gain dcvc2_step_gain

* harmonics of IZ over the last period
* The tone is 55 uA (DCVC1) or 28 uA (DCVC2) common mode into each X with 8 uA differential.
tran 10n 13u 0 10n
linearize i(vz1) i(vz2)
let window = time[300,1299]
let phase = 2*pi*1e5*window
let tone1 = i(vz1)[300,1299] - mean(i(vz1)[300,1299])
let tone2 = i(vz2)[300,1299] - mean(i(vz2)[300,1299])
let fund1 = sqrt(mean(tone1*cos(phase))^2 + mean(tone1*sin(phase))^2)
let fund2 = sqrt(mean(tone2*cos(phase))^2 + mean(tone2*sin(phase))^2)
let rest1 = 0
let rest2 = 0
let order = 2
repeat 4
  let rest1 = rest1 + mean(tone1*cos(order*phase))^2 + mean(tone1*sin(order*phase))^2
  let rest2 = rest2 + mean(tone2*cos(order*phase))^2 + mean(tone2*sin(order*phase))^2
  let order = order + 1
end
let dcvc1_thd_dbc = 20*log10(sqrt(rest1)/fund1)
let dcvc2_thd_dbc = 20*log10(sqrt(rest2)/fund2)
let dcvc1_iz_peak = 2*fund1
let dcvc2_iz_peak = 2*fund2
print dcvc1_thd_dbc dcvc2_thd_dbc dcvc1_iz_peak dcvc2_iz_peak

.endc
.end
