* DCVC unity-gain step and Z common-mode loop

.include ../circuits/dcvc.spice
.include ../circuits/quad.spice
.include ../circuits/quad4.spice

* supplies and references
vdd vdd 0 {vdd}
vcm vcm 0 {vcm}
vvb vb 0 2.88
vhold hold 0 {vcm}

* gate drive for the quads
* A quad with 0.2 V across it stands in for the servo, so Va makes a quad carry G = 47.1 uS at every corner.
vrp rp 0 {vcm+0.1}
vrn rn 0 {vcm-0.1}
vrx1 rx1 0 {vcm}
vrx2 rx2 0 {vcm}
XREP rp rn rx1 rx2 va vb 0 quad
bva vaset 0 v = 2.6 - 0.6*tanh(2e7*(i(vrx1) - i(vrx2) + 9.42u))
rva vaset va 1meg
cva va 0 1n

* Newton alone never converges on these decks, so they go straight to gmin stepping
.option noopiter itl1=30

* differential step through 100 ohm a leg
vstp stp 0 dc {vcm} pulse({vcm} {vcm+0.01} 0.5u 5n 5n 10u 20u)
vstn stn 0 dc {vcm} pulse({vcm} {vcm-0.01} 0.5u 5n 5n 10u 20u)
rsp1 stp s1p 100
rsn1 stn s1n 100
rsp2 stp s2p 100
rsn2 stn s2n 100

* DCVC1 as a unity-gain quad amplifier
ib1 vdd ib1 10u
XA1 a1x1 a1x2 a1zp a1zn a1op a1on vcm ib1 vdd 0 dcvc xs=2.4 os=1.25
XA1Q3 s1p s1n a1x1 a1x2 vb va 0 quad
XA1Q1 a1op a1on a1x1 a1x2 va vb 0 quad
XA1Q4 vcm vcm a1x1 a1x2 va vb 0 quad4
XA1Q4O a1op a1on hold hold va vb 0 quad4
XA1Q2O a1op a1on hold hold va vb 0 quad
ca1op a1op 0 1p
ca1on a1on 0 1p
ca1zp a1zp 0 1e-18
ca1zn a1zn 0 1e-18

* DCVC2 as a unity-gain quad amplifier
ib2 vdd ib2 10u
XA2 a2x1 a2x2 a2zp a2zn a2op a2on vcm ib2 vdd 0 dcvc
XA2Q2 s2p s2n a2x1 a2x2 vb va 0 quad
XA2Q1 a2op a2on a2x1 a2x2 va vb 0 quad
ca2op a2op 0 5p
ca2on a2on 0 5p
ca2zp a2zp 0 1e-18
ca2zn a2zn 0 1e-18

* Z drive for the common-mode loop gain
* The loop is broken at the Z nodes by holding them with sources at their own operating point.
* The quads on the outputs return to held nodes, so the differential loop through X stays open.
* Equal drive gives Y_cm, opposite drive Y_dm, and the loop gain is Y_cm/Y_dm - 1.
vb1p b1zp 0 dc {vcm} ac 1
vb1n b1zn 0 dc {vcm} ac 1
vb2p b2zp 0 dc {vcm} ac 1
vb2n b2zn 0 dc {vcm} ac 1
ib3 vdd ib3 10u
XB1 b1x1 b1x2 b1zp b1zn b1op b1on vcm ib3 vdd 0 dcvc xs=2.4 os=1.25
XB1Q1 vcm vcm b1x1 b1x2 va vb 0 quad
XB1Q3 vcm vcm b1x1 b1x2 va vb 0 quad
XB1Q4 vcm vcm b1x1 b1x2 va vb 0 quad4
XB1Q4O b1op b1on hold hold va vb 0 quad4
XB1Q2O b1op b1on hold hold va vb 0 quad
cb1op b1op 0 1p
cb1on b1on 0 1p
ib4 vdd ib4 10u
XB2 b2x1 b2x2 b2zp b2zn b2op b2on vcm ib4 vdd 0 dcvc
XB2Q2 vcm vcm b2x1 b2x2 va vb 0 quad
XB2Q1O b2op b2on hold hold va vb 0 quad
cb2op b2op 0 5p
cb2on b2on 0 5p

.control
set noaskquit
save a1op a1on a2op a2on a1zp a1zn a2zp a2zn i(vb1p) i(vb1n) i(vb2p) i(vb2n)

