* Differential current voltage conveyor
.subckt dcvc x1 x2 z o vcm ib vdd vss params: xs=1 rl=80u os=1

* bias mirrors
XMB1 ib ib vss vss sg13_hv_nmos w=4u l=2u ; takes the 10 uA bias, 4/2 unit sets 10 uA per mirror unit
XMB2 pb ib vss vss sg13_hv_nmos w=4u l=2u ; one unit into the PMOS bias diode
XMB3 pb pb vdd vdd sg13_hv_pmos w=20u l=2u ; PMOS unit of 10 uA
XMB4 cn cn vss vss sg13_hv_nmos w=1u l=6u ; low W/L diode puts the NMOS cascode sources near 0.5 V
XMB5 cn pb vdd vdd sg13_hv_pmos w=10u l=2u ; 5 uA into the cascode diode
XMB6 cp cp vdd vdd sg13_hv_pmos w=1u l=8u ; low W/L diode leaves room for the Z mirror degeneration under the PMOS cascodes
XMB7 cp ib vss vss sg13_hv_nmos w=2u l=2u ; 5 uA out of the cascode diode
XMB8 nd nd sn vss sg13_hv_nmos w=40u l=4u ; degenerated diode for the follower sinks
XRB8 sn vss vss rppd w=2u l=346u ; 0.45 V at 10 uA, so the sink noise is near 4kT/R and its match is set by the resistor
XMB9 nd pb vdd vdd sg13_hv_pmos w=20u l=2u ; 10 uA into the sink diode
XMB10 pd pd sp vdd sg13_hv_pmos w=20u l=4u ; degenerated diode for the X pull-ups
XRB10 vdd sp vss rppd w=1u l=230u ; 0.6 V at 10 uA, as the sink diode
XMB11 pd ib vss vss sg13_hv_nmos w=4u l=2u ; 10 uA out of the pull-up diode

* reference follower
XMR vg vg vcm vcm sg13_hv_pmos w={xs*80u} l=4u ; half an X follower at half its current, so X1 and X2 copy vcm
XMRS vg ib vss vss sg13_hv_nmos w={xs*2u} l=2u ; half unit
XCWR vg vss cparasitic c=20f ; wire estimate
XCG vg vss cap_cmim w=36u l=36u ; holds the follower gates still, because their Cgs couples X into vg and the loop rang with large followers

* X1 follower
XM1A d1 vg x1 x1 sg13_hv_pmos w={xs*160u} l=4u ; same current density as the reference follower, large against X offset and flicker
XM1AS d1 nd s1a vss sg13_hv_nmos w={xs*40u} l=4u ; one unit per scale
XR1AS s1a vss vss rppd w={xs*2u} l=346u ; degeneration, as the sink diode
XM1AB x1 pd p1a vdd sg13_hv_pmos w={xs*30u} l=4u ; follower current plus the shunt quiescent current, 1.5 units
XR1AB vdd p1a vss rppd w={xs*1.5u} l=230u ; degeneration, as the pull-up diode
XM2A k1 d1 n2a vss sg13_hv_nmos w={xs*15u} l=2u ; local feedback shunt, absorbs the X current
XR2A n2a vss vss rppd w={xs*1u} l=92u ; 0.12 V at the 5 uA quiescent current sets the copy match against Vt and leaves the follower 0.25 V at ss
XM2AC x1 cn k1 vss sg13_hv_nmos w={xs*10u} l=1u ; cascode matches the shunt drain to its copies

* X2 follower
XM1B d2 vg x2 x2 sg13_hv_pmos w={xs*160u} l=4u ; same current density as the reference follower, large against X offset and flicker
XM1BS d2 nd s1b vss sg13_hv_nmos w={xs*40u} l=4u ; one unit per scale
XR1BS s1b vss vss rppd w={xs*2u} l=346u ; degeneration, as the sink diode
XM1BB x2 pd p1b vdd sg13_hv_pmos w={xs*30u} l=4u ; follower current plus the shunt quiescent current, 1.5 units
XR1BB vdd p1b vss rppd w={xs*1.5u} l=230u ; degeneration, as the pull-up diode
XM2B k2 d2 n2b vss sg13_hv_nmos w={xs*15u} l=2u ; local feedback shunt, absorbs the X current
XR2B n2b vss vss rppd w={xs*1u} l=92u ; as XR2A
XM2BC x2 cn k2 vss sg13_hv_nmos w={xs*10u} l=1u ; cascode matches the shunt drain to its copies
XCWX1 x1 vss cparasitic c=30f ; wire estimate
XCWX2 x2 vss cparasitic c=30f ; wire estimate

