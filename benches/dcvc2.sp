* DCVC2 characterisation at its own load

.include ../circuits/dcvc.spice
.include ../circuits/quad.spice
.include ../circuits/quad4.spice

* supplies and references
vdd vdd 0 {vdd}
vcm vcm 0 {vcm}
vvb vb 0 2.88
vhold hold 0 {vcm}

* gate drive for the quads
* A quad with 0.2 V across it stands in for the servo, so Va makes a quad carry G = 47.1 uS at every corner.
vrp rp 0 {vcm+0.1}
vrn rn 0 {vcm-0.1}
vrx1 rx1 0 {vcm}
vrx2 rx2 0 {vcm}
XREP rp rn rx1 rx2 va vb 0 quad
bva vaset 0 v = 2.6 - 0.6*tanh(2e7*(i(vrx1) - i(vrx2) + 9.42u))
rva vaset va 1meg
cva va 0 1n

* Newton alone never converges on these decks, so they go straight to gmin stepping
.option noopiter itl1=30

* DCVC2 with Q2 on X and Q1 on the outputs
ib1 vdd ib1 10u
vdd1 vdd vd1 0
XD xd1 xd2 zp zn op on vcm ib1 vd1 0 dcvc
* ammeters at the X pins, because the quads at X take a few percent of the injected current
vix1 x1 xd1 0
vix2 x2 xd2 0
XDQ2 vcm vcm x1 x2 va vb 0 quad
XDQ1 op on hold hold va vb 0 quad
cop op 0 5p
con on 0 5p
vzp zp 0 dc {vcm} ac 0
vzn zn 0 dc {vcm} ac 0
ix1 0 x1 dc 0 ac 1
ix2 0 x2 dc 0 ac 1 180
iop 0 op dc 0 ac 0
ion 0 on dc 0 ac 0 180

* DCVC2 with Q2 driven from a Z pair split to the rails
* Z is held at vcm, so the X stage must carry the quads' square-law current and still pass a differential current.
ib2 vdd ib2 10u
vdd2 vdd vd2 0
vrailp railp 0 2.1
vrailn railn 0 0.4
XR tx1 tx2 rzp rzn rop ron vcm ib2 vd2 0 dcvc
XRQ2 railp railn tx1 tx2 va vb 0 quad
XRQ1 rop ron hold hold va vb 0 quad
crop rop 0 5p
cron ron 0 5p
vrzp rzp 0 dc {vcm} ac 0
vrzn rzn 0 dc {vcm} ac 0
irx1 0 tx1 dc 0 ac 1
irx2 0 tx2 dc 0 ac 1 180

* DCVC2 released from a Z pair split to the rails
* Switches hold Z+ at vdd and Z- at vss for the first 10 us.
* Q2 feeds the outputs back to X as in the unity-gain amplifier, and Z carries the filter's 150 pF.
ib3 vdd ib3 10u
XU ux1 ux2 uzp uzn uop uon vcm ib3 vdd 0 dcvc
XUQ2 uop uon ux1 ux2 va vb 0 quad
XUQ1 uop uon hold hold va vb 0 quad
cuop uop 0 5p
cuon uon 0 5p
XUCP uzp 0 cap_cmim w=303u l=303u
XUCN uzn 0 cap_cmim w=303u l=303u
vpreset preset 0 dc 1 pwl(0 1 10u 1 10.1u 0)
sup uzp vdd preset 0 preset
sun uzn 0 preset 0 preset
.model preset sw vt=0.5 vh=0.1 ron=1k roff=1e12

.control
set noaskquit

* release from the split rails
* A looser tolerance halves the run time and moves the release by well under 1 us.
option reltol=1e-3
tran 50n 90u
let split = v(uop) - v(uon)
meas tran railed_split_v find split at=10u
meas tran release when split=0.02 fall=1 from=10.1u
let railed_release_us = (release - 10.1u)*1e6
print railed_split_v railed_release_us
option reltol=1e-4


* supply current and the railed X stage from the operating point
let idd_ua = i(vdd1)[0]*1e6
let railed_idd_ua = i(vdd2)[0]*1e6
let railed_x1_mv = 1e3*(v(tx1)[0] - v(vcm)[0])
let railed_x2_mv = 1e3*(v(tx2)[0] - v(vcm)[0])
let railed_iz_ua = 1e6*i(vrzp)[0]
print idd_ua railed_idd_ua railed_x1_mv railed_x2_mv railed_iz_ua

* differential current into X
ac dec 10 10 1g
let idiff = i(vix1) - i(vix2)
let gain = i(vzp)/idiff
let alpha_p = real(gain[0])
let alpha_n = -real(i(vzn)[0]/idiff[0])
let railed_alpha = real(i(vrzp)[0])/2
let size = mag(gain)
let edge = size[0]/sqrt(2)
unlet pole
meas ac pole when size=$&edge fall=1
let p_i_mhz = pole/1e6
let zx_ohm = real((v(x1)[0] - v(x2)[0])/idiff[0])
let zx_1meg_ohm = mag((v(x1)[50] - v(x2)[50])/idiff[50])
print alpha_p alpha_n p_i_mhz railed_alpha zx_ohm zx_1meg_ohm

* noise of X1 - X2 with the quad loads attached
noise v(x1,x2) ix1 dec 1 100 100k
setplot noise1
let noise_100_nv = onoise_spectrum[0]*1e9
let noise_1k_nv = onoise_spectrum[1]*1e9
let noise_100k_nv = onoise_spectrum[3]*1e9
print noise_100_nv noise_1k_nv noise_100k_nv
setplot ac1

* common-mode current into X, with opposite currents into the outputs for Rout
alter ix2 acphase = 0
alter iop acmag = 1
alter ion acmag = 1
ac dec 10 10 1g
let alpha_cm_p = mag(i(vzp)[0])/2
let alpha_cm_n = mag(i(vzn)[0])/2
let alpha_cm_100k = mag(i(vzp)[40])/2
let rout_ohm = mag(v(op)[40])
let rout_n_ohm = mag(v(on)[40])
print alpha_cm_p alpha_cm_n alpha_cm_100k rout_ohm rout_n_ohm

* buffers from opposite drive on Z+ and Z-
alter ix1 acmag = 0
alter ix2 acmag = 0
alter iop acmag = 0
alter ion acmag = 0
alter vzp acmag = 1
alter vzn acmag = 1
alter vzn acphase = 180
ac dec 10 10 1g
let beta_p = real(v(op)[0])
let beta_n = -real(v(on)[0])
let beta_100k_p = mag(v(op)[40])
let beta_100k_n = mag(v(on)[40])
let size = mag(v(op))
let edge = size[0]/sqrt(2)
unlet pole
meas ac pole when size=$&edge fall=last
let p_v_p_mhz = pole/1e6
let size = mag(v(on))
let edge = size[0]/sqrt(2)
unlet pole
meas ac pole when size=$&edge fall=last
let p_v_n_mhz = pole/1e6
let cpz_p_pf = -imag(i(vzp)[50])/(2*pi*1e6)*1e12
let cpz_n_pf = imag(i(vzn)[50])/(2*pi*1e6)*1e12
let rz_p_mohm = -1/real(i(vzp)[0])/1e6
let rz_n_mohm = 1/real(i(vzn)[0])/1e6
print beta_p beta_n beta_100k_p beta_100k_n p_v_p_mhz p_v_n_mhz cpz_p_pf cpz_n_pf rz_p_mohm rz_n_mohm


.endc
.end
