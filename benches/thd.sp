* Filter 10 kHz distortion
.include cells.inc
.include fixture.inc
.include nodeset.inc

* 400 mVpp differential
.param vpk=0.1

.control
tran 100n 250u 0 100n
wrdata thd.dat v(outp)-v(outn) v(inp)-v(inn)
.endc
