* Balanced current voltage conveyor
.subckt dcvc x1 x2 zp zn op on vcm ib vdd vss params: xs=1 rl=80u os=1

* bias mirrors
XMB1 ib ib vss vss sg13_hv_nmos w=4u l=2u ; takes the 10 uA bias, 4/2 unit sets 10 uA per mirror unit
XMB2 pb ib vss vss sg13_hv_nmos w=4u l=2u ; one unit into the PMOS bias diode
XMB3 pb pb vdd vdd sg13_hv_pmos w=20u l=2u ; PMOS unit of 10 uA
XMB4 cn cn vss vss sg13_hv_nmos w=1u l=12u ; low W/L diode puts the NMOS cascode sources near 0.5 V
XMB5 cn pb vdd vdd sg13_hv_pmos w=5u l=2u ; 2.5 uA into the cascode diode
XMB6 cp cp vdd vdd sg13_hv_pmos w=1u l=16u ; low W/L diode leaves room for the Z mirror degeneration under the PMOS cascodes
XMB7 cp ib vss vss sg13_hv_nmos w=1u l=2u ; 2.5 uA out of the cascode diode
XMB8 nd nd sn vss sg13_hv_nmos w=40u l=4u ; degenerated diode for the follower sinks
XRB8 sn vss vss rppd w=2u l=346u ; 0.45 V at 10 uA, so the sink noise is near 4kT/R and its match is set by the resistor
XMB9 nd pb vdd vdd sg13_hv_pmos w=20u l=2u ; 10 uA into the sink diode
XMB10 pd pd sp vdd sg13_hv_pmos w=20u l=4u ; degenerated diode for the X pull-ups
XRB10 vdd sp vss rppd w=1u l=230u ; 0.6 V at 10 uA, as the sink diode
XMB11 pd ib vss vss sg13_hv_nmos w=4u l=2u ; 10 uA out of the pull-up diode

* reference follower
XMR vg vg vcm vcm sg13_hv_pmos w=46u l=4u ng=2 ; an X follower scaled to 5 uA at the same current density, so X1 and X2 copy vcm
XMRS vg ib vss vss sg13_hv_nmos w=2u l=2u ; 5 uA
XCWR vg vss cparasitic c=20f ; wire estimate
XCG vg vss cap_cmim w=36u l=36u ; holds the follower gates still, because their Cgs couples X into vg

* X1 follower
XM1A d1 vg x1 x1 sg13_hv_pmos w=320u l=4u ng=16 ; 35 uA and a large gate for the X1 - X2 noise, the same in both cells
XM1AS d1 nd s1a vss sg13_hv_nmos w=140u l=4u ng=8 ; three and a half sink units
XR1AS s1a vss vss rppd w=7u l=346u ; degeneration, as the sink diode
XM1AB x1 pd p1a vdd sg13_hv_pmos w={70u+xs*10u} l=4u ; follower current plus the shunt quiescent current
XR1AB vdd p1a vss rppd w={3.5u+xs*0.5u} l=230u ; degeneration, as the pull-up diode
XM2A k1 d1 n2a vss sg13_hv_nmos w={xs*15u} l=2u ; local feedback shunt, 5 uA quiescent per unit of xs
XR2A n2a vss vss rppd w={xs*1u} l=92u ; 0.12 V sets the copy match against Vt and leaves the follower 0.25 V at ss
XM2AC x1 cn k1 vss sg13_hv_nmos w={xs*10u} l=1u ; cascode matches the shunt drain to its copies

* X2 follower
XM1B d2 vg x2 x2 sg13_hv_pmos w=320u l=4u ng=16 ; as XM1A
XM1BS d2 nd s1b vss sg13_hv_nmos w=140u l=4u ng=8 ; as XM1AS
XR1BS s1b vss vss rppd w=7u l=346u ; as XR1AS
XM1BB x2 pd p1b vdd sg13_hv_pmos w={70u+xs*10u} l=4u ; as XM1AB
XR1BB vdd p1b vss rppd w={3.5u+xs*0.5u} l=230u ; as XR1AB
XM2B k2 d2 n2b vss sg13_hv_nmos w={xs*15u} l=2u ; as XM2A
XR2B n2b vss vss rppd w={xs*1u} l=92u ; as XR2A
XM2BC x2 cn k2 vss sg13_hv_nmos w={xs*10u} l=1u ; as XM2AC
XCWX1 x1 vss cparasitic c=30f ; wire estimate
XCWX2 x2 vss cparasitic c=30f ; wire estimate

