* Filter core, first integrator
.subckt core1 inp inn v2 x1 x2 z o vcm va vb ib vdd vss

* input quad, +G3
Xq3 inp inn x1 x2 vb va vss quad ; G3 = G1 by the same six-unit quad, for unity DC gain

* lowpass feedback quad, -G1
Xq1 v2 vcm x1 x2 va vb vss quad ; G1, six units a position set omega0 C

* first DCVC, sized for the X load of Q1, Q3 and Q4
Xdcvc1 x1 x2 z o vcm ib vdd vss dcvc xs=2.4 rl=40u ; xs = 2.4 scales the X stage to 3.4 k G of quad load, so alpha1 beta1 matches alpha2 beta2

* wire loads
XCW1 x1 vss cparasitic c=60f ; wire estimate, quad drains of Q1, Q3 and Q4 to the X pin
XCW2 x2 vss cparasitic c=60f ; wire estimate, as x1
XCW3 z vss cparasitic c=40f ; wire estimate, Z mirror outputs to the buffer gate
.ends core1