* Z mirrors
XMZA kz1 d1 nza vss sg13_hv_nmos w={xs*15u} l=2u ; copy of the X1 shunt
XRZA nza vss vss rppd w={xs*1u} l=92u ; as XR2A
XMZAC pz cn kz1 vss sg13_hv_nmos w={xs*10u} l=1u ; cascode
XMZP qz1 pz zp1 vdd sg13_hv_pmos w={xs*10u} l=2u ; turns the X1 copy round to source into Z
XRZP vdd zp1 vss rppd w={xs*1u} l=231u ; 0.3 V of degeneration sets the match and noise of the turn-round
XMZPC pz cp qz1 vdd sg13_hv_pmos w={xs*20u} l=0.5u ; cascode, its drain closes the diode
XMZO qz2 pz zp2 vdd sg13_hv_pmos w={xs*10u} l=2u ; X1 current out of Z
XRZO vdd zp2 vss rppd w={xs*1u} l=231u ; as XRZP
XCZP vdd zp1 cap_cmim w={xs*32u} l=32u ; bypasses XRZP above about 2 MHz, because the degenerated turn-round alone rang in the unity-gain loop
XCZO vdd zp2 cap_cmim w={xs*32u} l=32u ; as XCZP
XMZOC z cp qz2 vdd sg13_hv_pmos w={xs*20u} l=0.5u ; cascode for R_Z
XMZB kz2 d2 nzb vss sg13_hv_nmos w={xs*15u} l=2u ; copy of the X2 shunt, sinks from Z
XRZB nzb vss vss rppd w={xs*1u} l=92u ; as XR2A
XMZBC z cn kz2 vss sg13_hv_nmos w={xs*10u} l=1u ; cascode for R_Z
XCWZ z vss cparasitic c=30f ; wire estimate
XCZ z vss cap_cmim w=44u l=44u ; 2.9 pF keeps G/CpZ below the 9 MHz p_i of the degenerated mirrors, so a unity-gain quad amplifier settles within 10 % overshoot

* common-mode sense
XMSA ks1 d1 nsa vss sg13_hv_nmos w={xs*7.5u} l=2u ; half copy of the X1 shunt
XRSA nsa vss vss rppd w={xs*1u} l=184u ; twice XR2A, for the same drop at half the current
XMSAC s cn ks1 vss sg13_hv_nmos w={xs*5u} l=1u ; cascode
XMSB ks2 d2 nsb vss sg13_hv_nmos w={xs*7.5u} l=2u ; half copy of the X2 shunt
XRSB nsb vss vss rppd w={xs*1u} l=184u ; as XRSA
XMSBC s cn ks2 vss sg13_hv_nmos w={xs*5u} l=1u ; cascode
XMSR s pb vdd vdd sg13_hv_pmos w={xs*10u} l=2u ; one shunt quiescent current, the sum of the half copies
XCS s vss cap_cmim w=28u l=28u ; dominant pole of the return loop, twice the area for margin against the slower shunt node

* class-AB return driver
XMDA vss s ua ua sg13_hv_pmos w=10u l=0.5u ; level shift up for the NMOS output gate
XMDAB ua pb vdd vdd sg13_hv_pmos w=10u l=2u ; 5 uA
XMDB vdd s la vss sg13_hv_nmos w=2.5u l=0.5u ; level shift down for the PMOS output gate
XMDBS la ib vss vss sg13_hv_nmos w=2u l=2u ; 5 uA
XMDN vdd ua r vss sg13_hv_nmos w={xs*5u} l=0.5u ; sources the return current
XMDP vss la r r sg13_hv_pmos w={xs*20u} l=0.5u ; sinks the return current

* return split
XRR1 r x1 vss rppd w=2u l={2*rl} ; matched pair splits the return in the same ratio on both half-cycles, twice rl to halve its 4kT/R current into X
XRR2 r x2 vss rppd w=2u l={2*rl} ; as XRR1

* matched-pair buffer
XM18 t pb vdd vdd sg13_hv_pmos w={os*40u} l=2u ; tail of the matched pair
XM16 n16 z t t sg13_hv_pmos w={os*20u} l=1u ; follower from Z
XM17 c o t t sg13_hv_pmos w={os*20u} l=1u ; follower from O, matched to the one from Z
XM20 n16 n16 vss vss sg13_hv_nmos w={os*4u} l=2u ; forces the two follower currents equal
XM21 c n16 vss vss sg13_hv_nmos w={os*4u} l=2u ; forces the two follower currents equal
XCC c vss cap_cmim w=20u l=20u ; sets the buffer bandwidth below the output pole of a 5 pF load

* class-AB output
XMOA vss c uo uo sg13_hv_pmos w=10u l=0.5u ; level shift up for the NMOS output gate
XMOAB uo pb vdd vdd sg13_hv_pmos w=20u l=2u ; 10 uA
XMOB vdd c lo vss sg13_hv_nmos w=2.5u l=0.5u ; level shift down for the PMOS output gate
XMOBS lo ib vss vss sg13_hv_nmos w=4u l=2u ; 10 uA
XMON vdd uo o vss sg13_hv_nmos w={os*30u} l=0.5u ; sources the load current, wide against its body effect for about 30 uA quiescent
XMOP vss lo o o sg13_hv_pmos w={os*80u} l=0.5u ; sinks the load current
XCWO o vss cparasitic c=30f ; wire estimate

.ends dcvc
