* Gate oxide voltage over the start-up presets
.include cells.inc
.include fixture.inc

* supply ramp from zero, each preset at a rail, as the startup bench
.param start=0 refstart=0 tramp=10u
.param pva=0 zset=0
* zset 0 all low, 1 all high, 2 each pair split with Z+ high, 3 each pair split with Z+ low
.param pzp={(zset==1)+(zset==2)} pzn={(zset==1)+(zset==3)}
.ic v(xdut.va)={pva*vdd} v(xdut.z1p)={pzp*vdd} v(xdut.z1n)={pzn*vdd} v(xdut.z2p)={pzp*vdd} v(xdut.z2n)={pzn*vdd}

* Shunt every node and keep reltol at 1e-4, as the startup bench does
.option rshunt=1e12
.options klu

.control
* Write the flat netlist once, then every node of every preset for tools/oxide.tcl
listing expand > oxide.lis
set filetype=ascii
foreach a 0 1
  foreach s 0 1 2 3
    alterparam pva = $a
    alterparam zset = $s
    reset
    tran 0.5u 300u 0 1u
    write preset{$a}{$s}.raw
    destroy
  end
end
.endc
