Algem ripple: VCC ripple in the bias currents
.include benches/lib/sources.spice
.include circuit/algem.spice

* Ripple the VCC source
vvcc vccs 0 dc {vdd} ac 1
xfvcc vccs vcc railfeed
* Feed VDDIO
vvio vios 0 {vddio}
xfvio vios vddio railfeed
* Source the reference
vref refs 0 {vddio}
xiref iref refs 0 irefsrc
* Hold EN high
ven ens 0 {vdd}
ren ens en 1k   ; EN driven through 1 kohm in every bench
* Terminate the RF pins
rsrc rfin 0 50
rload rfout 0 50
xdut rfin rfout vcc vddio iref en 0 algem

.control
* Save each stage's Ic
* X3's first inductor carries Ic within 1e-4 at 10 MHz.
save v(vcc) l.xdut.xs1.xx3.l1#branch l.xdut.xs2.xx3.l1#branch l.xdut.xs3.xx3.l1#branch
* Solve the operating point
echo "ripple: operating point"
op
set pop = $curplot
* Run AC at 10 MHz
ac lin 1 10e6 10e6
* Divide the relative ripples
let rel = mag(v(vcc)) / {$pop}.v(vcc)
let r1 = 20 * log10(rel / mag(l.xdut.xs1.xx3.l1#branch / {$pop}.l.xdut.xs1.xx3.l1#branch))
let r2 = 20 * log10(rel / mag(l.xdut.xs2.xx3.l1#branch / {$pop}.l.xdut.xs2.xx3.l1#branch))
let r3 = 20 * log10(rel / mag(l.xdut.xs3.xx3.l1#branch / {$pop}.l.xdut.xs3.xx3.l1#branch))
echo "ripple: stage 1 $&r1 dB, stage 2 $&r2 dB, stage 3 $&r3 dB"
* Take the least of the three
let rej = r1
if r2 lt rej
  let rej = r2
end
if r3 lt rej
  let rej = r3
end
echo "rejection_db = $&rej"
.endc
.end