* Z+ mirrors
XMPA kpa d1 npa vss sg13_hv_nmos w={xs*15u} l=2u ; copy of the X1 shunt, the size of XM2A for a 1:1 copy
XRPA npa vss vss rppd w={xs*1u} l=92u ; as XR2A
XMPAC gp cn kpa vss sg13_hv_nmos w={xs*10u} l=1u ; as XM2AC, so the copy drain sits where the shunt drain does
XMPD qpd gp spd vdd sg13_hv_pmos w={xs*10u} l=2u ; the size of XMPO, so the turn-round copies 1:1; l = 2 um for match at low current
XRPD vdd spd vss rppd w={xs*1u} l=231u ; 0.3 V of degeneration sets the match and noise of the turn-round
XMPDC gp cp qpd vdd sg13_hv_pmos w={xs*20u} l=0.5u ; cascode, its drain closes the diode
XMPO qpo gp spo vdd sg13_hv_pmos w={xs*10u} l=2u ; the size of XMPD, a 1:1 copy of the X1 current into Z+
XRPO vdd spo vss rppd w={xs*1u} l=231u ; as XRPD
XCPD vdd spd cap_cmim w={xs*32u} l=32u ; bypasses XRPD above about 2 MHz, because the degenerated turn-round alone rang in the unity-gain loop
XCPO vdd spo cap_cmim w={xs*32u} l=32u ; as XCPD
XMPOC zp cp qpo vdd sg13_hv_pmos w={xs*20u} l=0.5u ; as XMPDC, raises R_Z by its gain; l = 0.5 um keeps its capacitance at Z+ small
XMPB kpb d2 npb vss sg13_hv_nmos w={xs*15u} l=2u ; copy of the X2 shunt, sinks from Z+; the size of XM2B for a 1:1 copy
XRPB npb vss vss rppd w={xs*1u} l=92u ; as XR2A
XMPBC zp cn kpb vss sg13_hv_nmos w={xs*10u} l=1u ; as XM2AC, raises R_Z and keeps the copy drain where the shunt drain is

* Z- mirrors
XMNB knb d2 nnb vss sg13_hv_nmos w={xs*15u} l=2u ; copy of the X2 shunt, the size of XM2B for a 1:1 copy
XRNB nnb vss vss rppd w={xs*1u} l=92u ; as XR2A
XMNBC gn cn knb vss sg13_hv_nmos w={xs*10u} l=1u ; as XMPAC
XMND qnd gn snd vdd sg13_hv_pmos w={xs*10u} l=2u ; as XMPD
XRND vdd snd vss rppd w={xs*1u} l=231u ; as XRPD
XMNDC gn cp qnd vdd sg13_hv_pmos w={xs*20u} l=0.5u ; cascode, its drain closes the diode
XMNO qno gn sno vdd sg13_hv_pmos w={xs*10u} l=2u ; as XMPO, a 1:1 copy of the X2 current into Z-
XRNO vdd sno vss rppd w={xs*1u} l=231u ; as XRPD
XCND vdd snd cap_cmim w={xs*32u} l=32u ; as XCPD
XCNO vdd sno cap_cmim w={xs*32u} l=32u ; as XCPD
XMNOC zn cp qno vdd sg13_hv_pmos w={xs*20u} l=0.5u ; as XMPOC
XMNA kna d1 nna vss sg13_hv_nmos w={xs*15u} l=2u ; copy of the X1 shunt, sinks from Z-; the size of XM2A for a 1:1 copy
XRNA nna vss vss rppd w={xs*1u} l=92u ; as XR2A
XMNAC zn cn kna vss sg13_hv_nmos w={xs*10u} l=1u ; as XMPBC

* Z capacitance
XCZP zp vss cap_cmim w=90u l=90u ; 12 pF puts the unity-gain crossover 2G/CpZ near 1.3 MHz, where p_i and p_v lag little even at ff
XCZN zn vss cap_cmim w=90u l=90u ; as XCZP
XCWZP zp vss cparasitic c=30f ; wire estimate
XCWZN zn vss cparasitic c=30f ; wire estimate

* X common-mode sense
XMSA ks1 d1 nsa vss sg13_hv_nmos w={xs*3.75u} l=2u ; quarter copy of the X1 shunt
XRSA nsa vss vss rppd w={xs*1u} l=368u ; four times XR2A, for the same drop at a quarter of the current
XMSAC s cn ks1 vss sg13_hv_nmos w={xs*2.5u} l=1u ; a quarter of XM2AC, the same current density for the quarter copy
XMSB ks2 d2 nsb vss sg13_hv_nmos w={xs*3.75u} l=2u ; quarter copy of the X2 shunt
XRSB nsb vss vss rppd w={xs*1u} l=368u ; as XRSA
XMSBC s cn ks2 vss sg13_hv_nmos w={xs*2.5u} l=1u ; as XMSAC
XMSR s pb vdd vdd sg13_hv_pmos w={xs*5u} l=2u ; half a shunt quiescent current, the sum of the quarter copies
XCS s vss cap_cmim w={28u*sqrt(xs)} l={28u*sqrt(xs)} ; dominant pole of the return loop, its area scaled with the sense copies and drivers so the crossover stays under 1 MHz, clear of the X nodes and level shifts

