Algem review op: the bias mirror's operating point
.include benches/lib/sources.spice
.include circuit/algem.spice

* Ramp the rails
vvcc vccs 0 pwl(0 0 20n {vdd})
xfvcc vccs vcc railfeed
vvio vios 0 pwl(0 0 20n {vddio})
xfvio vios vddio railfeed
vref refs 0 pwl(0 0 20n {vddio})
xiref irefo refs 0 irefsrc
vmir irefo iref 0   ; senses the pin's current
* Raise EN at 50 ns
ven ens 0 pwl(0 0 50n 0 50.1n {vdd})
ren ens en 1k
rsrc rfin 0 50
rload rfout 0 50
xdut rfin rfout vcc vddio iref en 0 algem

.control
save v(vios) v(iref) v(xdut.vb) v(xdut.xs3.xpa.qc) i(vmir)
save @q.xdut.xs3.xpa.xqref.qnpn13g2[ib] @q.xdut.xs3.xpa.xqref.qnpn13g2[ic]
save @q.xdut.xs1.xcore.xq.qnpn13g2[ic] @q.xdut.xs2.xcore.xq.qnpn13g2[ic] @q.xdut.xs3.xpa.xq3a.qnpn13g2[ic] @q.xdut.xs3.xpa.xq3b.qnpn13g2[ic]
* Read at 400 ns
* A failed operating point would silently turn transient, so read the settled run.
tran 0.5n 400n
let e = length(time) - 1
let ipin = i(vmir)[e]
let qref_vce = v(xdut.xs3.xpa.qc)[e]
let qref_ib_ua = @q.xdut.xs3.xpa.xqref.qnpn13g2[ib][e] * 1e6
let qref_ic_over_iref = @q.xdut.xs3.xpa.xqref.qnpn13g2[ic][e] / ipin
let vb = v(xdut.vb)[e]
let x = v(iref)[e]
let x_margin = v(vios)[e] - 0.3 - x
let cascode_vds = x - qref_vce
let r1 = @q.xdut.xs1.xcore.xq.qnpn13g2[ic][e] / (4 * ipin)
let r2 = @q.xdut.xs2.xcore.xq.qnpn13g2[ic][e] / (6 * ipin)
let r3 = (@q.xdut.xs3.xpa.xq3a.qnpn13g2[ic][e] + @q.xdut.xs3.xpa.xq3b.qnpn13g2[ic][e]) / (10 * ipin)
let iref_ma = ipin * 1e3
echo "iref_ma = $&iref_ma"
echo "qref_vce = $&qref_vce"
echo "qref_ib_ua = $&qref_ib_ua"
echo "qref_ic_over_iref = $&qref_ic_over_iref"
echo "vb = $&vb"
echo "x = $&x"
echo "x_margin = $&x_margin"
echo "cascode_vds = $&cascode_vds"
echo "ic1_over_4iref = $&r1"
echo "ic2_over_6iref = $&r2"
echo "ic3_over_10iref = $&r3"
.endc
.end
