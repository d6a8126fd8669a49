* Servo OTA
.subckt ota inp inn out ib vdd vss

* Bias the tail and cascodes
XM1 ib ib vss vss sg13_hv_nmos w=20u l=90u ; 10 uA diode at the folding sinks' overdrive of about 0.8 V
XM2 bp ib vss vss sg13_hv_nmos w=10u l=90u ; 5 uA into the tail diode
XM3 bp bp vdd vdd sg13_hv_pmos w=28u l=10u ; tail diode, 5 uA
XM4 vcn bp vdd vdd sg13_hv_pmos w=14u l=10u ; 2.5 uA into the cascode bias diode
XM5 vcn vcn vss vss sg13_hv_nmos w=1u l=30u ; long diode puts vcn near 1.8 V and the folding nodes near 0.9 V

* Source the tail
XM6 tail bp vdd vdd sg13_hv_pmos w=28u l=10u ; 5 uA tail, 2.5 uA a side

* Sense inp
XM7 f1 inp tail tail sg13_hv_pmos w=130u l=8u ; 4160 um2 a side for a low pair offset (0.15 mV sigma for the whole OTA in make trim-map), W/L of 65 for near weak inversion
XM8 f1 inp tail tail sg13_hv_pmos w=130u l=8u ; input unit, repeated for its own mismatch draw
XM9 f1 inp tail tail sg13_hv_pmos w=130u l=8u ; input unit, repeated for its own mismatch draw
XM10 f1 inp tail tail sg13_hv_pmos w=130u l=8u ; input unit, repeated for its own mismatch draw

* Sense inn
XM11 f2 inn tail tail sg13_hv_pmos w=130u l=8u ; matched to XM7
XM12 f2 inn tail tail sg13_hv_pmos w=130u l=8u ; input unit, repeated for its own mismatch draw
XM13 f2 inn tail tail sg13_hv_pmos w=130u l=8u ; input unit, repeated for its own mismatch draw
XM14 f2 inn tail tail sg13_hv_pmos w=130u l=8u ; input unit, repeated for its own mismatch draw

* Sink the folded current
XM15 f1 ib vss vss sg13_hv_nmos w=6.5u l=90u ; 3.25 uA at 0.8 V overdrive, low gm holds its share of the offset to 0.06 mV
XM16 f2 ib vss vss sg13_hv_nmos w=6.5u l=90u ; matched to XM15

* Cascode the folds
XM17 d1 vcn f1 vss sg13_hv_nmos w=4u l=2u ; 0.7 uA branch, near threshold for headroom
XM18 out vcn f2 vss sg13_hv_nmos w=4u l=2u ; matched to XM17

* Mirror to the output
XM19 d1 d1 vdd vdd sg13_hv_pmos w=80u l=12u ; weak inversion lets the output reach vdd - 0.1 V, its share of the offset is 0.05 mV
XM20 out d1 vdd vdd sg13_hv_pmos w=80u l=12u ; matched to XM19

* Add wire loads
XCW1 f1 vss cparasitic c=20f ; wire estimate
XCW2 f2 vss cparasitic c=20f ; wire estimate
XCW3 out vss cparasitic c=20f ; wire estimate

.ends ota
