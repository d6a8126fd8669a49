* Redtow filter
.subckt redtow inp inn out bp vcm vref ibias t0 t1 t2 t3 vdd vss

* bias and gate control
Xbias ibias ibdcvc1 ibdcvc2 ibservo vdd vdd vdd vdd vss bias ; 10 uA to each DCVC and the servo, unused outputs tied to vdd draw nothing
Xservo vref ibservo t0 t1 t2 t3 va va vb vdd vss servo ; vo tied to va closes the loop, the pins stay apart for the loop-break bench

* first integrator, V1 at bp
Xcore1 inp inn out x11 x12 z1 bp vcm va vb ibdcvc1 vdd vss core1 ; drawn core, DCVC1 with Q1 and Q3
Xq4 bp vcm x11 x12 va vb vss quad4 ; G4 = 1.5 G by nine units against six, Q of 0.667
XC1a z1 vss cap_cmim w=78.5u l=78.5u ; four 9.24 pF units give C-hat = 40 pF less 3 pF of CpZ
XC1b z1 vss cap_cmim w=78.5u l=78.5u ; C1 unit
XC1c z1 vss cap_cmim w=78.5u l=78.5u ; C1 unit
XC1d z1 vss cap_cmim w=78.5u l=78.5u ; C1 unit

* second integrator, V2 at out
Xq2 bp vcm x21 x22 vb va vss quad ; G2 = G1, six units, positive by swapped gates
Xdcvc2 x21 x22 z2 out vcm ibdcvc2 vdd vss dcvc ; default sizes, one quad of X load and 5 pF at the output
XC2a z2 vss cap_cmim w=78.5u l=78.5u ; four 9.24 pF units give C-hat = 40 pF less 3 pF of CpZ
XC2b z2 vss cap_cmim w=78.5u l=78.5u ; C2 unit
XC2c z2 vss cap_cmim w=78.5u l=78.5u ; C2 unit
XC2d z2 vss cap_cmim w=78.5u l=78.5u ; C2 unit

* wire loads
XCW1 x21 vss cparasitic c=30f ; wire estimate, Q2 drains to the X pin
XCW2 x22 vss cparasitic c=30f ; wire estimate, as x21
XCW3 z2 vss cparasitic c=40f ; wire estimate, Z mirror outputs to the buffer gate
XCW4 bp vss cparasitic c=150f ; wire estimate, V1 to the inputs of Q2 and Q4 and the bp pin
XCW5 out vss cparasitic c=150f ; wire estimate, V2 to the input of Q1 and the out pin
XCW6 va vss cparasitic c=200f ; wire estimate, Va across the core to 108 quad gates
XCW7 vb vss cparasitic c=200f ; wire estimate, Vb as Va
.ends redtow
