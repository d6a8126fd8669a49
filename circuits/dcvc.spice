* Differential current voltage conveyor
.subckt dcvc x1 x2 z o vcm ib vdd vss params: xs=1 rl=80u os=1

* bias mirrors
XMB1 ib ib vss vss sg13_hv_nmos w=4u l=2u ; takes the 10 uA bias, 4/2 unit sets 10 uA per mirror unit
XMB2 pb ib vss vss sg13_hv_nmos w=4u l=2u ; one unit into the PMOS bias diode
XMB3 pb pb vdd vdd sg13_hv_pmos w=20u l=2u ; PMOS unit of 10 uA, long for matching of the X sources
XMB4 cn cn vss vss sg13_hv_nmos w=1u l=6u ; low W/L diode puts the NMOS cascode sources near 0.5 V
XMB5 cn pb vdd vdd sg13_hv_pmos w=10u l=2u ; 5 uA into the cascode diode
XMB6 cp cp vdd vdd sg13_hv_pmos w=2u l=6u ; low W/L diode puts the PMOS cascode sources near vdd - 0.7 V
XMB7 cp ib vss vss sg13_hv_nmos w=2u l=2u ; 5 uA out of the cascode diode

* reference follower
XMR vg vg vcm vcm sg13_hv_pmos w={xs*20u} l=1u ; half an X follower at half its current, so X1 and X2 copy vcm
XMRS vg ib vss vss sg13_hv_nmos w={xs*2u} l=2u ; half unit
XCWR vg vss cparasitic c=20f ; wire estimate

* X1 follower
XM1A d1 vg x1 x1 sg13_hv_pmos w={xs*40u} l=1u ; same current density as the reference follower, body on its own source
XM1AS d1 ib vss vss sg13_hv_nmos w={xs*4u} l=2u ; one unit per scale
XM1AB x1 pb vdd vdd sg13_hv_pmos w={xs*40u} l=2u ; follower current plus the shunt quiescent current
XM2A k1 d1 vss vss sg13_hv_nmos w={xs*10u} l=1u ; local feedback shunt, absorbs the X current
XM2AC x1 cn k1 vss sg13_hv_nmos w={xs*10u} l=1u ; cascode matches the shunt drain to its copies

* X2 follower
XM1B d2 vg x2 x2 sg13_hv_pmos w={xs*40u} l=1u ; same current density as the reference follower, body on its own source
XM1BS d2 ib vss vss sg13_hv_nmos w={xs*4u} l=2u ; one unit per scale
XM1BB x2 pb vdd vdd sg13_hv_pmos w={xs*40u} l=2u ; follower current plus the shunt quiescent current
XM2B k2 d2 vss vss sg13_hv_nmos w={xs*10u} l=1u ; local feedback shunt, absorbs the X current
XM2BC x2 cn k2 vss sg13_hv_nmos w={xs*10u} l=1u ; cascode matches the shunt drain to its copies
XCWX1 x1 vss cparasitic c=30f ; wire estimate
XCWX2 x2 vss cparasitic c=30f ; wire estimate

* Z mirrors
XMZA kz1 d1 vss vss sg13_hv_nmos w={xs*10u} l=1u ; copy of the X1 shunt
XMZAC pz cn kz1 vss sg13_hv_nmos w={xs*10u} l=1u ; cascode
XMZP qz1 pz vdd vdd sg13_hv_pmos w={xs*20u} l=1u ; turns the X1 copy round to source into Z
XMZPC pz cp qz1 vdd sg13_hv_pmos w={xs*20u} l=0.5u ; cascode, its drain closes the diode
XMZO qz2 pz vdd vdd sg13_hv_pmos w={xs*20u} l=1u ; X1 current out of Z
XMZOC z cp qz2 vdd sg13_hv_pmos w={xs*20u} l=0.5u ; cascode for R_Z
XMZB kz2 d2 vss vss sg13_hv_nmos w={xs*10u} l=1u ; copy of the X2 shunt, sinks from Z
XMZBC z cn kz2 vss sg13_hv_nmos w={xs*10u} l=1u ; cascode for R_Z
XCWZ z vss cparasitic c=30f ; wire estimate
XCZ z vss cap_cmim w=23u l=23u ; keeps G/CpZ well below p_i and p_v, so a unity-gain quad amplifier settles without ringing

* common-mode sense
XMSA ks1 d1 vss vss sg13_hv_nmos w={xs*5u} l=1u ; half copy of the X1 shunt
XMSAC s cn ks1 vss sg13_hv_nmos w={xs*5u} l=1u ; cascode
XMSB ks2 d2 vss vss sg13_hv_nmos w={xs*5u} l=1u ; half copy of the X2 shunt
XMSBC s cn ks2 vss sg13_hv_nmos w={xs*5u} l=1u ; cascode
XMSR s pb vdd vdd sg13_hv_pmos w={xs*20u} l=2u ; one shunt quiescent current, the sum of the half copies
XCS s vss cap_cmim w=20u l=20u ; dominant pole of the return loop

* class-AB return driver
XMDA vss s ua ua sg13_hv_pmos w=10u l=0.5u ; level shift up for the NMOS output gate
XMDAB ua pb vdd vdd sg13_hv_pmos w=10u l=2u ; 5 uA
XMDB vdd s la vss sg13_hv_nmos w=2.5u l=0.5u ; level shift down for the PMOS output gate
XMDBS la ib vss vss sg13_hv_nmos w=2u l=2u ; 5 uA
XMDN vdd ua r vss sg13_hv_nmos w={xs*5u} l=0.5u ; sources the return current
XMDP vss la r r sg13_hv_pmos w={xs*20u} l=0.5u ; sinks the return current

* return split
XRR1 r x1 vss rppd w=2u l={rl} ; matched pair splits the return in the same ratio on both half-cycles
XRR2 r x2 vss rppd w=2u l={rl} ; matched pair splits the return in the same ratio on both half-cycles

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
