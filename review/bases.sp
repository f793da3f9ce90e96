Algem review: each base's ripple from VCC's ripple at 10 MHz (ripple rejection, V2)
* What: the 10 MHz ripple at the base of stage 1, 2 and 3 and of Qref, in uV per 1% of VCC
* ripple at the pin (v_base / v_vcc x 0.01 x VCC's DC voltage), twice:
*   inj1_uv .. inj3_uv, injq_uv: |v_base| with VB held at AC ground (1 F from VB to ground:
*     the loop broken, DC unchanged): what the couplings to the rail put on each base (the
*     interstage DC blocks, X2 and Cbc, the cold injections). The base voltage is per
*     transistor unit already (every unit of a stage shares its base), so equal values are
*     what the loop can remove as one common change.
*   dif1_re_uv, dif1_im_uv .. dif3_*: the loop closed (as the ripple bench runs it):
*     v_base_k - v_base_Qref, its part in phase with VCC's ripple (re) and in quadrature (im):
*     the part of stage k's Vbe ripple that Qref does not share, so the loop leaves it.
*     Qref (Nx=1, its Vce following about 0.89 of VCC) answers the rail with its own phase,
*     so the stages' bases are meant to carry some in-phase ripple beyond Qref's (cells).
*   vb_uv: |VB's ripple| with the loop closed (the loop's answer).
* How: the ripple bench's circuit (benches/ripple.sp): the whole macro enabled, no RF, VCC's
* source with AC 1 through its railfeed; AC at 10 MHz about the operating point, with the
* HBTs' self-heating. Run by review/run_dc.py at the five corners:
*   python3 review/run_dc.py review/bases.sp
.include benches/lib/sources.spice
.include circuit/algem.spice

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
* the loop's break for the injected run: absent (1e-18 F) first, 1 F in the second run
cbrk xdut.vb 0 1e-18

.control
save v(vcc) v(xdut.vb) v(xdut.xs1.b) v(xdut.xs2.b) v(xdut.xs3.b) v(xdut.xs3.xpa.qb)
op
set pop = $curplot
* the loop closed, as the ripple bench
ac lin 1 10e6 10e6
* per 1% of VCC's ripple, in uV, with VCC's ripple as the phase reference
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
* VB held: the injected ripple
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
