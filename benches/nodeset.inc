* Operating-point hints
* Guide Newton to the working state, because gmin and source stepping can both fail under mismatch.
.nodeset v(xdut.va)=2.6 v(xdut.vb)=2.88 v(outp)=1.2 v(outn)=1.2 v(bpp)=1.2 v(bpn)=1.2
.nodeset v(xdut.z1p)=1.2 v(xdut.z1n)=1.2 v(xdut.z2p)=1.2 v(xdut.z2n)=1.2
.nodeset v(xdut.x11)=1.2 v(xdut.x12)=1.2 v(xdut.x21)=1.2 v(xdut.x22)=1.2
.nodeset v(xdut.xservo.x1)=1.2 v(xdut.xservo.x2)=1.2
* The analog supply behind its switch, because with it unset gmin stepping failed at ss in the model bench
.nodeset v(xdut.vdda)={vdd-0.01} v(xdut.xpd.hdr)=0.65