* class-AB return driver
XMDA vss s ua ua sg13_hv_pmos w=10u l=0.5u ; level shift up for the NMOS output gate
XMDAB ua pb vdd vdd sg13_hv_pmos w=10u l=2u ; 5 uA
XMDB vdd s la vss sg13_hv_nmos w=3u l=0.6u ; level shift down for the PMOS output gate; l = 0.6 um, the least for an hv NMOS here, and W/L kept
XMDBS la ib vss vss sg13_hv_nmos w=2u l=2u ; 5 uA
XMDN vdd ua r vss sg13_hv_nmos w={xs*6u} l=0.6u ; scaled with xs like the shunt currents it returns; l = 0.6 um, the least for an hv NMOS here, keeps the return loop fast
XMDP vss la r r sg13_hv_pmos w={xs*20u} l=0.5u ; four times the W/L of XMDN for the PMOS mobility, so both half-cycles return alike

* return split
XRR1 r x1 vss rppd w=2u l={2*rl} ; matched pair splits the return in the same ratio on both half-cycles, twice rl to halve its 4kT/R current into X
XRR2 r x2 vss rppd w=2u l={2*rl} ; as XRR1

* railed-pair rescue
* A Z pair split to opposite rails draws up to 330 uA out of each X node through the quads' square-law term.
* When either shunt falls below half its quiescent current, its gate node rises and both X nodes get the same rescue current.
* Each pair's drains hang from a PMOS diode, so no rescue gate near vss faces vdd: 2.97 V at most at ff against 3.52 V with the drains on vdd.
XMQA kq1 d1 nqa vss sg13_hv_nmos w=1.5u l=2u ; tenth of a unit shunt, 0.5 uA at rest
XRQA nqa vss vss rppd w=1u l=920u ; same drop as XR2A
XMQAC gq1 cn kq1 vss sg13_hv_nmos w=1u l=1u ; a tenth of a unit XM2AC, the same current density for the tenth copy
XMQAS gq1 pb vdd vdd sg13_hv_pmos w=1u l=4u ; 0.25 uA threshold
XCQA gq1 vss cap_cmim w=58u l=58u ; dominant pole of the rescue loop
XMQB kq2 d2 nqb vss sg13_hv_nmos w=1.5u l=2u ; as XMQA
XRQB nqb vss vss rppd w=1u l=920u ; as XRQA
XMQBC gq2 cn kq2 vss sg13_hv_nmos w=1u l=1u ; as XMQAC
XMQBS gq2 pb vdd vdd sg13_hv_pmos w=1u l=4u ; as XMQAS
XCQB gq2 vss cap_cmim w=58u l=58u ; as XCQA
XMXA rxa rxa vdd vdd sg13_hv_pmos w=60u l=0.5u ng=6 ; diode feeds the gq1 pair, 0.55 V under vdd at rest at ff so no gate sees vdd to vss; wide for 1.3 V at 700 uA at ss
XMXAS rxa ib vss vss sg13_hv_nmos w=1u l=5u ; 1 uA bleed defines the diode drop at rest
XMX1A rxa gq1 x1 vss sg13_hv_nmos w=20u l=1u ; off at rest, gate near vss
XMX2A rxa gq1 x2 vss sg13_hv_nmos w=20u l=1u ; same current into X2, so the rescue is common mode
XMXB rxb rxb vdd vdd sg13_hv_pmos w=60u l=0.5u ng=6 ; as XMXA, feeds the gq2 pair
XMXBS rxb ib vss vss sg13_hv_nmos w=1u l=5u ; as XMXAS
XMX1B rxb gq2 x1 vss sg13_hv_nmos w=20u l=1u ; as XMX1A
XMX2B rxb gq2 x2 vss sg13_hv_nmos w=20u l=1u ; as XMX2A

