* Quad triode margin at full swing
.include ../circuits/dcvc.spice
.include ../circuits/quad.spice
.include ../circuits/quad4.spice
.include ../circuits/replica.spice
.include ../circuits/ota.spice
.include ../circuits/refbuf.spice
.include ../circuits/vb_gen.spice
.include ../circuits/trim_dac.spice
.include ../circuits/bias.spice
.include ../circuits/core1.spice
.include ../circuits/servo.spice
.include ../circuits/redtow.spice
.include fixture.inc

* 400 mVpp differential
.param vpk=0.1

.control
save v(out) v(vcm)
foreach q xcore1.xq1 xcore1.xq3 xq2
  foreach d 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24
    save @n.xdut.$q.xm$d.nsg13_hv_nmos[vdss] @n.xdut.$q.xm$d.nsg13_hv_nmos[vds]
  end
end
foreach d 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36
  save @n.xdut.xq4.xm$d.nsg13_hv_nmos[vdss] @n.xdut.xq4.xm$d.nsg13_hv_nmos[vds]
end
tran 100n 120u 0 100n

* least of vdss - |vds| over the run, every device
let margin = 10
foreach q xcore1.xq1 xcore1.xq3 xq2
  foreach d 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24
    let m = vecmin(@n.xdut.$q.xm$d.nsg13_hv_nmos[vdss] - abs(@n.xdut.$q.xm$d.nsg13_hv_nmos[vds]))
    if m < margin
      let margin = m
    end
  end
end
foreach d 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36
  let m = vecmin(@n.xdut.xq4.xm$d.nsg13_hv_nmos[vdss] - abs(@n.xdut.xq4.xm$d.nsg13_hv_nmos[vds]))
  if m < margin
    let margin = m
  end
end
print margin
.endc
