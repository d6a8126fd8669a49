* Operating-point hints

* Guide Newton to the working state, because gmin and source stepping can both fail under mismatch and the transient fallback leaves the loops unsettled.
.nodeset v(xdut.va)=2.6 v(xdut.vb)=2.88 v(xdut.z1)=1.2 v(xdut.z2)=1.2 v(out)=1.2 v(xdut.bp)=1.2
.nodeset v(xdut.x11)=1.2 v(xdut.x12)=1.2 v(xdut.x21)=1.2 v(xdut.x22)=1.2
.nodeset v(xdut.xservo.x1)=1.16 v(xdut.xservo.x2)=1.16 v(xdut.xservo.xota.f1)=0.98 v(xdut.xservo.xota.f2)=0.98 v(xdut.xservo.xota.d1)=2.6
