* Replica trim DAC
.subckt trim_dac t0 t1 t2 t3 ib isnk isrc lim k2 vdd vss

* Set the unit cell
XM1 ib ib vss vss sg13_hv_nmos w=1.2u l=14u ; 25 unit cells take 10 uA, so one cell carries bit 3, 0.4 uA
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

* Add the fixed 0.88
XM26 sum ib vss vss sg13_hv_nmos w=1.2u l=14u ; fixed cell, five of them and XM31 make 0.88 of the nominal 2.355 uA
XM27 sum ib vss vss sg13_hv_nmos w=1.2u l=14u ; fixed cell
XM28 sum ib vss vss sg13_hv_nmos w=1.2u l=14u ; fixed cell
XM29 sum ib vss vss sg13_hv_nmos w=1.2u l=14u ; fixed cell
XM30 sum ib vss vss sg13_hv_nmos w=1.2u l=14u ; fixed cell
XM31 sum ib vss vss sg13_hv_nmos w=1.2u l=85u ; 0.17 of a cell by its length

* Weight the bits
XM32 sum ib d3 vss sg13_hv_nmos w=1.2u l=14u ; bit 3, one cell, 8 LSB
XM33 sum ib d2 vss sg13_hv_nmos w=1.2u l=28u ; bit 2, twice the cell length
XM34 sum ib d1 vss sg13_hv_nmos w=1.2u l=56u ; bit 1
XM35 sum ib d0 vss sg13_hv_nmos w=1.2u l=112u ; bit 0, one LSB of 2.1 percent

* Pass the trim pins
XM49 g3 lim t3 vss sg13_hv_nmos w=1u l=1u ; gate on the power-down control's limiter, which needs only the supply; passes 0 V and stops a high pin a threshold below lim, at 1.4 to 2.2 V
XM50 g2 lim t2 vss sg13_hv_nmos w=1u l=1u ; bit 2 pass device
XM51 g1 lim t1 vss sg13_hv_nmos w=1u l=1u ; bit 1 pass device
XM52 g0 lim t0 vss sg13_hv_nmos w=1u l=1u ; bit 0 pass device
XM53 g3 k2 vss vss sg13_hv_nmos w=1u l=40u ; copy of the stack current, without which subthreshold current floats g3 up to vdd - 0.2 V
XM54 g2 k2 vss vss sg13_hv_nmos w=1u l=40u ; bit 2 pull-down
XM55 g1 k2 vss vss sg13_hv_nmos w=1u l=40u ; bit 1 pull-down
XM56 g0 k2 vss vss sg13_hv_nmos w=1u l=40u ; bit 0 pull-down

* Switch the bits at their sources
XM36 d3 g3 vss vss sg13_hv_nmos w=20u l=1u ; at the source, where the limited gate level turns it on. Its 0.2 mV drop costs bit 3 under 0.1 % of its current
XM37 d2 g2 vss vss sg13_hv_nmos w=20u l=1u ; bit 2 switch
XM38 d1 g1 vss vss sg13_hv_nmos w=20u l=1u ; bit 1 switch
XM39 d0 g0 vss vss sg13_hv_nmos w=20u l=1u ; bit 0 switch

* Source into isrc
XM40 sum sum vdd vdd sg13_hv_pmos w=8u l=30u ; diode takes the summed current, long for low channel-length error
XM41 isrc sum vdd vdd sg13_hv_pmos w=8u l=30u ; matched to XM40
XM42 nd sum vdd vdd sg13_hv_pmos w=8u l=30u ; matched to XM40, feeds the sink copy

* Sink from isnk
XM43 nd nd vss vss sg13_hv_nmos w=4u l=30u ; diode for the sink copy
XM44 isnk nd vss vss sg13_hv_nmos w=4u l=30u ; matched to XM43

* Add wire loads
XCW1 sum vss cparasitic c=20f ; wire estimate
XCW2 isrc vss cparasitic c=20f ; wire estimate
XCW3 isnk vss cparasitic c=20f ; wire estimate

.ends trim_dac
