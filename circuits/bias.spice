* Servo bias mirrors
.subckt bias ibias ib1 ib2 ib3 ib4 ib5 ib6 vdd vss

* Mirror the bench current
XM1 ibias ibias vss vss sg13_hv_nmos w=10u l=10u ; 10 uA at about 0.4 V overdrive, long for low channel-length error
XM2 pd ibias vss vss sg13_hv_nmos w=10u l=10u ; same size as XM1, feeds the PMOS diode

* Source the block currents
XM3 pd pd vdd vdd sg13_hv_pmos w=30u l=10u ; diode, 10 uA at about 0.4 V overdrive
XM4 ib1 pd vdd vdd sg13_hv_pmos w=30u l=10u ; 10 uA output, same size as the diode
XM5 ib2 pd vdd vdd sg13_hv_pmos w=30u l=10u ; 10 uA output, same size as the diode
XM6 ib3 pd vdd vdd sg13_hv_pmos w=30u l=10u ; 10 uA output, same size as the diode
XM7 ib4 pd vdd vdd sg13_hv_pmos w=30u l=10u ; 10 uA output, same size as the diode
XM8 ib5 pd vdd vdd sg13_hv_pmos w=30u l=10u ; 10 uA output, same size as the diode
XM9 ib6 pd vdd vdd sg13_hv_pmos w=30u l=10u ; 10 uA output, same size as the diode

* Add wire loads
XCW1 pd vss cparasitic c=30f ; wire estimate

.ends bias
