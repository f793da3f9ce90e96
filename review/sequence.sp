Algem review: power sequencing with the reference current on (R9)
* What: Qref's peak Vce when the rails come up in either order with IREF already flowing,
* and, for the record, the peaks of X (the IREF pin), VB and stage 3's collector current.
* How: the whole macro through its pins. The reference's own supply ramps to {vddio} in 20 ns
* at t = 0 and stays. Run "vcc_first": VCC (with EN, which lives in VCC's domain and is high)
* ramps to {vdd} in 20 ns at t = 0, VDDIO ramps to {vddio} in 20 ns at 1 us. Run
* "vddio_first": the reverse, VDDIO at t = 0, VCC and EN at 1 us. Each run lasts 2.5 us; the
* peaks are taken over the whole run. Without VDDIO the cascode's gate has no bias, so X may
* rise to the reference's supply, but only on hv terminals; Qref's Vce must stay under the
* card's 1.6 V throughout. Run by review/run_dc.py at the five corners.
.include benches/lib/sources.spice
.include circuit/algem.spice

* tcc: VCC and EN start; tio: VDDIO starts
.param tcc=0 tio=1u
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
* vcc_first
tran 1n 2.5u
let vce = vecmax(v(xdut.xs3.xpa.qc))
let xp = vecmax(v(iref))
let vbp = vecmax(v(xdut.vb))
let ic3p = vecmax(@q.xdut.xs3.xpa.xq3a.qnpn13g2[ic] + @q.xdut.xs3.xpa.xq3b.qnpn13g2[ic]) * 1e3
echo "vcc_first_qref_vce_peak = $&vce"
echo "vcc_first_x_peak = $&xp"
echo "vcc_first_vb_peak = $&vbp"
echo "vcc_first_ic3_peak_ma = $&ic3p"
* vddio_first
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
