Algem off: current from both rails while the macro sleeps, the reference current excluded
* What: i_off_ua, the magnitude of the current from VCC plus the magnitude of the current from
* VDDIO with EN low. Each rail is counted on its own, so a current that runs from one rail
* into the other inside the macro counts twice and never cancels. The reference current is
* on, from its own supply, and is not counted (it leaves through the clamp to ground).
* How: the whole macro through its pins, no RF (RFIN and RFOUT in 50 ohm). VCC, VDDIO and the
* reference's supply ramp from 0 in 20 ns through their feeds (the HBTs' self-heating needs a
* start with current); EN is held low through 1 kohm. The transient runs to 2 us, so that the
* pull-up's charge of enb_hv and every wire's charge are long over; each rail's current is
* its mean over 1.5-2 us on a 1 ns grid. Gear integration: the trapezoidal rule leaves a
* point-to-point ringing of a few nA on the rail currents, as large as the leakage itself.
* The sign-off runs it at 85 C at the four supply
* corners (vdd 1.1 / 1.3 V, vddio 3.0 / 3.6 V).
* CPU at tt, one thread: 3.3 s a supply combination, four a corner (ngspice on run.sp).
.include benches/lib/sources.spice
.include circuit/algem.spice

* the rails, ramped, through their feed
vvcc vccs 0 pwl(0 0 20n {vdd})
xfvcc vccs vcc railfeed
vvio vios 0 pwl(0 0 20n {vddio})
xfvio vios vddio railfeed
* the reference current from its own supply (not counted)
vref refs 0 pwl(0 0 20n {vddio})
xiref iref refs 0 irefsrc
* EN held low through 1 kohm
ven ens 0 0
ren ens en 1k
* 50 ohm terminations
rsrc rfin 0 50
rload rfout 0 50
xdut rfin rfout vcc vddio iref en 0 algem

.option method=gear
.control
save i(vvcc) i(vvio)
tran 1n 2u
linearize
let win = (time ge 1.5u)
let ivcc = abs(mean(i(vvcc) * win) / mean(win))
let ivio = abs(mean(i(vvio) * win) / mean(win))
let ioff = (ivcc + ivio) * 1e6
echo "i_off_ua = $&ioff"
.endc
.end
