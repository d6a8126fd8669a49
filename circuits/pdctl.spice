* Power-down control and the switched analog supply
.subckt pdctl pd ibias vdda pdn en lim k2 vdd vss

* Bias the limiter from the supply alone
XM1 lim lim vdd vdd sg13_hv_pmos w=2u l=1u ; wide diode at 3 to 110 nA sits 0.48 to 0.65 V below vdd, so a pass gate sees at most 3.12 V at 3.6 V
XM2 k1 k1 lim lim sg13_hv_pmos w=1u l=40u ; long diodes take the rest of the supply and set the stack current
XM3 k2 k2 k1 k1 sg13_hv_pmos w=1u l=40u ; stack unit
XM4 k2 k2 vss vss sg13_hv_nmos w=1u l=40u ; stack foot, gate of the weak pull-downs here and in the trim DAC

* Pass the pin
XM5 pdn lim pd vss sg13_hv_nmos w=1u l=1u ; passes 0 V and stops a high pin a threshold below lim, so pdn is 0 or 1.4 to 2.2 V
XM6 pdn k2 vss vss sg13_hv_nmos w=1u l=40u ; weak pull-down, a copy of the stack current, so pdn falls with the pin open or preset high

* Invert pdn
XM7 en k1 lim lim sg13_hv_pmos w=1u l=40u ; copy of the stack current from lim, so en is lim in operation, at most 3.12 V for NMOS gates on vss
XM8 en pdn vss vss sg13_hv_nmos w=2u l=1u ; pulls en to vss in power-down

* Drive the supply switch
XM9 hdr k2 pd vdd sg13_hv_pmos w=2u l=1u ; passes a high pin to the switch gate and stops a low one near 1.5 V, so the pin alone turns the supply off and the switch is on by default
XM10 hdr lim hc vss sg13_hv_nmos w=2u l=1u ; cascode holds the pull-down's drain a threshold below lim while hdr is at vdd
XM11 hc en hd vss sg13_hv_nmos w=4u l=1u ; pulls the switch gate down to the clamp in operation
XM12 hd hd vss vss sg13_hv_nmos w=2u l=2u ; clamp diode holds the switch gate 0.6 to 0.9 V above vss, so it sees at most 3.3 V at 3.6 V
XR2 vdda hd vss rhigh w=1u l=680u ; 1 Mohm from the switched supply feeds the clamp 2.7 uA in operation and nothing in power-down

* Switch the analog supply
XM13 vdda hdr vdd vdd sg13_hv_pmos w=600u l=0.5u ng=30 ; every analog block hangs from vdda, so in power-down no gate inside them sees more than vdda
XC1 vdda vss cap_cmim w=75u l=75u ; 8.4 pF holds vdda against the blocks' current steps

* Park the analog supply and the bias pin
XM14 ibias pdn pk vss sg13_hv_nmos w=10u l=1u ; in power-down the pin's 10 uA leaves through the park resistor, which pulls the bias gates to the rail
XR1 pk vss vss rppd w=1u l=173u ; 45 kohm makes the park rail 0.4 V at 10 uA on low-resistance rppd and 0.5 V on high
XM15 vdda lim vp vss sg13_hv_nmos w=1u l=10u ; cascode keeps vdd off the park switch's gate oxide in operation
XM16 vp pdn pk vss sg13_hv_nmos w=1u l=10u ; holds vdda at the park rail in power-down, so the open switch sees vdd - 0.4 V; long, because the supply switch turns on while pd falls through 2.5 to 1.8 V and the park is still on

* Add wire loads
XCW1 pdn vss cparasitic c=50f ; wire estimate, pdn runs to the servo and the outputs
XCW2 en vss cparasitic c=20f ; wire estimate, en runs to the vref string switch
XCW3 hdr vss cparasitic c=20f ; wire estimate
XCW4 lim vss cparasitic c=20f ; wire estimate, lim runs to the trim DAC

.ends pdctl
