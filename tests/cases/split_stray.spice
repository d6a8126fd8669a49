# Made by tests/cases/make_split_cases.tcl
.subckt core1 inp inn outp outn x1 x2 zp zn bpp bpn vcm va vb ib vdd vss
X1 xdcvc1_d1 xdcvc1_vg x1 x1 sg13_hv_pmos w=20u l=4u
X2 xdcvc1_kpa xdcvc1_d1 xdcvc1_npa vss sg13_hv_nmos w=36u l=2u
X3 x1 va outp vss sg13_hv_nmos w=0.9u l=3u
X4 x2 vb bpp vss sg13_hv_nmos w=0.9u l=3u
X5 xdcvc1_s1a net_1 vss rppd w=7u l=100u
X6 net_1 vss vss rppd w=7u l=100u
X7 xdcvc1_sn net_2 vss rppd w=2u l=100u
X8 net_2 vss vss rppd
+ w=2u l=100u
X9 xdcvc1_pb xdcvc1_pb vdd vdd sg13_hv_pmos
+ w=20u l=2u
Rfloat0 net_1 0 1e15
Rfloat1 net_2 0 1e15
Cw0 x1 vss 1.2e-16
.ends core1
.subckt dcvc x1 x2 zp zn op on vcm ib vdd vss params: xs=1
XM1A d1 vg x1 x1 sg13_hv_pmos w=320u l=4u ng=16 ; X1 follower
XMB1 ib ib vss vss sg13_hv_nmos w=4u l=2u
XR1AS s1a vss vss rppd w=7u l=346u
XMPA kpa d1 npa vss sg13_hv_nmos w=15u l=2u
.ends dcvc
