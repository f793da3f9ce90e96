Algem off: rail current while asleep
.include benches/lib/sources.spice
.include circuit/algem.spice

* Ramp the rails
vvcc vccs 0 pwl(0 0 20n {vdd})   ; from zero: the HBTs' self-heating needs a start with current
xfvcc vccs vcc railfeed
vvio vios 0 pwl(0 0 20n {vddio})
xfvio vios vddio railfeed
* Source the reference
vref refs 0 pwl(0 0 20n {vddio})
xiref iref refs 0 irefsrc   ; leaves through the clamp, not counted
* Hold EN low
ven ens 0 0
ren ens en 1k   ; EN driven through 1 kohm in every bench
* Terminate the RF pins
rsrc rfin 0 50
rload rfout 0 50
xdut rfin rfout vcc vddio iref en 0 algem

* Integrate by gear
* Trapezoids ring a few nA on the rail currents, the leakage's own size.
.option method=gear
.control
* Run the transient
* At 2 us enb_hv's pull-up and every wire have long charged.
save i(vvcc) i(vvio)
echo "off: transient to 2 us"
tran 1n 2u
linearize
* Average each rail
let win = (time ge 1.5u)
let ivcc = abs(mean(i(vvcc) * win) / mean(win))
let ivio = abs(mean(i(vvio) * win) / mean(win))
* Add the magnitudes
let ioff = (ivcc + ivio) * 1e6
echo "i_off_ua = $&ioff"
.endc
.end
