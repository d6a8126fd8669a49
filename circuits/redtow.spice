* Redtow filter
.subckt redtow inp inn outp outn bpp bpn vcm vref ibias t0 t1 t2 t3 pd vdd vss

* power-down control, the switched analog supply vdda and the limiter of the static pins
Xpd pd ibias vdda pdn en lim k2 vdd vss pdctl ; pdn high and en low in power-down, when vdda is parked at 0.4 V

* bias and gate control
Xbias ibias ibdcvc1 ibdcvc2 ibservo vdda vdda vdda vdda vss bias ; 10 uA to each DCVC and the servo, unused outputs tied to vdda draw nothing
Xservo vref ibservo t0 t1 t2 t3 va va va vb vcm pdn en lim k2 vdda vss servo ; vo and vasense tied to va close both loops, the pins stay apart for the loop-break benches

* first integrator, V1 at bpp and bpn
Xcore1 inp inn outp outn x11 x12 z1p z1n bpp bpn vcm va vb ibdcvc1 vdda vss core1 ; drawn core, DCVC1 with Q1 and Q3
Xq4 bpp bpn x11 x12 va vb vss quad4 ; G4 = 1.5 G by six units against four, damping by the pair's own sign
XC1p1 z1p vss cap_cmim w=107u l=107u ; eight 17.2 pF units give C-hat = 150 pF less CpZ, 12.25 pF in the DCVC and 0.2 pF of drawn wiring
XC1p2 z1p vss cap_cmim w=107u l=107u ; z1p unit
XC1p3 z1p vss cap_cmim w=107u l=107u ; z1p unit
XC1p4 z1p vss cap_cmim w=107u l=107u ; z1p unit
XC1p5 z1p vss cap_cmim w=107u l=107u ; z1p unit
XC1p6 z1p vss cap_cmim w=107u l=107u ; z1p unit
XC1p7 z1p vss cap_cmim w=107u l=107u ; z1p unit
XC1p8 z1p vss cap_cmim w=107u l=107u ; z1p unit
XC1n1 z1n vss cap_cmim w=107u l=107u ; as z1p
XC1n2 z1n vss cap_cmim w=107u l=107u ; z1n unit
XC1n3 z1n vss cap_cmim w=107u l=107u ; z1n unit
XC1n4 z1n vss cap_cmim w=107u l=107u ; z1n unit
XC1n5 z1n vss cap_cmim w=107u l=107u ; z1n unit
XC1n6 z1n vss cap_cmim w=107u l=107u ; z1n unit
XC1n7 z1n vss cap_cmim w=107u l=107u ; z1n unit
XC1n8 z1n vss cap_cmim w=107u l=107u ; z1n unit

* second integrator, V2 at outp and outn
Xq2 bpn bpp x21 x22 va vb vss quad ; G2 = G1, positive by the crossed pair
Xdcvc2 x21 x22 z2p z2n outp outn vcm ibdcvc2 vdda vss dcvc ; default sizes, one quad of X load and 5 pF at each output
XC2p1 z2p vss cap_cmim w=107u l=107u ; eight 17.2 pF units give C-hat = 150 pF less the DCVC's 12 pF of CpZ
XC2p2 z2p vss cap_cmim w=107u l=107u ; z2p unit
XC2p3 z2p vss cap_cmim w=107u l=107u ; z2p unit
XC2p4 z2p vss cap_cmim w=107u l=107u ; z2p unit
XC2p5 z2p vss cap_cmim w=107u l=107u ; z2p unit
XC2p6 z2p vss cap_cmim w=107u l=107u ; z2p unit
XC2p7 z2p vss cap_cmim w=107u l=107u ; z2p unit
XC2p8 z2p vss cap_cmim w=107u l=107u ; z2p unit
XC2n1 z2n vss cap_cmim w=107u l=107u ; as z2p
XC2n2 z2n vss cap_cmim w=107u l=107u ; z2n unit
XC2n3 z2n vss cap_cmim w=107u l=107u ; z2n unit
XC2n4 z2n vss cap_cmim w=107u l=107u ; z2n unit
XC2n5 z2n vss cap_cmim w=107u l=107u ; z2n unit
XC2n6 z2n vss cap_cmim w=107u l=107u ; z2n unit
XC2n7 z2n vss cap_cmim w=107u l=107u ; z2n unit
XC2n8 z2n vss cap_cmim w=107u l=107u ; z2n unit

* outputs held near vss in power-down
XMO1 outp pdn vss vss sg13_hv_nmos w=1u l=4u ; the DCVC behind it has no supply, so a weak pull-down holds it
XMO2 outn pdn vss vss sg13_hv_nmos w=1u l=4u ; as XMO1
XMO3 bpp pdn vss vss sg13_hv_nmos w=1u l=4u ; as XMO1
XMO4 bpn pdn vss vss sg13_hv_nmos w=1u l=4u ; as XMO1

* wire loads
XCW1 x21 vss cparasitic c=30f ; wire estimate, Q2 drains to the X pin
XCW2 x22 vss cparasitic c=30f ; wire estimate, as x21
XCW3 z2p vss cparasitic c=40f ; wire estimate, Z mirror outputs to the buffer gate
XCW4 z2n vss cparasitic c=40f ; wire estimate, as z2p
XCW5 bpp vss cparasitic c=150f ; wire estimate, V1 to the inputs of Q2 and Q4 and the bp pins
XCW6 bpn vss cparasitic c=150f ; wire estimate, as bpp
XCW7 outp vss cparasitic c=150f ; wire estimate, V2 to the input of Q1 and the out pins
XCW8 outn vss cparasitic c=150f ; wire estimate, as outp
XCW9 va vss cparasitic c=200f ; wire estimate, Va across the core to 36 quad gates
XCW10 vb vss cparasitic c=200f ; wire estimate, Vb as Va
.ends redtow
