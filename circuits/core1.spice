* Filter core, first integrator
.subckt core1 inp inn outp outn x1 x2 zp zn bpp bpn vcm va vb ib vdd vss

* input quad, +G3
Xq3 inn inp x1 x2 va vb vss quad ; G3 = G1 by the same four-unit quad, for unity DC gain, sign by the crossed input pair

* lowpass feedback quad, -G1
Xq1 outp outn x1 x2 va vb vss quad ; G1, same cell and gate order as Q3, so their odd terms cancel in the DC gain

* first DCVC, sized for the X load of Q1, Q3 and Q4
Xdcvc1 x1 x2 zp zn bpp bpn vcm ib vdd vss dcvc xs=2.4 os=1.25 ; xs = 2.4 scales the X stage to 3.5 k G of quad load and os = 1.25 the buffers to theirs, so alpha1 beta1 matches alpha2 beta2

* wire loads, from the extracted layout
XCW1 x1 vss cparasitic c=360f ; wiring of the drawn core, quad drains of Q1, Q3 and Q4 to the X pin
XCW2 x2 vss cparasitic c=380f ; wiring of the drawn core, as x1
XCW3 zp vss cparasitic c=210f ; wiring of the drawn core, Z mirror outputs to the buffer gate
XCW4 zn vss cparasitic c=230f ; wiring of the drawn core, as zp
.ends core1
