* Filter internal nodes at large swing
.include cells.inc
.include fixture.inc
.include nodeset.inc

.param vpk=0.1

.control
tran 100n 250u 0 100n
set wr_singlescale
set wr_vecnames

* differential pairs in signal order
let in = v(inp)-v(inn)
let x1 = v(xdut.x11)-v(xdut.x12)
let z1 = v(xdut.z1p)-v(xdut.z1n)
let gate1 = v(xdut.xcore1.xdcvc1.cpo)-v(xdut.xcore1.xdcvc1.cno)
let bp = v(bpp)-v(bpn)
let x2 = v(xdut.x21)-v(xdut.x22)
let z2 = v(xdut.z2p)-v(xdut.z2n)
let gate2 = v(xdut.xdcvc2.cpo)-v(xdut.xdcvc2.cno)
let out = v(outp)-v(outn)
wrdata clip_pairs.dat in x1 z1 gate1 bp x2 z2 gate2 out

* single-ended nodes of both DCVCs
let z1p = v(xdut.z1p)
let z1n = v(xdut.z1n)
let bpp = v(bpp)
let bpn = v(bpn)
let z2p = v(xdut.z2p)
let z2n = v(xdut.z2n)
let outp = v(outp)
let outn = v(outn)
let dcvc1_tp = v(xdut.xcore1.xdcvc1.tp)
let dcvc1_tn = v(xdut.xcore1.xdcvc1.tn)
let dcvc1_upo = v(xdut.xcore1.xdcvc1.upo)
let dcvc1_uno = v(xdut.xcore1.xdcvc1.uno)
let dcvc1_lpo = v(xdut.xcore1.xdcvc1.lpo)
let dcvc1_lno = v(xdut.xcore1.xdcvc1.lno)
let dcvc1_d1 = v(xdut.xcore1.xdcvc1.d1)
let dcvc1_d2 = v(xdut.xcore1.xdcvc1.d2)
let dcvc2_tp = v(xdut.xdcvc2.tp)
let dcvc2_tn = v(xdut.xdcvc2.tn)
let dcvc2_upo = v(xdut.xdcvc2.upo)
let dcvc2_uno = v(xdut.xdcvc2.uno)
let dcvc2_lpo = v(xdut.xdcvc2.lpo)
let dcvc2_lno = v(xdut.xdcvc2.lno)
let dcvc2_d1 = v(xdut.xdcvc2.d1)
let dcvc2_d2 = v(xdut.xdcvc2.d2)
wrdata clip_nodes.dat z1p z1n bpp bpn z2p z2n outp outn dcvc1_tp dcvc1_tn dcvc1_upo dcvc1_uno dcvc1_lpo dcvc1_lno dcvc1_d1 dcvc1_d2 dcvc2_tp dcvc2_tn dcvc2_upo dcvc2_uno dcvc2_lpo dcvc2_lno dcvc2_d1 dcvc2_d2
.endc
