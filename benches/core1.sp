* Core 1 unity-gain step at its filter load

.include ../circuits/quad.spice
.include ../circuits/quad4.spice

* supplies and references
vdd vdd 0 {vdd}
vcm vcm 0 {vcm}
vvb vb 0 2.88
vhold hold 0 {vcm}
ib vdd ib 10u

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
rsp stp inp 100
rsn stn inn 100

* core1 with Q1 fed back from its own outputs, Q4 at X, and Q2 and Q4 inputs on the outputs
Xcore inp inn bpp bpn x1 x2 zp zn bpp bpn vcm va vb ib vdd 0 core1
XQ4 vcm vcm x1 x2 va vb 0 quad4
XQ4O bpp bpn hold hold va vb 0 quad4
XQ2O bpp bpn hold hold va vb 0 quad
cbpp bpp 0 1p
cbpn bpn 0 1p

.control
set noaskquit
save bpp bpn

* A looser tolerance for the step keeps the run under a minute at ss.
option reltol=1e-3
tran 2n 2u 0 2n
let out = v(bpp) - v(bpn)
meas tran start find out at=0.49u
meas tran peak max out from=0.5u to=2u
meas tran final avg out from=1.7u to=2u
let overshoot_pct = 100*(peak - final)/(final - start)
let step_gain = (final - start)/0.02
print overshoot_pct step_gain
.endc
.end
