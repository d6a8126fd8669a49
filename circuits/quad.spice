* Czarnul quad, G1 to G3
.subckt quad p n x1 x2 va vb vss

* p to x1 on va
XM1 x1 va p vss sg13_hv_nmos w=1.8u l=6u ; W/L 0.3 unit, four a position give G = 47 uS with Va at 2.42 V at ss, 105 C
XM2 x1 va p vss sg13_hv_nmos w=1.8u l=6u ; unit device, repeated for its own mismatch draw
XM3 x1 va p vss sg13_hv_nmos w=1.8u l=6u ; unit device, repeated for its own mismatch draw
XM4 x1 va p vss sg13_hv_nmos w=1.8u l=6u ; unit device, repeated for its own mismatch draw

* n to x2 on va
XM5 x2 va n vss sg13_hv_nmos w=1.8u l=6u ; W/L 0.3 unit, four a position give G = 47 uS with Va at 2.42 V at ss, 105 C
XM6 x2 va n vss sg13_hv_nmos w=1.8u l=6u ; unit device, repeated for its own mismatch draw
XM7 x2 va n vss sg13_hv_nmos w=1.8u l=6u ; unit device, repeated for its own mismatch draw
XM8 x2 va n vss sg13_hv_nmos w=1.8u l=6u ; unit device, repeated for its own mismatch draw

* p to x2 on vb
XM9 x2 vb p vss sg13_hv_nmos w=1.8u l=6u ; W/L 0.3 unit, four a position give G = 47 uS with Va at 2.42 V at ss, 105 C
XM10 x2 vb p vss sg13_hv_nmos w=1.8u l=6u ; unit device, repeated for its own mismatch draw
XM11 x2 vb p vss sg13_hv_nmos w=1.8u l=6u ; unit device, repeated for its own mismatch draw
XM12 x2 vb p vss sg13_hv_nmos w=1.8u l=6u ; unit device, repeated for its own mismatch draw

* n to x1 on vb
XM13 x1 vb n vss sg13_hv_nmos w=1.8u l=6u ; W/L 0.3 unit, four a position give G = 47 uS with Va at 2.42 V at ss, 105 C
XM14 x1 vb n vss sg13_hv_nmos w=1.8u l=6u ; unit device, repeated for its own mismatch draw
XM15 x1 vb n vss sg13_hv_nmos w=1.8u l=6u ; unit device, repeated for its own mismatch draw
XM16 x1 vb n vss sg13_hv_nmos w=1.8u l=6u ; unit device, repeated for its own mismatch draw

.ends quad
