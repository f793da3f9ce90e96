Algem review sequence: power-up order with IREF on
.include benches/lib/sources.spice
.include circuit/algem.spice

* Time the rails
.param tcc=0 tio=1u   ; VCC and EN start at tcc, VDDIO at tio
vvcc vccs 0 pwl(0 0 {tcc} 0 {tcc+20n} {vdd})
xfvcc vccs vcc railfeed
vvio vios 0 pwl(0 0 {tio} 0 {tio+20n} {vddio})
xfvio vios vddio railfeed
vref refs 0 pwl(0 0 20n {vddio})
xiref iref refs 0 irefsrc
ven ens 0 pwl(0 0 {tcc} 0 {tcc+20n} {vdd})
ren ens en 1k
rsrc rfin 0 50
rload rfout 0 50
xdut rfin rfout vcc vddio iref en 0 algem

.control
save v(xdut.xs3.xpa.qc) v(iref) v(xdut.vb) @q.xdut.xs3.xpa.xq3a.qnpn13g2[ic] @q.xdut.xs3.xpa.xq3b.qnpn13g2[ic]
* Bring VCC up first
* Qref's Vce must stay under the card's 1.6 V either way.
tran 1n 2.5u
let vce = vecmax(v(xdut.xs3.xpa.qc))
let xp = vecmax(v(iref))
let vbp = vecmax(v(xdut.vb))
let ic3p = vecmax(@q.xdut.xs3.xpa.xq3a.qnpn13g2[ic] + @q.xdut.xs3.xpa.xq3b.qnpn13g2[ic]) * 1e3
echo "vcc_first_qref_vce_peak = $&vce"
echo "vcc_first_x_peak = $&xp"
echo "vcc_first_vb_peak = $&vbp"
echo "vcc_first_ic3_peak_ma = $&ic3p"
* Bring VDDIO up first
alterparam tcc=1u
alterparam tio=0
reset
tran 1n 2.5u
let vce = vecmax(v(xdut.xs3.xpa.qc))
let xp = vecmax(v(iref))
let vbp = vecmax(v(xdut.vb))
let ic3p = vecmax(@q.xdut.xs3.xpa.xq3a.qnpn13g2[ic] + @q.xdut.xs3.xpa.xq3b.qnpn13g2[ic]) * 1e3
echo "vddio_first_qref_vce_peak = $&vce"
echo "vddio_first_x_peak = $&xp"
echo "vddio_first_vb_peak = $&vbp"
echo "vddio_first_ic3_peak_ma = $&ic3p"
.endc
.end