* unity-gain step
* A looser tolerance for the step alone keeps the bench under a minute at ss.
option reltol=1e-3
tran 2n 2u 0 2n
option reltol=1e-4
let out1 = v(a1op) - v(a1on)
let out2 = v(a2op) - v(a2on)
meas tran start1 find out1 at=0.49u
meas tran peak1 max out1 from=0.5u to=2u
meas tran final1 avg out1 from=1.7u to=2u
meas tran start2 find out2 at=0.49u
meas tran peak2 max out2 from=0.5u to=2u
meas tran final2 avg out2 from=1.7u to=2u
let dcvc1_overshoot_pct = 100*(peak1 - final1)/(final1 - start1)
let dcvc2_overshoot_pct = 100*(peak2 - final2)/(final2 - start2)
let dcvc1_step_gain = (final1 - start1)/0.02
let dcvc2_step_gain = (final2 - start2)/0.02
print dcvc1_overshoot_pct dcvc2_overshoot_pct dcvc1_step_gain dcvc2_step_gain
let overshoot_pct = dcvc1_overshoot_pct
print overshoot_pct
let overshoot_pct = dcvc2_overshoot_pct
print overshoot_pct

* Z held at the unity-gain operating point
let z1 = (a1zp[0] + a1zn[0])/2
let z2 = (a2zp[0] + a2zn[0])/2
alter vb1p dc = $&z1
alter vb1n dc = $&z1
alter vb2p dc = $&z2
alter vb2n dc = $&z2

* loop gain with the cell's own Z capacitance
ac dec 20 1k 100meg
let ycm1 = -i(vb1p)
let ycm2 = -i(vb2p)
alter vb1n acphase = 180
alter vb2n acphase = 180
ac dec 20 1k 100meg
let ydm1 = -i(vb1p)
let ydm2 = -i(vb2p)
let loop1 = ac1.ycm1/ydm1 - 1
let loop2 = ac1.ycm2/ydm2 - 1
let cpz1 = imag(ydm1[60])/(2*pi*frequency[60])
let cpz2 = imag(ydm2[60])/(2*pi*frequency[60])
let gain1 = db(loop1)
let gain2 = db(loop2)
let phase1 = 180/pi*cph(loop1)
let phase2 = 180/pi*cph(loop2)
meas ac cross1 when gain1=0 fall=1
meas ac cross2 when gain2=0 fall=1
meas ac lag1 find phase1 at=cross1
meas ac lag2 find phase2 at=cross2
let dcvc1_zcm_pm_own_deg = 180 + lag1
let dcvc2_zcm_pm_own_deg = 180 + lag2
let dcvc1_zcm_cross_own_khz = cross1/1e3
let dcvc2_zcm_cross_own_khz = cross2/1e3

* loop gain with the filter's 150 pF at each Z node
* C-hat adds to the node admittance seen at the break, so it is added to Y_dm here.
unlet cross1 cross2 lag1 lag2
let chat1 = 150p - cpz1
let chat2 = 150p - cpz2
let loop1 = (ac1.ycm1 - ydm1)/(ydm1 + j(2*pi*frequency*chat1))
let loop2 = (ac1.ycm2 - ydm2)/(ydm2 + j(2*pi*frequency*chat2))
let gain1 = db(loop1)
let gain2 = db(loop2)
let phase1 = 180/pi*cph(loop1)
let phase2 = 180/pi*cph(loop2)
meas ac cross1 when gain1=0 fall=1
meas ac cross2 when gain2=0 fall=1
meas ac lag1 find phase1 at=cross1
meas ac lag2 find phase2 at=cross2
let dcvc1_zcm_pm_150p_deg = 180 + lag1
let dcvc2_zcm_pm_150p_deg = 180 + lag2
let dcvc1_zcm_cross_150p_khz = cross1/1e3
let dcvc2_zcm_cross_150p_khz = cross2/1e3
print dcvc1_zcm_pm_own_deg dcvc1_zcm_cross_own_khz dcvc1_zcm_pm_150p_deg dcvc1_zcm_cross_150p_khz
print dcvc2_zcm_pm_own_deg dcvc2_zcm_cross_own_khz dcvc2_zcm_pm_150p_deg dcvc2_zcm_cross_150p_khz
let zcm_pm_deg = (dcvc1_zcm_pm_own_deg lt dcvc1_zcm_pm_150p_deg)*dcvc1_zcm_pm_own_deg + (dcvc1_zcm_pm_own_deg ge dcvc1_zcm_pm_150p_deg)*dcvc1_zcm_pm_150p_deg
print zcm_pm_deg
let zcm_pm_deg = (dcvc2_zcm_pm_own_deg lt dcvc2_zcm_pm_150p_deg)*dcvc2_zcm_pm_own_deg + (dcvc2_zcm_pm_own_deg ge dcvc2_zcm_pm_150p_deg)*dcvc2_zcm_pm_150p_deg
print zcm_pm_deg

.endc
.end
