* Replica conductance servo
.subckt servo vref ib t0 t1 t2 t3 vo va vb vdd vss

* Bias the blocks
XBIAS ib ibo ibp ibn ibv ibd vdd vdd vss bias

* Tap vref at 7/9 and 5/9
XR1 vref r1 vss rppd w=2u l=154u ; 20 kohm unit, 10 uA from vref
XR2 r1 tp vss rppd w=2u l=154u ; tap unit
XR3 tp r3 vss rppd w=2u l=154u ; tap unit
XR4 r3 tn vss rppd w=2u l=154u ; tap unit
XR5 tn r5 vss rppd w=2u l=154u ; tap unit
XR6 r5 r6 vss rppd w=2u l=154u ; tap unit
XR7 r6 r7 vss rppd w=2u l=154u ; tap unit
XR8 r7 r8 vss rppd w=2u l=154u ; tap unit
XR9 r8 vss vss rppd w=2u l=154u ; tap unit

* Drive the replica inputs
XBP tp p ibp vdd vss refbuf
XBN tn n ibn vdd vss refbuf

* Replica and trim current
XREP p n x1 x2 va vb vss replica
XDAC t0 t1 t2 t3 ibd x2 x1 vdd vss trim_dac

* Null x1 - x2 through va
XOTA x2 x1 vo ibo vdd vss ota

* Set the upper gate
XVB vref vb ibv vdd vss vb_gen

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
