Algem power: DC power, enabled and idle
.include benches/lib/sources.spice
.include circuit/algem.spice

* Ramp the rails
vvcc vccs 0 pwl(0 0 20n {vdd})   ; from zero: the HBTs' self-heating needs a start with current
xfvcc vccs vcc railfeed
vvio vios 0 pwl(0 0 20n {vddio})
xfvio vios vddio railfeed
* Source the reference
vref refs 0 pwl(0 0 20n {vddio})
xiref irefo refs 0 irefsrc
vmir irefo iref 0   ; senses the pin's current: irefsrc's own mirror is the bench's, not counted
* Raise EN at 100 ns
ven ens 0 pwl(0 0 100n 0 100.1n {vdd})
ren ens en 1k   ; EN driven through 1 kohm in every bench
* Terminate the RF pins
rsrc rfin 0 50
rload rfout 0 50
xdut rfin rfout vcc vddio iref en 0 algem

.control
* Run the transient
save v(vccs) v(vios) i(vvcc) i(vvio) i(vmir)
echo "power: transient to 400 ns"
tran 0.5n 400n
* Resample on a 0.5 ns grid
linearize
* Average each power
* Over 300-400 ns, long after wake-up: VCC, VDDIO, and IREF times VDDIO.
let win = (time ge 300n)
let pvcc = -v(vccs) * i(vvcc)
let pvio = -v(vios) * i(vvio)
let pref = v(vios) * i(vmir)
let pdc = (mean(pvcc * win) + mean(pvio * win) + mean(pref * win)) / mean(win) * 1e3
echo "pdc_mw = $&pdc"
.endc
.end
