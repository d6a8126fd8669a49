* Filter supply, vcm and vref rejection
.include cells.inc
.include fixture.inc
.include nodeset.inc

* KLU and a shunt at every node, as in the trim search
.options klu rshunt=1e12

.control
op
* stop out of regulation
let servo_error = abs(v(xdut.xservo.x1)-v(xdut.xservo.x2))
if servo_error > 10m
  echo "ERROR: servo out of regulation at the operating point, replica X pair $&servo_error V apart, Va = $&v(xdut.va) V"
  quit 1
end

* quiet the signal input
alter @vinp[acmag]=0
alter @vinn[acmag]=0

* supply, with the high trim pins on it, because they are tied to vdd
let bit0 = v(t0)/v(vdd)
let bit1 = v(t1)/v(vdd)
let bit2 = v(t2)/v(vdd)
let bit3 = v(t3)/v(vdd)
alter @vdd[acmag]=1
alter @vt0[acmag]=$&bit0
alter @vt1[acmag]=$&bit1
alter @vt2[acmag]=$&bit2
alter @vt3[acmag]=$&bit3
ac dec 10 1k 100k
let rejection = -db(v(outp)-v(outn))
meas ac psrr_1k_db find rejection at=1k
meas ac psrr_10k_db find rejection at=10k
meas ac psrr_100k_db find rejection at=100k
alter @vdd[acmag]=0
alter @vt0[acmag]=0
alter @vt1[acmag]=0
alter @vt2[acmag]=0
alter @vt3[acmag]=0

* signal common mode
alter @vcm[acmag]=1
ac dec 10 1k 100k
let rejection = -db(v(outp)-v(outn))
meas ac vcmrr_1k_db find rejection at=1k
meas ac vcmrr_10k_db find rejection at=10k
meas ac vcmrr_100k_db find rejection at=100k
alter @vcm[acmag]=0

* reference
alter @vref[acmag]=1
ac dec 10 1k 100k
let rejection = -db(v(outp)-v(outn))
meas ac vrefrr_1k_db find rejection at=1k
meas ac vrefrr_10k_db find rejection at=10k
meas ac vrefrr_100k_db find rejection at=100k

* worst of the nine
let figures = vector(9)
let figures[0] = ac1.psrr_1k_db
let figures[1] = ac1.psrr_10k_db
let figures[2] = ac1.psrr_100k_db
let figures[3] = ac2.vcmrr_1k_db
let figures[4] = ac2.vcmrr_10k_db
let figures[5] = ac2.vcmrr_100k_db
let figures[6] = vrefrr_1k_db
let figures[7] = vrefrr_10k_db
let figures[8] = vrefrr_100k_db
let rejection_db = vecmin(figures)
print rejection_db
.endc
