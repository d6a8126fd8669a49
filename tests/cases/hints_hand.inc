* Operating-point hints
.nodeset v(outp)=1.2 v(outn)=1.2
.nodeset v(xdut.vdda)={vdd-0.01}
