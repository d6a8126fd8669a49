* Replica trim DAC
.subckt trim_dac t0 t1 t2 t3 ib isnk isrc vdd vss

* Set the unit cell
XM1 ib ib vss vss sg13_hv_nmos w=1.2u l=14u ; 35 unit cells take 10 uA, so one cell carries bit 3
XM2 ib ib vss vss sg13_hv_nmos w=1.2u l=14u ; diode cell
XM3 ib ib vss vss sg13_hv_nmos w=1.2u l=14u ; diode cell
XM4 ib ib vss vss sg13_hv_nmos w=1.2u l=14u ; diode cell
XM5 ib ib vss vss sg13_hv_nmos w=1.2u l=14u ; diode cell
XM6 ib ib vss vss sg13_hv_nmos w=1.2u l=14u ; diode cell
XM7 ib ib vss vss sg13_hv_nmos w=1.2u l=14u ; diode cell
XM8 ib ib vss vss sg13_hv_nmos w=1.2u l=14u ; diode cell
XM9 ib ib vss vss sg13_hv_nmos w=1.2u l=14u ; diode cell
XM10 ib ib vss vss sg13_hv_nmos w=1.2u l=14u ; diode cell
XM11 ib ib vss vss sg13_hv_nmos w=1.2u l=14u ; diode cell
XM12 ib ib vss vss sg13_hv_nmos w=1.2u l=14u ; diode cell
XM13 ib ib vss vss sg13_hv_nmos w=1.2u l=14u ; diode cell
XM14 ib ib vss vss sg13_hv_nmos w=1.2u l=14u ; diode cell
XM15 ib ib vss vss sg13_hv_nmos w=1.2u l=14u ; diode cell
XM16 ib ib vss vss sg13_hv_nmos w=1.2u l=14u ; diode cell
XM17 ib ib vss vss sg13_hv_nmos w=1.2u l=14u ; diode cell
XM18 ib ib vss vss sg13_hv_nmos w=1.2u l=14u ; diode cell
XM19 ib ib vss vss sg13_hv_nmos w=1.2u l=14u ; diode cell
XM20 ib ib vss vss sg13_hv_nmos w=1.2u l=14u ; diode cell
XM21 ib ib vss vss sg13_hv_nmos w=1.2u l=14u ; diode cell
XM22 ib ib vss vss sg13_hv_nmos w=1.2u l=14u ; diode cell
XM23 ib ib vss vss sg13_hv_nmos w=1.2u l=14u ; diode cell
XM24 ib ib vss vss sg13_hv_nmos w=1.2u l=14u ; diode cell
XM25 ib ib vss vss sg13_hv_nmos w=1.2u l=14u ; diode cell
XM26 ib ib vss vss sg13_hv_nmos w=1.2u l=14u ; diode cell
XM27 ib ib vss vss sg13_hv_nmos w=1.2u l=14u ; diode cell
XM28 ib ib vss vss sg13_hv_nmos w=1.2u l=14u ; diode cell
XM29 ib ib vss vss sg13_hv_nmos w=1.2u l=14u ; diode cell
XM30 ib ib vss vss sg13_hv_nmos w=1.2u l=14u ; diode cell
XM31 ib ib vss vss sg13_hv_nmos w=1.2u l=14u ; diode cell
XM32 ib ib vss vss sg13_hv_nmos w=1.2u l=14u ; diode cell
XM33 ib ib vss vss sg13_hv_nmos w=1.2u l=14u ; diode cell
XM34 ib ib vss vss sg13_hv_nmos w=1.2u l=14u ; diode cell
XM35 ib ib vss vss sg13_hv_nmos w=1.2u l=14u ; diode cell

* Add the fixed 0.88
XM36 sum ib vss vss sg13_hv_nmos w=1.2u l=14u ; fixed cell, five of them and XM41 make 0.88 of the nominal 1.674 uA
XM37 sum ib vss vss sg13_hv_nmos w=1.2u l=14u ; fixed cell
XM38 sum ib vss vss sg13_hv_nmos w=1.2u l=14u ; fixed cell
XM39 sum ib vss vss sg13_hv_nmos w=1.2u l=14u ; fixed cell
XM40 sum ib vss vss sg13_hv_nmos w=1.2u l=14u ; fixed cell
XM41 sum ib vss vss sg13_hv_nmos w=1.2u l=118u ; 0.12 of a cell by its length

* Weight the bits
XM42 d3 ib vss vss sg13_hv_nmos w=1.2u l=14u ; bit 3, one cell, 8 LSB
XM43 d2 ib vss vss sg13_hv_nmos w=1.2u l=28u ; bit 2, twice the cell length
XM44 d1 ib vss vss sg13_hv_nmos w=1.2u l=56u ; bit 1
XM45 d0 ib vss vss sg13_hv_nmos w=1.2u l=112u ; bit 0, one LSB of 2.1 percent

* Switch the bits
XM46 sum t3 d3 vss sg13_hv_nmos w=2u l=1u ; on at vdd, a few mV across at these currents
XM47 sum t2 d2 vss sg13_hv_nmos w=2u l=1u ; bit 2 switch
XM48 sum t1 d1 vss sg13_hv_nmos w=2u l=1u ; bit 1 switch
XM49 sum t0 d0 vss sg13_hv_nmos w=2u l=1u ; bit 0 switch

* Source into isrc
XM50 sum sum vdd vdd sg13_hv_pmos w=8u l=30u ; diode takes the summed current, long for low channel-length error
XM51 isrc sum vdd vdd sg13_hv_pmos w=8u l=30u ; matched to XM50
XM52 nd sum vdd vdd sg13_hv_pmos w=8u l=30u ; matched to XM50, feeds the sink copy

* Sink from isnk
XM53 nd nd vss vss sg13_hv_nmos w=4u l=30u ; diode for the sink copy
XM54 isnk nd vss vss sg13_hv_nmos w=4u l=30u ; matched to XM53

* Add wire loads
XCW1 sum vss cparasitic c=20f ; wire estimate
XCW2 isrc vss cparasitic c=20f ; wire estimate
XCW3 isnk vss cparasitic c=20f ; wire estimate

.ends trim_dac
