Algem power: DC power, enabled and idle, from both rails and the reference
* What: pdc_mw, the DC power that the macro draws while enabled with no RF: from VCC, from
* VDDIO, and the reference current at its pin times VDDIO (the reference's own mirror in
* irefsrc is the bench's and is not counted).
* How: the whole macro through its pins. VCC, VDDIO and the reference's supply ramp from 0 to
* {vdd} / {vddio} in 20 ns (the HBTs' self-heating needs a start with current), each rail
* through railfeed; EN rises to {vdd} at 100 ns through 1 kohm with a 100 ps edge; RFIN and
* RFOUT are terminated in 50 ohm. Each power is the average of v * i at the source over
* 300-400 ns on a 0.5 ns grid, long after wake-up (the wake bench settles in well under 100 ns).
* CPU at tt, one thread: 2.7 s (ngspice on the sign-off's run.sp).
.include benches/lib/sources.spice
.include circuit/algem.spice

* the rails, ramped, through their feed
vvcc vccs 0 pwl(0 0 20n {vdd})
xfvcc vccs vcc railfeed
vvio vios 0 pwl(0 0 20n {vddio})
xfvio vios vddio railfeed
* the reference current from its own supply; vmir senses the current at the IREF pin
vref refs 0 pwl(0 0 20n {vddio})
xiref irefo refs 0 irefsrc
vmir irefo iref 0
* EN through 1 kohm, 100 ps edge at 100 ns
ven ens 0 pwl(0 0 100n 0 100.1n {vdd})
ren ens en 1k
* 50 ohm terminations
rsrc rfin 0 50
rload rfout 0 50
xdut rfin rfout vcc vddio iref en 0 algem

.control
save v(vccs) v(vios) i(vvcc) i(vvio) i(vmir)
tran 0.5n 400n
* resample on a 0.5 ns grid and average each power over 300-400 ns
linearize
let win = (time ge 300n)
let pvcc = -v(vccs) * i(vvcc)
let pvio = -v(vios) * i(vvio)
let pref = v(vios) * i(vmir)
let pdc = (mean(pvcc * win) + mean(pvio * win) + mean(pref * win)) / mean(win) * 1e3
echo "pdc_mw = $&pdc"
.endc
.end
