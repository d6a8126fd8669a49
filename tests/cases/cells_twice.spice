* The cells of bench ac
.subckt quad p n x1 x2 va vb vss
XM1 x1 va p vss sg13_hv_nmos w=0.9u l=3u
.ends quad
.subckt core1 inp inn x1 x2 va vb vss
Xq1 inp inn x1 x2 va vb vss quad
.ends core1
.subckt QUAD p n  x1 x2 va vb vss
XM1  x1 va p vss sg13_hv_nmos w=0.9u l=3u
.ends quad
.subckt bias ibias vdd vss
XM1 ibias ibias vss vss sg13_hv_nmos w=10u l=10u
.ends bias
