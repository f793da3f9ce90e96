Algem review bases: each base's ripple at 10 MHz
.include benches/lib/sources.spice
.include circuit/algem.spice

* Build the ripple bench
* review/run_dc.py runs it at the five corners.
vvcc vccs 0 dc {vdd} ac 1
xfvcc vccs vcc railfeed
vvio vios 0 {vddio}
xfvio vios vddio railfeed
vref refs 0 {vddio}
xiref iref refs 0 irefsrc
ven ens 0 {vdd}
ren ens en 1k
rsrc rfin 0 50
rload rfout 0 50
xdut rfin rfout vcc vddio iref en 0 algem
* Break the loop at VB
cbrk xdut.vb 0 1e-18   ; absent first, 1 F in the second run

.control
save v(vcc) v(xdut.vb) v(xdut.xs1.b) v(xdut.xs2.b) v(xdut.xs3.b) v(xdut.xs3.xpa.qb)
op
set pop = $curplot
* Close the loop
ac lin 1 10e6 10e6
* Scale to uV per 1%
* dif*: each base less Qref's, the part the loop leaves
let k = 1e4 * {$pop}.v(vcc) / v(vcc)
let d1 = k * (v(xdut.xs1.b) - v(xdut.xs3.xpa.qb))
let d2 = k * (v(xdut.xs2.b) - v(xdut.xs3.xpa.qb))
let d3 = k * (v(xdut.xs3.b) - v(xdut.xs3.xpa.qb))
let dif1_re_uv = real(d1)
let dif1_im_uv = imag(d1)
let dif2_re_uv = real(d2)
let dif2_im_uv = imag(d2)
let dif3_re_uv = real(d3)
let dif3_im_uv = imag(d3)
let vb_uv = mag(k * v(xdut.vb))
echo "dif1_re_uv = $&dif1_re_uv"
echo "dif1_im_uv = $&dif1_im_uv"
echo "dif2_re_uv = $&dif2_re_uv"
echo "dif2_im_uv = $&dif2_im_uv"
echo "dif3_re_uv = $&dif3_re_uv"
echo "dif3_im_uv = $&dif3_im_uv"
echo "vb_uv = $&vb_uv"
* Hold VB: the couplings to the rail alone
* Equal inj* per unit is what the loop removes as one common change.
alter cbrk c=1
ac lin 1 10e6 10e6
let kk = 1e4 * {$pop}.v(vcc) / mag(v(vcc))
let inj1_uv = kk * mag(v(xdut.xs1.b))
let inj2_uv = kk * mag(v(xdut.xs2.b))
let inj3_uv = kk * mag(v(xdut.xs3.b))
let injq_uv = kk * mag(v(xdut.xs3.xpa.qb))
echo "inj1_uv = $&inj1_uv"
echo "inj2_uv = $&inj2_uv"
echo "inj3_uv = $&inj3_uv"
echo "injq_uv = $&injq_uv"
.endc
.end
