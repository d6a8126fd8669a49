* Filter f0 for the trim search
.include cells.inc
.include fixture.inc
.include nodeset.inc

* KLU and a shunt at every node, because Sparse runs the extracted core five times slower
.options klu rshunt=1e12

* The measurement at the chosen code checks the servo, so the search skips a separate op.
.control
ac dec 100 30k 300k
let ph = cph((v(outp)-v(outn))/(v(inp)-v(inn)))
meas ac f0 when ph=-1.5707963 cross=1
.endc
