* Czarnul quad, G4
.subckt quad4 p n x1 x2 va vb vss

* p to x1 on va
XM1 x1 va p vss sg13_hv_nmos w=1u l=7.7u ; nine units a position give G4 = 1.5 G by count, for Q of 0.667
XM2 x1 va p vss sg13_hv_nmos w=1u l=7.7u ; unit device, repeated for its own mismatch draw
XM3 x1 va p vss sg13_hv_nmos w=1u l=7.7u ; unit device, repeated for its own mismatch draw
XM4 x1 va p vss sg13_hv_nmos w=1u l=7.7u ; unit device, repeated for its own mismatch draw
XM5 x1 va p vss sg13_hv_nmos w=1u l=7.7u ; unit device, repeated for its own mismatch draw
XM6 x1 va p vss sg13_hv_nmos w=1u l=7.7u ; unit device, repeated for its own mismatch draw
XM7 x1 va p vss sg13_hv_nmos w=1u l=7.7u ; unit device, repeated for its own mismatch draw
XM8 x1 va p vss sg13_hv_nmos w=1u l=7.7u ; unit device, repeated for its own mismatch draw
XM9 x1 va p vss sg13_hv_nmos w=1u l=7.7u ; unit device, repeated for its own mismatch draw

* n to x2 on va
XM10 x2 va n vss sg13_hv_nmos w=1u l=7.7u ; nine units a position give G4 = 1.5 G by count, for Q of 0.667
XM11 x2 va n vss sg13_hv_nmos w=1u l=7.7u ; unit device, repeated for its own mismatch draw
XM12 x2 va n vss sg13_hv_nmos w=1u l=7.7u ; unit device, repeated for its own mismatch draw
XM13 x2 va n vss sg13_hv_nmos w=1u l=7.7u ; unit device, repeated for its own mismatch draw
XM14 x2 va n vss sg13_hv_nmos w=1u l=7.7u ; unit device, repeated for its own mismatch draw
XM15 x2 va n vss sg13_hv_nmos w=1u l=7.7u ; unit device, repeated for its own mismatch draw
XM16 x2 va n vss sg13_hv_nmos w=1u l=7.7u ; unit device, repeated for its own mismatch draw
XM17 x2 va n vss sg13_hv_nmos w=1u l=7.7u ; unit device, repeated for its own mismatch draw
XM18 x2 va n vss sg13_hv_nmos w=1u l=7.7u ; unit device, repeated for its own mismatch draw

* p to x2 on vb
XM19 x2 vb p vss sg13_hv_nmos w=1u l=7.7u ; nine units a position give G4 = 1.5 G by count, for Q of 0.667
XM20 x2 vb p vss sg13_hv_nmos w=1u l=7.7u ; unit device, repeated for its own mismatch draw
XM21 x2 vb p vss sg13_hv_nmos w=1u l=7.7u ; unit device, repeated for its own mismatch draw
XM22 x2 vb p vss sg13_hv_nmos w=1u l=7.7u ; unit device, repeated for its own mismatch draw
XM23 x2 vb p vss sg13_hv_nmos w=1u l=7.7u ; unit device, repeated for its own mismatch draw
XM24 x2 vb p vss sg13_hv_nmos w=1u l=7.7u ; unit device, repeated for its own mismatch draw
XM25 x2 vb p vss sg13_hv_nmos w=1u l=7.7u ; unit device, repeated for its own mismatch draw
XM26 x2 vb p vss sg13_hv_nmos w=1u l=7.7u ; unit device, repeated for its own mismatch draw
XM27 x2 vb p vss sg13_hv_nmos w=1u l=7.7u ; unit device, repeated for its own mismatch draw

* n to x1 on vb
XM28 x1 vb n vss sg13_hv_nmos w=1u l=7.7u ; nine units a position give G4 = 1.5 G by count, for Q of 0.667
XM29 x1 vb n vss sg13_hv_nmos w=1u l=7.7u ; unit device, repeated for its own mismatch draw
XM30 x1 vb n vss sg13_hv_nmos w=1u l=7.7u ; unit device, repeated for its own mismatch draw
XM31 x1 vb n vss sg13_hv_nmos w=1u l=7.7u ; unit device, repeated for its own mismatch draw
XM32 x1 vb n vss sg13_hv_nmos w=1u l=7.7u ; unit device, repeated for its own mismatch draw
XM33 x1 vb n vss sg13_hv_nmos w=1u l=7.7u ; unit device, repeated for its own mismatch draw
XM34 x1 vb n vss sg13_hv_nmos w=1u l=7.7u ; unit device, repeated for its own mismatch draw
XM35 x1 vb n vss sg13_hv_nmos w=1u l=7.7u ; unit device, repeated for its own mismatch draw
XM36 x1 vb n vss sg13_hv_nmos w=1u l=7.7u ; unit device, repeated for its own mismatch draw

.ends quad4
