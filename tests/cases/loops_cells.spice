* Made by hand for tests/loops.test: two cells, a gate node on two devices and a drain on the same node
.subckt amp in out vdd vss
XM1 d s out vss sg13_hv_nmos w=2u l=1u ; gate on s
XM2 vdd s u vss sg13_hv_nmos w=2u l=1u
XM3 s in vss vss sg13_hv_nmos w=2u l=1u ; drain on s, gate on in
XC1 s vss cap_cmim w=10u l=10u
C1 s float 1f
R1 float 0 1e15
R2 out vss 1e6
.ends amp
.subckt other a b
XM1 a s b b sg13_hv_pmos w=2u l=1u
.ends other
