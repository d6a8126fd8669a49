* Replica tap buffer
.subckt refbuf in out ib vdd vss

* Bias the tail and output
XM1 ib ib vss vss sg13_hv_nmos w=10u l=10u ; 10 uA diode
XM2 bp ib vss vss sg13_hv_nmos w=4u l=10u ; 4 uA into the PMOS diode
XM3 bp bp vdd vdd sg13_hv_pmos w=16u l=4u ; PMOS diode, 4 uA

* Compare out with in
XM4 tail bp vdd vdd sg13_hv_pmos w=16u l=4u ; 4 uA tail
XM5 o1 in tail tail sg13_hv_pmos w=40u l=8u ; 320 um2 holds the buffer offset to 0.5 mV sigma, 0.2 percent of G for the pair of buffers
XM6 m1 out tail tail sg13_hv_pmos w=40u l=8u ; matched to XM5
XM7 m1 m1 vss vss sg13_hv_nmos w=8u l=16u ; mirror diode, long for gain and matching
XM8 o1 m1 vss vss sg13_hv_nmos w=8u l=16u ; matched to XM7

* Drive the replica input
XM9 out o1 vss vss sg13_hv_nmos w=160u l=16u ; 40 uA at the current density of XM7 to cancel the systematic offset
XM10 out bp vdd vdd sg13_hv_pmos w=160u l=4u ; 40 uA pull-up leaves 20 uA in XM9 at full sourcing

* Compensate the loop
XR1 o1 cz vss rppd w=1u l=38u ; 10 kohm moves the zero into the left half plane
XC1 cz out cap_cmim w=51u l=51u ; about 4 pF puts the crossover near 0.8 MHz, under the second pole at ff

* Add wire loads
XCW1 out vss cparasitic c=30f ; wire estimate

.ends refbuf
