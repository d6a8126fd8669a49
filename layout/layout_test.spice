* Layout test cell
.subckt layout_test d1 g1 s1 d2 g2 s2 vdd ra rb ct cb vss

* PMOS in its own well, tied to its source
XP1 d1 g1 s1 s1 sg13_hv_pmos w=10u l=0.5u

* PMOS in a well on vdd, source apart
XP2 d2 g2 s2 vdd sg13_hv_pmos w=24u l=2u

* follower sink degeneration, folded into eight segments
XR1 ra rb vss rppd w=2u l=346u

* MIM, top plate first
XC1 ct cb cap_cmim w=36u l=36u
.ends layout_test
