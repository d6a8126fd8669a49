* Upper gate generator
.subckt vb_gen vref va vcm vb ib vdd vss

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
XC1 cz vb cap_cmim w=73u l=73u ; about 8 pF splits the gate pole from the vb pole and holds the crossover under the vb pole with XM7 saturated

* Divide vb by 1.6
XR2 vb s1 vss rhigh w=2u l=88u ; 60 kohm unit, 6 uA through the string
XR3 s1 s2 vss rhigh w=2u l=88u ; string unit
XR4 s2 tap vss rhigh w=2u l=88u ; string unit
XR5 tap s4 vss rhigh w=2u l=88u ; string unit
XR6 s4 s5 vss rhigh w=2u l=88u ; string unit
XR7 s5 s6 vss rhigh w=2u l=88u ; string unit
XR8 s6 s7 vss rhigh w=2u l=88u ; string unit
XR9 s7 vss vss rhigh w=2u l=88u ; string unit

* Bias the k loop
XM10 kd ib vss vss sg13_hv_nmos w=1u l=10u ; 1 uA, scaled up by the PMOS pair
XM11 kd kd vdd vdd sg13_hv_pmos w=8.7u l=3u ; mirror diode
XM12 vt kd vdd vdd sg13_hv_pmos w=40u l=3u ; 4.6 uA at 0.15 V of overdrive leaves the replica 0.3 V of headroom at 3.0 V
XM13 ktail ib vss vss sg13_hv_nmos w=1u l=33u ; 0.3 uA tail for the slow comparison
XM14 ctail ib vss vss sg13_hv_nmos w=2u l=10u ; 2 uA sets the largest correction, 180 kohm above the tap makes it 0.36 V and still 0.3 V on low-resistance rhigh

* Hold the target at a quad's threshold plus a set overdrive
XM15 vt vt vcm vss sg13_hv_nmos w=1.8u l=6u ; quad units at 2.3 uA each, source on vcm and body on vss like the Va devices
XM16 vt vt vcm vss sg13_hv_nmos w=1.8u l=6u ; second unit halves the threshold mismatch

* Compare va with the target
XM17 ka va ktail vss sg13_hv_nmos w=1u l=20u ; long pair in strong inversion, so a large error slews vk at 0.1 V/us
XM18 vk vt ktail vss sg13_hv_nmos w=1u l=20u ; matched to XM17
XM19 ka ka vdd vdd sg13_hv_pmos w=4u l=10u ; mirror diode
XM20 vk ka vdd vdd sg13_hv_pmos w=4u l=10u ; matched to XM19

* Integrate the error
XC2 vk vt cap_cmim w=43.5u l=43.5u ; 2.8 pF against the target, so vk starts at vt and d near 0.15 V
XM25 vdd vt vk vss sg13_hv_nmos w=1u l=4u ; holds vk within a threshold of vt when va falls away, which would leave vk at vss and 3.3 V across XM20

* Steer the correction into the tap
XM21 kp vk ctail vss sg13_hv_nmos w=1u l=12u ; strong inversion steers the tail over 0.67 V either side of vt, most of the swing of vk, so vk winds up little past it
XM22 vdd vt ctail vss sg13_hv_nmos w=1u l=12u ; matched to XM21
XM23 kp kp vdd vdd sg13_hv_pmos w=4u l=4u ; mirror diode
XM24 tap kp vdd vdd sg13_hv_pmos w=4u l=4u ; sources d/180 kohm into the tap, so Vb = 1.6 vref - d

* Add wire loads
XCW1 g vss cparasitic c=20f ; wire estimate
XCW2 tap vss cparasitic c=20f ; wire estimate

.ends vb_gen
