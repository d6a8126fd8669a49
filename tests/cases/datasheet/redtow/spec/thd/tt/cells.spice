* The cells of bench thd
* quad
.subckt quad a b
.ends quad
