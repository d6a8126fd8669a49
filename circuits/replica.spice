* Servo replica quad
.subckt replica p n x1 x2 va vb vss

* p to x1 on va
XM1 x1 va p vss sg13_hv_nmos w=1.8u l=6u ; two units a position give G/2, so the refbufs source half the quad current
XM2 x1 va p vss sg13_hv_nmos w=1.8u l=6u ; unit device, repeated for its own mismatch draw

* n to x2 on va
XM3 x2 va n vss sg13_hv_nmos w=1.8u l=6u ; two units a position give G/2, so the refbufs source half the quad current
XM4 x2 va n vss sg13_hv_nmos w=1.8u l=6u ; unit device, repeated for its own mismatch draw

* p to x2 on vb
XM5 x2 vb p vss sg13_hv_nmos w=1.8u l=6u ; two units a position give G/2, so the refbufs source half the quad current
XM6 x2 vb p vss sg13_hv_nmos w=1.8u l=6u ; unit device, repeated for its own mismatch draw

* n to x1 on vb
XM7 x1 vb n vss sg13_hv_nmos w=1.8u l=6u ; two units a position give G/2, so the refbufs source half the quad current
XM8 x1 vb n vss sg13_hv_nmos w=1.8u l=6u ; unit device, repeated for its own mismatch draw

* Clamp the X pair
XM9 x1 x1 n vss sg13_hv_nmos w=1u l=2u ; holds x1 near 1 V when vref is absent and the DAC has no other path. It has 0.1 V across it in operation and passes 0.3 pA at 0.4 V at ss and 105 C
XM10 p p x2 vss sg13_hv_nmos w=1u l=2u ; mirror of XM9, so the leakage of the pair stays balanced

.ends replica
