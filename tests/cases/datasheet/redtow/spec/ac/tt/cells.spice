* The cells of bench ac
* core1, extracted by Magic
.subckt core1 a b
.ends core1
