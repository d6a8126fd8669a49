* Quad triode margin at full swing
* Made by tools/margin_deck.tcl, which writes every device probe out because ngspice substitutes no variable inside @ names.
.include cells.inc
.include fixture.inc
.include nodeset.inc

* 400 mVpp differential
.param vpk=0.1

.control
save v(outp) v(outn) v(vcm)
save @n.xdut.xcore1.xq1.xm1.nsg13_hv_nmos[vdss] @n.xdut.xcore1.xq1.xm1.nsg13_hv_nmos[vds]
save @n.xdut.xcore1.xq1.xm2.nsg13_hv_nmos[vdss] @n.xdut.xcore1.xq1.xm2.nsg13_hv_nmos[vds]
save @n.xdut.xcore1.xq1.xm3.nsg13_hv_nmos[vdss] @n.xdut.xcore1.xq1.xm3.nsg13_hv_nmos[vds]
save @n.xdut.xcore1.xq1.xm4.nsg13_hv_nmos[vdss] @n.xdut.xcore1.xq1.xm4.nsg13_hv_nmos[vds]
save @n.xdut.xcore1.xq1.xm5.nsg13_hv_nmos[vdss] @n.xdut.xcore1.xq1.xm5.nsg13_hv_nmos[vds]
save @n.xdut.xcore1.xq1.xm6.nsg13_hv_nmos[vdss] @n.xdut.xcore1.xq1.xm6.nsg13_hv_nmos[vds]
save @n.xdut.xcore1.xq1.xm7.nsg13_hv_nmos[vdss] @n.xdut.xcore1.xq1.xm7.nsg13_hv_nmos[vds]
save @n.xdut.xcore1.xq1.xm8.nsg13_hv_nmos[vdss] @n.xdut.xcore1.xq1.xm8.nsg13_hv_nmos[vds]
save @n.xdut.xcore1.xq1.xm9.nsg13_hv_nmos[vdss] @n.xdut.xcore1.xq1.xm9.nsg13_hv_nmos[vds]
save @n.xdut.xcore1.xq1.xm10.nsg13_hv_nmos[vdss] @n.xdut.xcore1.xq1.xm10.nsg13_hv_nmos[vds]
save @n.xdut.xcore1.xq1.xm11.nsg13_hv_nmos[vdss] @n.xdut.xcore1.xq1.xm11.nsg13_hv_nmos[vds]
save @n.xdut.xcore1.xq1.xm12.nsg13_hv_nmos[vdss] @n.xdut.xcore1.xq1.xm12.nsg13_hv_nmos[vds]
save @n.xdut.xcore1.xq1.xm13.nsg13_hv_nmos[vdss] @n.xdut.xcore1.xq1.xm13.nsg13_hv_nmos[vds]
save @n.xdut.xcore1.xq1.xm14.nsg13_hv_nmos[vdss] @n.xdut.xcore1.xq1.xm14.nsg13_hv_nmos[vds]
save @n.xdut.xcore1.xq1.xm15.nsg13_hv_nmos[vdss] @n.xdut.xcore1.xq1.xm15.nsg13_hv_nmos[vds]
save @n.xdut.xcore1.xq1.xm16.nsg13_hv_nmos[vdss] @n.xdut.xcore1.xq1.xm16.nsg13_hv_nmos[vds]
save @n.xdut.xcore1.xq3.xm1.nsg13_hv_nmos[vdss] @n.xdut.xcore1.xq3.xm1.nsg13_hv_nmos[vds]
save @n.xdut.xcore1.xq3.xm2.nsg13_hv_nmos[vdss] @n.xdut.xcore1.xq3.xm2.nsg13_hv_nmos[vds]
save @n.xdut.xcore1.xq3.xm3.nsg13_hv_nmos[vdss] @n.xdut.xcore1.xq3.xm3.nsg13_hv_nmos[vds]
save @n.xdut.xcore1.xq3.xm4.nsg13_hv_nmos[vdss] @n.xdut.xcore1.xq3.xm4.nsg13_hv_nmos[vds]
save @n.xdut.xcore1.xq3.xm5.nsg13_hv_nmos[vdss] @n.xdut.xcore1.xq3.xm5.nsg13_hv_nmos[vds]
save @n.xdut.xcore1.xq3.xm6.nsg13_hv_nmos[vdss] @n.xdut.xcore1.xq3.xm6.nsg13_hv_nmos[vds]
save @n.xdut.xcore1.xq3.xm7.nsg13_hv_nmos[vdss] @n.xdut.xcore1.xq3.xm7.nsg13_hv_nmos[vds]
save @n.xdut.xcore1.xq3.xm8.nsg13_hv_nmos[vdss] @n.xdut.xcore1.xq3.xm8.nsg13_hv_nmos[vds]
save @n.xdut.xcore1.xq3.xm9.nsg13_hv_nmos[vdss] @n.xdut.xcore1.xq3.xm9.nsg13_hv_nmos[vds]
save @n.xdut.xcore1.xq3.xm10.nsg13_hv_nmos[vdss] @n.xdut.xcore1.xq3.xm10.nsg13_hv_nmos[vds]
save @n.xdut.xcore1.xq3.xm11.nsg13_hv_nmos[vdss] @n.xdut.xcore1.xq3.xm11.nsg13_hv_nmos[vds]
save @n.xdut.xcore1.xq3.xm12.nsg13_hv_nmos[vdss] @n.xdut.xcore1.xq3.xm12.nsg13_hv_nmos[vds]
save @n.xdut.xcore1.xq3.xm13.nsg13_hv_nmos[vdss] @n.xdut.xcore1.xq3.xm13.nsg13_hv_nmos[vds]
save @n.xdut.xcore1.xq3.xm14.nsg13_hv_nmos[vdss] @n.xdut.xcore1.xq3.xm14.nsg13_hv_nmos[vds]
save @n.xdut.xcore1.xq3.xm15.nsg13_hv_nmos[vdss] @n.xdut.xcore1.xq3.xm15.nsg13_hv_nmos[vds]
save @n.xdut.xcore1.xq3.xm16.nsg13_hv_nmos[vdss] @n.xdut.xcore1.xq3.xm16.nsg13_hv_nmos[vds]
save @n.xdut.xq2.xm1.nsg13_hv_nmos[vdss] @n.xdut.xq2.xm1.nsg13_hv_nmos[vds]
save @n.xdut.xq2.xm2.nsg13_hv_nmos[vdss] @n.xdut.xq2.xm2.nsg13_hv_nmos[vds]
save @n.xdut.xq2.xm3.nsg13_hv_nmos[vdss] @n.xdut.xq2.xm3.nsg13_hv_nmos[vds]
save @n.xdut.xq2.xm4.nsg13_hv_nmos[vdss] @n.xdut.xq2.xm4.nsg13_hv_nmos[vds]
save @n.xdut.xq2.xm5.nsg13_hv_nmos[vdss] @n.xdut.xq2.xm5.nsg13_hv_nmos[vds]
save @n.xdut.xq2.xm6.nsg13_hv_nmos[vdss] @n.xdut.xq2.xm6.nsg13_hv_nmos[vds]
save @n.xdut.xq2.xm7.nsg13_hv_nmos[vdss] @n.xdut.xq2.xm7.nsg13_hv_nmos[vds]
save @n.xdut.xq2.xm8.nsg13_hv_nmos[vdss] @n.xdut.xq2.xm8.nsg13_hv_nmos[vds]
save @n.xdut.xq2.xm9.nsg13_hv_nmos[vdss] @n.xdut.xq2.xm9.nsg13_hv_nmos[vds]
save @n.xdut.xq2.xm10.nsg13_hv_nmos[vdss] @n.xdut.xq2.xm10.nsg13_hv_nmos[vds]
save @n.xdut.xq2.xm11.nsg13_hv_nmos[vdss] @n.xdut.xq2.xm11.nsg13_hv_nmos[vds]
save @n.xdut.xq2.xm12.nsg13_hv_nmos[vdss] @n.xdut.xq2.xm12.nsg13_hv_nmos[vds]
save @n.xdut.xq2.xm13.nsg13_hv_nmos[vdss] @n.xdut.xq2.xm13.nsg13_hv_nmos[vds]
save @n.xdut.xq2.xm14.nsg13_hv_nmos[vdss] @n.xdut.xq2.xm14.nsg13_hv_nmos[vds]
save @n.xdut.xq2.xm15.nsg13_hv_nmos[vdss] @n.xdut.xq2.xm15.nsg13_hv_nmos[vds]
save @n.xdut.xq2.xm16.nsg13_hv_nmos[vdss] @n.xdut.xq2.xm16.nsg13_hv_nmos[vds]
save @n.xdut.xq4.xm1.nsg13_hv_nmos[vdss] @n.xdut.xq4.xm1.nsg13_hv_nmos[vds]
save @n.xdut.xq4.xm2.nsg13_hv_nmos[vdss] @n.xdut.xq4.xm2.nsg13_hv_nmos[vds]
save @n.xdut.xq4.xm3.nsg13_hv_nmos[vdss] @n.xdut.xq4.xm3.nsg13_hv_nmos[vds]
save @n.xdut.xq4.xm4.nsg13_hv_nmos[vdss] @n.xdut.xq4.xm4.nsg13_hv_nmos[vds]
save @n.xdut.xq4.xm5.nsg13_hv_nmos[vdss] @n.xdut.xq4.xm5.nsg13_hv_nmos[vds]
save @n.xdut.xq4.xm6.nsg13_hv_nmos[vdss] @n.xdut.xq4.xm6.nsg13_hv_nmos[vds]
save @n.xdut.xq4.xm7.nsg13_hv_nmos[vdss] @n.xdut.xq4.xm7.nsg13_hv_nmos[vds]
save @n.xdut.xq4.xm8.nsg13_hv_nmos[vdss] @n.xdut.xq4.xm8.nsg13_hv_nmos[vds]
save @n.xdut.xq4.xm9.nsg13_hv_nmos[vdss] @n.xdut.xq4.xm9.nsg13_hv_nmos[vds]
save @n.xdut.xq4.xm10.nsg13_hv_nmos[vdss] @n.xdut.xq4.xm10.nsg13_hv_nmos[vds]
save @n.xdut.xq4.xm11.nsg13_hv_nmos[vdss] @n.xdut.xq4.xm11.nsg13_hv_nmos[vds]
save @n.xdut.xq4.xm12.nsg13_hv_nmos[vdss] @n.xdut.xq4.xm12.nsg13_hv_nmos[vds]
save @n.xdut.xq4.xm13.nsg13_hv_nmos[vdss] @n.xdut.xq4.xm13.nsg13_hv_nmos[vds]
save @n.xdut.xq4.xm14.nsg13_hv_nmos[vdss] @n.xdut.xq4.xm14.nsg13_hv_nmos[vds]
save @n.xdut.xq4.xm15.nsg13_hv_nmos[vdss] @n.xdut.xq4.xm15.nsg13_hv_nmos[vds]
save @n.xdut.xq4.xm16.nsg13_hv_nmos[vdss] @n.xdut.xq4.xm16.nsg13_hv_nmos[vds]
save @n.xdut.xq4.xm17.nsg13_hv_nmos[vdss] @n.xdut.xq4.xm17.nsg13_hv_nmos[vds]
save @n.xdut.xq4.xm18.nsg13_hv_nmos[vdss] @n.xdut.xq4.xm18.nsg13_hv_nmos[vds]
save @n.xdut.xq4.xm19.nsg13_hv_nmos[vdss] @n.xdut.xq4.xm19.nsg13_hv_nmos[vds]
save @n.xdut.xq4.xm20.nsg13_hv_nmos[vdss] @n.xdut.xq4.xm20.nsg13_hv_nmos[vds]
save @n.xdut.xq4.xm21.nsg13_hv_nmos[vdss] @n.xdut.xq4.xm21.nsg13_hv_nmos[vds]
save @n.xdut.xq4.xm22.nsg13_hv_nmos[vdss] @n.xdut.xq4.xm22.nsg13_hv_nmos[vds]
save @n.xdut.xq4.xm23.nsg13_hv_nmos[vdss] @n.xdut.xq4.xm23.nsg13_hv_nmos[vds]
save @n.xdut.xq4.xm24.nsg13_hv_nmos[vdss] @n.xdut.xq4.xm24.nsg13_hv_nmos[vds]
save @n.xdut.xservo.xrep.xm1.nsg13_hv_nmos[vdss] @n.xdut.xservo.xrep.xm1.nsg13_hv_nmos[vds]
save @n.xdut.xservo.xrep.xm2.nsg13_hv_nmos[vdss] @n.xdut.xservo.xrep.xm2.nsg13_hv_nmos[vds]
save @n.xdut.xservo.xrep.xm3.nsg13_hv_nmos[vdss] @n.xdut.xservo.xrep.xm3.nsg13_hv_nmos[vds]
save @n.xdut.xservo.xrep.xm4.nsg13_hv_nmos[vdss] @n.xdut.xservo.xrep.xm4.nsg13_hv_nmos[vds]
save @n.xdut.xservo.xrep.xm5.nsg13_hv_nmos[vdss] @n.xdut.xservo.xrep.xm5.nsg13_hv_nmos[vds]
save @n.xdut.xservo.xrep.xm6.nsg13_hv_nmos[vdss] @n.xdut.xservo.xrep.xm6.nsg13_hv_nmos[vds]
save @n.xdut.xservo.xrep.xm7.nsg13_hv_nmos[vdss] @n.xdut.xservo.xrep.xm7.nsg13_hv_nmos[vds]
save @n.xdut.xservo.xrep.xm8.nsg13_hv_nmos[vdss] @n.xdut.xservo.xrep.xm8.nsg13_hv_nmos[vds]
tran 100n 120u 0 100n

