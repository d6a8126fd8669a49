* Filter start-up from preset rails
.include cells.inc
.include fixture.inc

* supply ramp from zero, each preset at a rail
.param start=0 refstart=0 tramp=10u
.param pva=0 zset=0
* zset 0 all low, 1 all high, 2 each pair split with Z+ high, 3 each pair split with Z+ low
* Vb and the k loop's integrator vk (d at its top when vk is high) take each pair of rails against Va once per Va preset
.param pzp={(zset==1)+(zset==2)} pzn={(zset==1)+(zset==3)}
.param pvb={abs(pva-(zset>1))} pvk={abs(pva-(zset==1)-(zset==3))}
.ic v(xdut.va)={pva*vdd} v(xdut.vb)={pvb*vdd} v(xdut.xservo.xvb.vk)={pvk*vdd} v(xdut.z1p)={pzp*vdd} v(xdut.z1n)={pzn*vdd} v(xdut.z2p)={pzp*vdd} v(xdut.z2n)={pzn*vdd}

* Shunt every node and keep reltol at 1e-4, because the railed presets left the bias pin floating for a step and the run stopped with a time step too small.
.option rshunt=1e12
* trtol = 3 as in the live start-up, because with the power-down control in, preset pva 1 zset 0 stopped at ss at 55.6 us with a time step too small at the bias pin
.option trtol=3
* KLU, because Sparse runs the extracted core's coupling capacitors five times slower
.options klu

* only the nodes the settling and regulation tests read, which took 9 % off a preset at tt
.save v(xdut.va) v(outp) v(outn) v(bpp) v(bpn) v(vcm) v(xdut.xservo.x1) v(xdut.xservo.x2)

.control
foreach a 0 1
  foreach s 0 1 2 3
    alterparam pva = $a
    alterparam zset = $s
    reset
    tran 0.5u 300u 0 1u
    let vaf = v(xdut.va)[length(v(xdut.va))-1]
    let off = (abs(v(outp)-v(vcm)) gt 25m) | (abs(v(outn)-v(vcm)) gt 25m) | (abs(v(bpp)-v(vcm)) gt 25m) | (abs(v(bpn)-v(vcm)) gt 25m)
    let bad = (abs(v(xdut.va)-vaf) gt 2m) | off
    let settle_us = vecmax(bad*time)*1e6
    print settle_us
    let servo = v(xdut.xservo.x1)-v(xdut.xservo.x2)
    let servo_x = abs(servo[length(servo)-1])
    echo "regulation: preset pva $a zset $s, replica X pair $&servo_x V apart at the end"
    if servo_x gt 10m
      echo "Error: preset pva $a zset $s is out of regulation at the end, replica X pair $&servo_x V apart against 10 mV"
    end
    destroy
  end
end
.endc
