* Czarnul quad, G4
.subckt quad4 p n x1 x2 va vb vss

* p to x1 on va
XM1 x1 va p vss sg13_hv_nmos w=1.8u l=6u ; six units a position give G4 = 1.5 G by count, for Q near 0.69
XM2 x1 va p vss sg13_hv_nmos w=1.8u l=6u ; unit device, repeated for its own mismatch draw
XM3 x1 va p vss sg13_hv_nmos w=1.8u l=6u ; unit device, repeated for its own mismatch draw
XM4 x1 va p vss sg13_hv_nmos w=1.8u l=6u ; unit device, repeated for its own mismatch draw
XM5 x1 va p vss sg13_hv_nmos w=1.8u l=6u ; unit device, repeated for its own mismatch draw
XM6 x1 va p vss sg13_hv_nmos w=1.8u l=6u ; unit device, repeated for its own mismatch draw

* n to x2 on va
XM7 x2 va n vss sg13_hv_nmos w=1.8u l=6u ; six units a position give G4 = 1.5 G by count, for Q near 0.69
XM8 x2 va n vss sg13_hv_nmos w=1.8u l=6u ; unit device, repeated for its own mismatch draw
XM9 x2 va n vss sg13_hv_nmos w=1.8u l=6u ; unit device, repeated for its own mismatch draw
XM10 x2 va n vss sg13_hv_nmos w=1.8u l=6u ; unit device, repeated for its own mismatch draw
XM11 x2 va n vss sg13_hv_nmos w=1.8u l=6u ; unit device, repeated for its own mismatch draw
XM12 x2 va n vss sg13_hv_nmos w=1.8u l=6u ; unit device, repeated for its own mismatch draw

* p to x2 on vb
XM13 x2 vb p vss sg13_hv_nmos w=1.8u l=6u ; six units a position give G4 = 1.5 G by count, for Q near 0.69
XM14 x2 vb p vss sg13_hv_nmos w=1.8u l=6u ; unit device, repeated for its own mismatch draw
XM15 x2 vb p vss sg13_hv_nmos w=1.8u l=6u ; unit device, repeated for its own mismatch draw
XM16 x2 vb p vss sg13_hv_nmos w=1.8u l=6u ; unit device, repeated for its own mismatch draw
XM17 x2 vb p vss sg13_hv_nmos w=1.8u l=6u ; unit device, repeated for its own mismatch draw
XM18 x2 vb p vss sg13_hv_nmos w=1.8u l=6u ; unit device, repeated for its own mismatch draw

* n to x1 on vb
XM19 x1 vb n vss sg13_hv_nmos w=1.8u l=6u ; six units a position give G4 = 1.5 G by count, for Q near 0.69
XM20 x1 vb n vss sg13_hv_nmos w=1.8u l=6u ; unit device, repeated for its own mismatch draw
XM21 x1 vb n vss sg13_hv_nmos w=1.8u l=6u ; unit device, repeated for its own mismatch draw
XM22 x1 vb n vss sg13_hv_nmos w=1.8u l=6u ; unit device, repeated for its own mismatch draw
XM23 x1 vb n vss sg13_hv_nmos w=1.8u l=6u ; unit device, repeated for its own mismatch draw
XM24 x1 vb n vss sg13_hv_nmos w=1.8u l=6u ; unit device, repeated for its own mismatch draw

.ends quad4
