* Filter fixture
* defaults a bench or the runner overrides
.param code=8 vpk=0 fin=10k start=1 tramp=10u refstart=1 tref=1n biasstart=1 tbias=0 burst=0 tburst=1 pdhi=0 twake=1

* supplies and bench references
* start = 0 ramps the supply, bias and vcm from zero over tramp, refstart = 0 ramps vref after tref,
* and biasstart = 0 ramps ibias after tbias.
* Each DC value equals the ramp's value at zero, because ngspice takes the DC value for the transient's operating point.
* The ibias ramp starts at its first point, which holds before it, so the default tbias = 0 gives the plain ramp.
Vdd vdd 0 dc {vdd*start} pwl(0 {vdd*start} {tramp} {vdd})
Vref vref 0 dc {1.8*refstart} pwl(0 {1.8*refstart} {tref} {1.8*refstart} {tref+tramp} 1.8)
Vcm vcm 0 dc {vcm*start} pwl(0 {vcm*start} {tramp} {vcm})
Ibias vdd ibias dc {10u*start*biasstart} pwl({tbias} {10u*start*biasstart} {tbias+tramp} 10u)
* The host's current source and the pin have capacitance, which an ideal source lacks. Without it
* the bias pin, a diode node on a few device capacitances, stopped transients with a time step too small.
Cbias ibias 0 2p

* power-down pin, high with pdhi = 1 until twake, then falling in 1 us
* A high pin is tied to vdd, so it ramps with the supply. The default twake keeps the edge past every run.
Vpd pd 0 dc {vdd*start*pdhi} pwl(0 {vdd*start*pdhi} {tramp} {vdd*pdhi} {twake} {vdd*pdhi} {twake+1u} 0)

* static trim pins, code = 8 t3 + 4 t2 + 2 t1 + t0
* A high pin is tied to vdd, so it ramps with the supply.
Vt0 t0 0 dc {vdd*start*(code-2*floor(code/2))} pwl(0 {vdd*start*(code-2*floor(code/2))} {tramp} {vdd*(code-2*floor(code/2))})
Vt1 t1 0 dc {vdd*start*(floor(code/2)-2*floor(code/4))} pwl(0 {vdd*start*(floor(code/2)-2*floor(code/4))} {tramp} {vdd*(floor(code/2)-2*floor(code/4))})
Vt2 t2 0 dc {vdd*start*(floor(code/4)-2*floor(code/8))} pwl(0 {vdd*start*(floor(code/4)-2*floor(code/8))} {tramp} {vdd*(floor(code/4)-2*floor(code/8))})
Vt3 t3 0 dc {vdd*start*(floor(code/8)-2*floor(code/16))} pwl(0 {vdd*start*(floor(code/8)-2*floor(code/16))} {tramp} {vdd*(floor(code/8)-2*floor(code/16))})

* differential input, 100 ohm a leg, with an overload burst of burst volts a leg until tburst
* The burst ends in a 100 ns ramp, because a step edge stopped the extracted core at ff with a time step too small.
* The ramp is a PWL envelope, whose corners are breakpoints, because a ramp inside the B-source expression
* is not one, and ss_hot stopped just before it. The default tburst keeps the corners past every run.
Vinp sp spb dc {vcm} ac 0.5 sin({vcm} {vpk} {fin})
Vinn sn snb dc {vcm} ac 0.5 180 sin({vcm} {-vpk} {fin})
Venv env 0 dc 1 pwl(0 1 {tburst} 1 {tburst+100n} 0)
Bburstp spb 0 v = {burst}*sin(6.283185307*{fin}*time)*v(env)
Bburstn snb 0 v = -{burst}*sin(6.283185307*{fin}*time)*v(env)
Rinp sp inp 100
Rinn sn inn 100

* filter with the ADC's sampling capacitors and the bp test loads
Xdut inp inn outp outn bpp bpn vcm vref ibias t0 t1 t2 t3 pd vdd 0 redtow
Coutp outp 0 5p
Coutn outn 0 5p
Cbpp bpp 0 1p
Cbpn bpn 0 1p