* least of vdss - |vds| over the run, every device
let margin = 10
let margin = min(margin, vecmin(@n.xdut.xcore1.xq1.xm1.nsg13_hv_nmos[vdss] - abs(@n.xdut.xcore1.xq1.xm1.nsg13_hv_nmos[vds])))
let margin = min(margin, vecmin(@n.xdut.xcore1.xq1.xm2.nsg13_hv_nmos[vdss] - abs(@n.xdut.xcore1.xq1.xm2.nsg13_hv_nmos[vds])))
let margin = min(margin, vecmin(@n.xdut.xcore1.xq1.xm3.nsg13_hv_nmos[vdss] - abs(@n.xdut.xcore1.xq1.xm3.nsg13_hv_nmos[vds])))
let margin = min(margin, vecmin(@n.xdut.xcore1.xq1.xm4.nsg13_hv_nmos[vdss] - abs(@n.xdut.xcore1.xq1.xm4.nsg13_hv_nmos[vds])))
let margin = min(margin, vecmin(@n.xdut.xcore1.xq1.xm5.nsg13_hv_nmos[vdss] - abs(@n.xdut.xcore1.xq1.xm5.nsg13_hv_nmos[vds])))
let margin = min(margin, vecmin(@n.xdut.xcore1.xq1.xm6.nsg13_hv_nmos[vdss] - abs(@n.xdut.xcore1.xq1.xm6.nsg13_hv_nmos[vds])))
let margin = min(margin, vecmin(@n.xdut.xcore1.xq1.xm7.nsg13_hv_nmos[vdss] - abs(@n.xdut.xcore1.xq1.xm7.nsg13_hv_nmos[vds])))
let margin = min(margin, vecmin(@n.xdut.xcore1.xq1.xm8.nsg13_hv_nmos[vdss] - abs(@n.xdut.xcore1.xq1.xm8.nsg13_hv_nmos[vds])))
let margin = min(margin, vecmin(@n.xdut.xcore1.xq1.xm9.nsg13_hv_nmos[vdss] - abs(@n.xdut.xcore1.xq1.xm9.nsg13_hv_nmos[vds])))
let margin = min(margin, vecmin(@n.xdut.xcore1.xq1.xm10.nsg13_hv_nmos[vdss] - abs(@n.xdut.xcore1.xq1.xm10.nsg13_hv_nmos[vds])))
let margin = min(margin, vecmin(@n.xdut.xcore1.xq1.xm11.nsg13_hv_nmos[vdss] - abs(@n.xdut.xcore1.xq1.xm11.nsg13_hv_nmos[vds])))
let margin = min(margin, vecmin(@n.xdut.xcore1.xq1.xm12.nsg13_hv_nmos[vdss] - abs(@n.xdut.xcore1.xq1.xm12.nsg13_hv_nmos[vds])))
let margin = min(margin, vecmin(@n.xdut.xcore1.xq1.xm13.nsg13_hv_nmos[vdss] - abs(@n.xdut.xcore1.xq1.xm13.nsg13_hv_nmos[vds])))
let margin = min(margin, vecmin(@n.xdut.xcore1.xq1.xm14.nsg13_hv_nmos[vdss] - abs(@n.xdut.xcore1.xq1.xm14.nsg13_hv_nmos[vds])))
let margin = min(margin, vecmin(@n.xdut.xcore1.xq1.xm15.nsg13_hv_nmos[vdss] - abs(@n.xdut.xcore1.xq1.xm15.nsg13_hv_nmos[vds])))
let margin = min(margin, vecmin(@n.xdut.xcore1.xq1.xm16.nsg13_hv_nmos[vdss] - abs(@n.xdut.xcore1.xq1.xm16.nsg13_hv_nmos[vds])))
let margin = min(margin, vecmin(@n.xdut.xcore1.xq3.xm1.nsg13_hv_nmos[vdss] - abs(@n.xdut.xcore1.xq3.xm1.nsg13_hv_nmos[vds])))
let margin = min(margin, vecmin(@n.xdut.xcore1.xq3.xm2.nsg13_hv_nmos[vdss] - abs(@n.xdut.xcore1.xq3.xm2.nsg13_hv_nmos[vds])))
let margin = min(margin, vecmin(@n.xdut.xcore1.xq3.xm3.nsg13_hv_nmos[vdss] - abs(@n.xdut.xcore1.xq3.xm3.nsg13_hv_nmos[vds])))
let margin = min(margin, vecmin(@n.xdut.xcore1.xq3.xm4.nsg13_hv_nmos[vdss] - abs(@n.xdut.xcore1.xq3.xm4.nsg13_hv_nmos[vds])))
let margin = min(margin, vecmin(@n.xdut.xcore1.xq3.xm5.nsg13_hv_nmos[vdss] - abs(@n.xdut.xcore1.xq3.xm5.nsg13_hv_nmos[vds])))
let margin = min(margin, vecmin(@n.xdut.xcore1.xq3.xm6.nsg13_hv_nmos[vdss] - abs(@n.xdut.xcore1.xq3.xm6.nsg13_hv_nmos[vds])))
let margin = min(margin, vecmin(@n.xdut.xcore1.xq3.xm7.nsg13_hv_nmos[vdss] - abs(@n.xdut.xcore1.xq3.xm7.nsg13_hv_nmos[vds])))
let margin = min(margin, vecmin(@n.xdut.xcore1.xq3.xm8.nsg13_hv_nmos[vdss] - abs(@n.xdut.xcore1.xq3.xm8.nsg13_hv_nmos[vds])))
let margin = min(margin, vecmin(@n.xdut.xcore1.xq3.xm9.nsg13_hv_nmos[vdss] - abs(@n.xdut.xcore1.xq3.xm9.nsg13_hv_nmos[vds])))
let margin = min(margin, vecmin(@n.xdut.xcore1.xq3.xm10.nsg13_hv_nmos[vdss] - abs(@n.xdut.xcore1.xq3.xm10.nsg13_hv_nmos[vds])))
let margin = min(margin, vecmin(@n.xdut.xcore1.xq3.xm11.nsg13_hv_nmos[vdss] - abs(@n.xdut.xcore1.xq3.xm11.nsg13_hv_nmos[vds])))
let margin = min(margin, vecmin(@n.xdut.xcore1.xq3.xm12.nsg13_hv_nmos[vdss] - abs(@n.xdut.xcore1.xq3.xm12.nsg13_hv_nmos[vds])))
let margin = min(margin, vecmin(@n.xdut.xcore1.xq3.xm13.nsg13_hv_nmos[vdss] - abs(@n.xdut.xcore1.xq3.xm13.nsg13_hv_nmos[vds])))
let margin = min(margin, vecmin(@n.xdut.xcore1.xq3.xm14.nsg13_hv_nmos[vdss] - abs(@n.xdut.xcore1.xq3.xm14.nsg13_hv_nmos[vds])))
let margin = min(margin, vecmin(@n.xdut.xcore1.xq3.xm15.nsg13_hv_nmos[vdss] - abs(@n.xdut.xcore1.xq3.xm15.nsg13_hv_nmos[vds])))
let margin = min(margin, vecmin(@n.xdut.xcore1.xq3.xm16.nsg13_hv_nmos[vdss] - abs(@n.xdut.xcore1.xq3.xm16.nsg13_hv_nmos[vds])))
let margin = min(margin, vecmin(@n.xdut.xq2.xm1.nsg13_hv_nmos[vdss] - abs(@n.xdut.xq2.xm1.nsg13_hv_nmos[vds])))
let margin = min(margin, vecmin(@n.xdut.xq2.xm2.nsg13_hv_nmos[vdss] - abs(@n.xdut.xq2.xm2.nsg13_hv_nmos[vds])))
let margin = min(margin, vecmin(@n.xdut.xq2.xm3.nsg13_hv_nmos[vdss] - abs(@n.xdut.xq2.xm3.nsg13_hv_nmos[vds])))
let margin = min(margin, vecmin(@n.xdut.xq2.xm4.nsg13_hv_nmos[vdss] - abs(@n.xdut.xq2.xm4.nsg13_hv_nmos[vds])))
let margin = min(margin, vecmin(@n.xdut.xq2.xm5.nsg13_hv_nmos[vdss] - abs(@n.xdut.xq2.xm5.nsg13_hv_nmos[vds])))
let margin = min(margin, vecmin(@n.xdut.xq2.xm6.nsg13_hv_nmos[vdss] - abs(@n.xdut.xq2.xm6.nsg13_hv_nmos[vds])))
let margin = min(margin, vecmin(@n.xdut.xq2.xm7.nsg13_hv_nmos[vdss] - abs(@n.xdut.xq2.xm7.nsg13_hv_nmos[vds])))
let margin = min(margin, vecmin(@n.xdut.xq2.xm8.nsg13_hv_nmos[vdss] - abs(@n.xdut.xq2.xm8.nsg13_hv_nmos[vds])))
let margin = min(margin, vecmin(@n.xdut.xq2.xm9.nsg13_hv_nmos[vdss] - abs(@n.xdut.xq2.xm9.nsg13_hv_nmos[vds])))
let margin = min(margin, vecmin(@n.xdut.xq2.xm10.nsg13_hv_nmos[vdss] - abs(@n.xdut.xq2.xm10.nsg13_hv_nmos[vds])))
let margin = min(margin, vecmin(@n.xdut.xq2.xm11.nsg13_hv_nmos[vdss] - abs(@n.xdut.xq2.xm11.nsg13_hv_nmos[vds])))
let margin = min(margin, vecmin(@n.xdut.xq2.xm12.nsg13_hv_nmos[vdss] - abs(@n.xdut.xq2.xm12.nsg13_hv_nmos[vds])))
let margin = min(margin, vecmin(@n.xdut.xq2.xm13.nsg13_hv_nmos[vdss] - abs(@n.xdut.xq2.xm13.nsg13_hv_nmos[vds])))
let margin = min(margin, vecmin(@n.xdut.xq2.xm14.nsg13_hv_nmos[vdss] - abs(@n.xdut.xq2.xm14.nsg13_hv_nmos[vds])))
let margin = min(margin, vecmin(@n.xdut.xq2.xm15.nsg13_hv_nmos[vdss] - abs(@n.xdut.xq2.xm15.nsg13_hv_nmos[vds])))
let margin = min(margin, vecmin(@n.xdut.xq2.xm16.nsg13_hv_nmos[vdss] - abs(@n.xdut.xq2.xm16.nsg13_hv_nmos[vds])))
let margin = min(margin, vecmin(@n.xdut.xq4.xm1.nsg13_hv_nmos[vdss] - abs(@n.xdut.xq4.xm1.nsg13_hv_nmos[vds])))
let margin = min(margin, vecmin(@n.xdut.xq4.xm2.nsg13_hv_nmos[vdss] - abs(@n.xdut.xq4.xm2.nsg13_hv_nmos[vds])))
let margin = min(margin, vecmin(@n.xdut.xq4.xm3.nsg13_hv_nmos[vdss] - abs(@n.xdut.xq4.xm3.nsg13_hv_nmos[vds])))
let margin = min(margin, vecmin(@n.xdut.xq4.xm4.nsg13_hv_nmos[vdss] - abs(@n.xdut.xq4.xm4.nsg13_hv_nmos[vds])))
let margin = min(margin, vecmin(@n.xdut.xq4.xm5.nsg13_hv_nmos[vdss] - abs(@n.xdut.xq4.xm5.nsg13_hv_nmos[vds])))
let margin = min(margin, vecmin(@n.xdut.xq4.xm6.nsg13_hv_nmos[vdss] - abs(@n.xdut.xq4.xm6.nsg13_hv_nmos[vds])))
let margin = min(margin, vecmin(@n.xdut.xq4.xm7.nsg13_hv_nmos[vdss] - abs(@n.xdut.xq4.xm7.nsg13_hv_nmos[vds])))
let margin = min(margin, vecmin(@n.xdut.xq4.xm8.nsg13_hv_nmos[vdss] - abs(@n.xdut.xq4.xm8.nsg13_hv_nmos[vds])))
let margin = min(margin, vecmin(@n.xdut.xq4.xm9.nsg13_hv_nmos[vdss] - abs(@n.xdut.xq4.xm9.nsg13_hv_nmos[vds])))
let margin = min(margin, vecmin(@n.xdut.xq4.xm10.nsg13_hv_nmos[vdss] - abs(@n.xdut.xq4.xm10.nsg13_hv_nmos[vds])))
let margin = min(margin, vecmin(@n.xdut.xq4.xm11.nsg13_hv_nmos[vdss] - abs(@n.xdut.xq4.xm11.nsg13_hv_nmos[vds])))
let margin = min(margin, vecmin(@n.xdut.xq4.xm12.nsg13_hv_nmos[vdss] - abs(@n.xdut.xq4.xm12.nsg13_hv_nmos[vds])))
let margin = min(margin, vecmin(@n.xdut.xq4.xm13.nsg13_hv_nmos[vdss] - abs(@n.xdut.xq4.xm13.nsg13_hv_nmos[vds])))
let margin = min(margin, vecmin(@n.xdut.xq4.xm14.nsg13_hv_nmos[vdss] - abs(@n.xdut.xq4.xm14.nsg13_hv_nmos[vds])))
let margin = min(margin, vecmin(@n.xdut.xq4.xm15.nsg13_hv_nmos[vdss] - abs(@n.xdut.xq4.xm15.nsg13_hv_nmos[vds])))
let margin = min(margin, vecmin(@n.xdut.xq4.xm16.nsg13_hv_nmos[vdss] - abs(@n.xdut.xq4.xm16.nsg13_hv_nmos[vds])))
let margin = min(margin, vecmin(@n.xdut.xq4.xm17.nsg13_hv_nmos[vdss] - abs(@n.xdut.xq4.xm17.nsg13_hv_nmos[vds])))
let margin = min(margin, vecmin(@n.xdut.xq4.xm18.nsg13_hv_nmos[vdss] - abs(@n.xdut.xq4.xm18.nsg13_hv_nmos[vds])))
let margin = min(margin, vecmin(@n.xdut.xq4.xm19.nsg13_hv_nmos[vdss] - abs(@n.xdut.xq4.xm19.nsg13_hv_nmos[vds])))
let margin = min(margin, vecmin(@n.xdut.xq4.xm20.nsg13_hv_nmos[vdss] - abs(@n.xdut.xq4.xm20.nsg13_hv_nmos[vds])))
let margin = min(margin, vecmin(@n.xdut.xq4.xm21.nsg13_hv_nmos[vdss] - abs(@n.xdut.xq4.xm21.nsg13_hv_nmos[vds])))
let margin = min(margin, vecmin(@n.xdut.xq4.xm22.nsg13_hv_nmos[vdss] - abs(@n.xdut.xq4.xm22.nsg13_hv_nmos[vds])))
let margin = min(margin, vecmin(@n.xdut.xq4.xm23.nsg13_hv_nmos[vdss] - abs(@n.xdut.xq4.xm23.nsg13_hv_nmos[vds])))
let margin = min(margin, vecmin(@n.xdut.xq4.xm24.nsg13_hv_nmos[vdss] - abs(@n.xdut.xq4.xm24.nsg13_hv_nmos[vds])))
let margin = min(margin, vecmin(@n.xdut.xservo.xrep.xm1.nsg13_hv_nmos[vdss] - abs(@n.xdut.xservo.xrep.xm1.nsg13_hv_nmos[vds])))
let margin = min(margin, vecmin(@n.xdut.xservo.xrep.xm2.nsg13_hv_nmos[vdss] - abs(@n.xdut.xservo.xrep.xm2.nsg13_hv_nmos[vds])))
let margin = min(margin, vecmin(@n.xdut.xservo.xrep.xm3.nsg13_hv_nmos[vdss] - abs(@n.xdut.xservo.xrep.xm3.nsg13_hv_nmos[vds])))
let margin = min(margin, vecmin(@n.xdut.xservo.xrep.xm4.nsg13_hv_nmos[vdss] - abs(@n.xdut.xservo.xrep.xm4.nsg13_hv_nmos[vds])))
let margin = min(margin, vecmin(@n.xdut.xservo.xrep.xm5.nsg13_hv_nmos[vdss] - abs(@n.xdut.xservo.xrep.xm5.nsg13_hv_nmos[vds])))
let margin = min(margin, vecmin(@n.xdut.xservo.xrep.xm6.nsg13_hv_nmos[vdss] - abs(@n.xdut.xservo.xrep.xm6.nsg13_hv_nmos[vds])))
let margin = min(margin, vecmin(@n.xdut.xservo.xrep.xm7.nsg13_hv_nmos[vdss] - abs(@n.xdut.xservo.xrep.xm7.nsg13_hv_nmos[vds])))
let margin = min(margin, vecmin(@n.xdut.xservo.xrep.xm8.nsg13_hv_nmos[vdss] - abs(@n.xdut.xservo.xrep.xm8.nsg13_hv_nmos[vds])))
print margin
.endc
