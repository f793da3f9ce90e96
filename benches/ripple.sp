Algem ripple: rejection of VCC ripple in the stages' bias currents at 10 MHz
* What: rejection_db, the least over the three stages of 20 log10 of (relative VCC ripple at
* the pin) / (relative change of the stage's collector current), at 10 MHz.
* How: the whole macro, enabled (EN at {vdd} through 1 kohm), no RF (RFIN and RFOUT in
* 50 ohm); IREF from irefsrc on its own supply; VDDIO through railfeed; VCC's source carries
* the AC ripple and reaches the pin through its railfeed. AC analysis at 10 MHz about the
* operating point, with the HBTs' self-heating in the small signal (the rail heats the
* stages and Qref, and the loop answers). Each stage's collector current is read in the
* first series inductor of its X3 line (l1 of the tline from the collector, in
* circuit/stageN.spice), which carries the collector current less the few fF of the line's
* end and the collector wire (under 1e-4 of it at 10 MHz); its DC value from the same
* branch at the operating point gives the relative change. The relative ripple is the pin's
* AC voltage over its DC voltage.
* CPU at tt, one thread: 0.6 s (ngspice on the sign-off's run.sp).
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

.control
save v(vcc) l.xdut.xs1.xx3.l1#branch l.xdut.xs2.xx3.l1#branch l.xdut.xs3.xx3.l1#branch
op
set pop = $curplot
ac lin 1 10e6 10e6
let rel = mag(v(vcc)) / {$pop}.v(vcc)
let r1 = 20 * log10(rel / mag(l.xdut.xs1.xx3.l1#branch / {$pop}.l.xdut.xs1.xx3.l1#branch))
let r2 = 20 * log10(rel / mag(l.xdut.xs2.xx3.l1#branch / {$pop}.l.xdut.xs2.xx3.l1#branch))
let r3 = 20 * log10(rel / mag(l.xdut.xs3.xx3.l1#branch / {$pop}.l.xdut.xs3.xx3.l1#branch))
echo "ripple: stage 1 $&r1 dB, stage 2 $&r2 dB, stage 3 $&r3 dB"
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
