* The cells of bench ac
.subckt quad p n x1 x2 va vb vss
.subckt bias ibias vdd vss
.ends bias
.ends quad
