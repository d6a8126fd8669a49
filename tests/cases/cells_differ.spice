* The cells of bench ac
.subckt quad p n x1 x2 va vb vss
XM1 x1 va p vss sg13_hv_nmos w=0.9u l=3u
.ends quad
.subckt quad p n x1 x2 va vb vss
XM1 x1 va p vss sg13_hv_nmos w=0.9u l=0.5u
.ends quad
