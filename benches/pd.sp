* Power-down: supply currents, outputs and gate oxide voltages
.include cells.inc
.include fixture.inc

* supply, references and ibias up, pd high throughout
.param pdhi=1

* KLU, because Sparse runs the extracted core's coupling capacitors five times slower
.options klu

.control
op
* The host's ibias source draws from vdd, so it is taken out of the vdd current.
let ibias_pd_ua = @ibias[current]*1e6
let idd_pd_ua = (-i(vdd)-i(vref)-i(vcm))*1e6-ibias_pd_ua
let ipd_pin_na = -i(vpd)*1e9
let iin_na = max(abs(i(vinp)),abs(i(vinn)))*1e9
let out_pd_mv = max(max(abs(v(outp)),abs(v(outn))),max(abs(v(bpp)),abs(v(bpn))))*1e3
echo "supply currents in power-down: vdd $&i(vdd) A with ibias, vref $&i(vref) A, vcm $&i(vcm) A"
echo "pins in power-down: ibias at $&v(ibias) V, pd pin takes $&ipd_pin_na nA, each input $&iin_na nA at most"
echo "levels in power-down: vdda $&v(xdut.vdda) V, pdn $&v(xdut.pdn) V, en $&v(xdut.en) V, va $&v(xdut.va) V, vb $&v(xdut.vb) V"
print idd_pd_ua ibias_pd_ua out_pd_mv

* Write the flat netlist and the node voltages for tools/oxide.tcl, from a short transient that holds the state
listing expand > pd.lis
tran 1u 4u
set filetype=ascii
write pd.raw
.endc
