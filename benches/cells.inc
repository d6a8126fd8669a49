* Filter cells
* The leaf cells come from the sign-off's cell list, or from tools/bench.tcl when it runs a bench alone.
.include ../circuits/core1.spice
.include ../circuits/servo.spice
.include ../circuits/redtow.spice
