* Replica conductance servo
.subckt servo vref ib t0 t1 t2 t3 vo va vasense vb vcm pdn en lim k2 vdd vss

* Bias the blocks
XBIAS ib ibo ibp ibn ibv ibd vdd vdd vss bias ; one 10 uA output to each child, the sixth tied to vdd

* Tap vref at 13/18 and 11/18
XR1 vref r1 vss rppd w=2u l=77u ; 10 kohm unit, 10 uA from vref
XR2 r1 r2 vss rppd w=2u l=77u ; tap unit
XR3 r2 r3 vss rppd w=2u l=77u ; tap unit
XR4 r3 r4 vss rppd w=2u l=77u ; tap unit
XR5 r4 tp vss rppd w=2u l=77u ; tap unit, 1.3 V below
XR6 tp r6 vss rppd w=2u l=77u ; tap unit
XR7 r6 tn vss rppd w=2u l=77u ; tap unit, 1.1 V below
XR8 tn r8 vss rppd w=2u l=77u ; tap unit
XR9 r8 r9 vss rppd w=2u l=77u ; tap unit
XR10 r9 r10 vss rppd w=2u l=77u ; tap unit
XR11 r10 r11 vss rppd w=2u l=77u ; tap unit
XR12 r11 r12 vss rppd w=2u l=77u ; tap unit
XR13 r12 r13 vss rppd w=2u l=77u ; tap unit
XR14 r13 r14 vss rppd w=2u l=77u ; tap unit
XR15 r14 r15 vss rppd w=2u l=77u ; tap unit
XR16 r15 r16 vss rppd w=2u l=77u ; tap unit
XR17 r16 r17 vss rppd w=2u l=77u ; tap unit
XR18 r17 rs vss rppd w=2u l=77u ; tap unit
XMS1 rs en vss vss sg13_hv_nmos w=20u l=1u ; opens the string in power-down; its 0.3 kohm in operation narrows the taps' span by 0.16 percent, and its gate is small for en's nanoamperes

* Drive the replica inputs
XBP tp p ibp vdd vss refbuf ; drives the 1.3 V tap into the replica under 10 ohm
XBN tn n ibn vdd vss refbuf ; drives the 1.1 V tap, matched to XBP

* Replica and trim current
XREP p n x1 x2 va vb vss replica ; G/2 by two units a position, so the refbufs source half the quad current
XDAC t0 t1 t2 t3 ibd x2 x1 lim k2 vdd vss trim_dac ; sources into x1 and sinks from x2, 0.88 to 1.20 of 2.355 uA

* Null x1 - x2 through va
XOTA x2 x1 vo ibo vdd vss ota ; inp on x2 and inn on x1 give the loop its negative sign

* Set the upper gate
XVB vref vasense vcm vb ibv vdd vss vb_gen ; Vb = 1.6 vref - d, d set so the Va devices keep their triode margin

* Pull va and vb down in power-down
XMS2 va pdn vss vss sg13_hv_nmos w=2u l=1u ; turns every quad off, so the inputs are not loaded
XMS3 vb pdn vss vss sg13_hv_nmos w=2u l=1u ; as XMS2

* Decouple va and vb
XC1 va vss cap_cmim w=75u l=75u ; 8.4 pF, three of them set the dominant pole of the loop
XC2 va vss cap_cmim w=75u l=75u ; va decoupling
XC3 va vss cap_cmim w=75u l=75u ; va decoupling
XC4 vb vss cap_cmim w=75u l=75u ; 8.4 pF holds vb against gate coupling from the quads

* Add wire loads
XCW1 x1 vss cparasitic c=30f ; wire estimate
XCW2 x2 vss cparasitic c=30f ; wire estimate
XCW3 va vss cparasitic c=100f ; wire estimate, va runs to every quad
XCW4 vb vss cparasitic c=100f ; wire estimate, vb runs to every quad

.ends servo
