Quad conductances at a small differential step
.include ../circuits/quad.spice
.include ../circuits/quad4.spice

* port drive
Vp p 0 1.25
Vn n 0 1.15
Vx1 x1 0 1.2
Vx2 x2 0 1.2
Vp4 p4 0 1.25
Vn4 n4 0 1.15
Vx41 x41 0 1.2
Vx42 x42 0 1.2
Va va 0 2.6
Vb vb 0 2.88
Vdd vdd 0 {vdd}
Xquad p n x1 x2 va vb 0 quad
Xquad4 p4 n4 x41 x42 va vb 0 quad4

.control
op
let g_us = (i(Vx2) - i(Vx1)) / 0.1 * 1e6
let g4_us = (i(Vx42) - i(Vx41)) / 0.1 * 1e6
echo "g_us = $&g_us"
echo "g4_us = $&g4_us"
.endc
.end