* Z+ buffer
XMP18 tp pb vdd vdd sg13_hv_pmos w={os*40u} l=2u ; tail of the matched pair
XMP16 np16 zp tp tp sg13_hv_pmos w={os*20u} l=1u ; half the tail current, matched to XMP17; l = 1 um for match with little gate capacitance at Z+
XMP17 cpo op tp tp sg13_hv_pmos w={os*20u} l=1u ; follower from O+, matched to the one from Z+
XMP20 np16 np16 vss vss sg13_hv_nmos w={os*4u} l=2u ; forces the two follower currents equal
XMP21 cpo np16 vss vss sg13_hv_nmos w={os*4u} l=2u ; forces the two follower currents equal
XCPC cpo vss cap_cmim w=20u l=20u ; sets the buffer bandwidth below the output pole of a 5 pF load
XMPOA vss cpo upo upo sg13_hv_pmos w=10u l=0.5u ; level shift up for the NMOS output gate
XMPOAB upo pb vdd vdd sg13_hv_pmos w=10u l=2u ; 5 uA
XMPOB vdd cpo lpo vss sg13_hv_nmos w=3u l=0.6u ; level shift down for the PMOS output gate; l = 0.6 um, the least for an hv NMOS here, and W/L kept
XMPOBS lpo ib vss vss sg13_hv_nmos w=2u l=2u ; 5 uA
XMPON vdd upo op vss sg13_hv_nmos w={os*36u} l=0.6u ; sources the load current, wide against its body effect; l = 0.6 um, the least for an hv NMOS here, and W/L kept
XMPOP vss lpo op op sg13_hv_pmos w={os*80u} l=0.5u ; about 2.7 times the W/L of XMPON for the PMOS mobility, so it sinks what XMPON sources
XCWOP op vss cparasitic c=30f ; wire estimate

* Z- buffer
XMN18 tn pb vdd vdd sg13_hv_pmos w={os*40u} l=2u ; as XMP18
XMN16 nn16 zn tn tn sg13_hv_pmos w={os*20u} l=1u ; as XMP16, from Z-
XMN17 cno on tn tn sg13_hv_pmos w={os*20u} l=1u ; follower from O-, matched to the one from Z-
XMN20 nn16 nn16 vss vss sg13_hv_nmos w={os*4u} l=2u ; as XMP20
XMN21 cno nn16 vss vss sg13_hv_nmos w={os*4u} l=2u ; as XMP21
XCNC cno vss cap_cmim w=20u l=20u ; as XCPC
XMNOA vss cno uno uno sg13_hv_pmos w=10u l=0.5u ; as XMPOA
XMNOAB uno pb vdd vdd sg13_hv_pmos w=10u l=2u ; 5 uA
XMNOB vdd cno lno vss sg13_hv_nmos w=3u l=0.6u ; as XMPOB
XMNOBS lno ib vss vss sg13_hv_nmos w=2u l=2u ; 5 uA
XMNON vdd uno on vss sg13_hv_nmos w={os*36u} l=0.6u ; as XMPON
XMNOP vss lno on on sg13_hv_pmos w={os*80u} l=0.5u ; as XMPOP
XCWON on vss cparasitic c=30f ; wire estimate

* Z common-mode sense
XRCP op cs vss rhigh w=1u l=340u ; 500 kohm, negligible against the quad load on the outputs
XRCN on cs vss rhigh w=1u l=340u ; as XRCP

* Z common-mode amplifier
XMCT ct pb vdd vdd sg13_hv_pmos w=4u l=2u ; 2 uA tail
XMC1 c1 cs ct ct sg13_hv_pmos w=20u l=2u ; senses (O+ + O-)/2
XMC2 c2 vcm ct ct sg13_hv_pmos w=20u l=2u ; senses vcm
XMC3 c1 c1 vss vss sg13_hv_nmos w=2u l=2u ; load of the unused side
XMC4 c2 c2 sc4 vss sg13_hv_nmos w=2u l=2u ; diode of the injection mirror
XRC4 sc4 vss vss rhigh w=1u l=340u ; 0.5 V at 1 uA, so the injection noise is near 4kT/R

* Z common-mode injection
* A high output common mode raises the current of XMC2 and sinks more from both Z nodes.
XMJP zp c2 sjp vss sg13_hv_nmos w=6u l=2u ; three times the diode, 3 uA at rest out of Z+, so a Z pair at vss slews up within the start-up limit
XRJP sjp vss vss rhigh w=1u l=113.3u ; a third of XRC4, the same 0.5 V drop
XMJN zn c2 sjn vss sg13_hv_nmos w=6u l=2u ; as XMJP, out of Z-
XRJN sjn vss vss rhigh w=1u l=113.3u ; as XRJP
XMKD pk pk skd vdd sg13_hv_pmos w=2u l=2u ; diode of the standing sources
XRKD vdd skd vss rhigh w=1u l=340u ; 0.5 V at 1 uA
XMKS pk ib vss vss sg13_hv_nmos w=1u l=5u ; 1 uA
XMKP zp pk skp vdd sg13_hv_pmos w=6u l=2u ; three times the diode, 3 uA at rest into Z+, balances XMJP
XRKP vdd skp vss rhigh w=1u l=113.3u ; a third of XRKD, the same 0.5 V drop
XMKN zn pk skn vdd sg13_hv_pmos w=6u l=2u ; as XMKP, into Z-
XRKN vdd skn vss rhigh w=1u l=113.3u ; as XRKP

.ends dcvc
