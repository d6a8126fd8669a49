* Upper gate generator
.subckt vb_gen vref vb ib vdd vss

* Bias the error amplifier
XM1 ib ib vss vss sg13_hv_nmos w=10u l=10u ; 10 uA diode
XM2 tail ib vss vss sg13_hv_nmos w=2u l=10u ; 2 uA tail keeps the input gm and the Miller cap small

* Compare the tap with vref
XM3 da tap tail vss sg13_hv_nmos w=20u l=4u ; NMOS pair, because its inputs sit at 1.8 V
XM4 g vref tail vss sg13_hv_nmos w=20u l=4u ; matched to XM3
XM5 da da vdd vdd sg13_hv_pmos w=10u l=8u ; mirror diode on the tap side
XM6 g da vdd vdd sg13_hv_pmos w=10u l=8u ; matched to XM5

* Drive vb
XM7 vb g vdd vdd sg13_hv_pmos w=16u l=2u ; W/L of 8 drops under 0.12 V at 6 uA, so vb holds 2.88 V down to vdd = 3.0 V

* Compensate the loop
XR1 g cz vss rppd w=1u l=38u ; 10 kohm, near 1/gm of the pass device
XC1 cz vb cap_cmim w=52u l=52u ; about 4 pF splits the gate pole from the vb pole

* Divide vb by 1.6
XR2 vb s1 vss rhigh w=2u l=88u ; 60 kohm unit, 6 uA through the string
XR3 s1 s2 vss rhigh w=2u l=88u ; string unit
XR4 s2 tap vss rhigh w=2u l=88u ; string unit
XR5 tap s4 vss rhigh w=2u l=88u ; string unit
XR6 s4 s5 vss rhigh w=2u l=88u ; string unit
XR7 s5 s6 vss rhigh w=2u l=88u ; string unit
XR8 s6 s7 vss rhigh w=2u l=88u ; string unit
XR9 s7 vss vss rhigh w=2u l=88u ; string unit

* Add wire loads
XCW1 g vss cparasitic c=20f ; wire estimate
XCW2 tap vss cparasitic c=20f ; wire estimate

.ends vb_gen
