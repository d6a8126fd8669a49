* Filter release from preset rails, supply up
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

* supply already up, each preset at a rail
.param start=1 refstart=1
.param pva=0 pz1=0 pz2=0
.ic v(xdut.va)={pva*vdd} v(xdut.z1)={pz1*vdd} v(xdut.z2)={pz2*vdd}

* Loosen reltol for these large-signal runs, because the clamped presets make the first microseconds stiff.
* At ss the worst settle time moved from 51.17 to 51.18 us against reltol=1e-4, at half the run time.
.option reltol=1e-3

.control
foreach a 0 1
  foreach b 0 1
    foreach c 0 1
      alterparam pva = $a
      alterparam pz1 = $b
      alterparam pz2 = $c
      reset
      tran 0.5u 300u 0 1u
      let vaf = v(xdut.va)[length(v(xdut.va))-1]
      let bad = (abs(v(xdut.va)-vaf) gt 2m) | (abs(v(out)-v(vcm)) gt 25m)
      let settle_us = vecmax(bad*time)*1e6
      print settle_us
      destroy
    end
  end
end
.endc
