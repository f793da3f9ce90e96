* Bench-side sources shared by every Algem bench. Nothing here is part of the IP: these are
* the test fixture's supplies and reference, given real impedance and compliance.

* irefsrc: the reference current that the macro sinks at its IREF pin, from its own supply
* `sup` (never above VDDIO's maximum). An sg13_hv_pmos mirror, 1:1, fed by an ideal bench
* current `iref`: the output transistor gives the pin a real compliance and output resistance.
* Measured at tt, sup = 3.3 V (dc sweep of the pin, /tmp run while sizing): 1.000 mA at 2.3 V,
* 0.978 mA at 2.7 V, 0.908 mA at 3.0 V (0.3 V below sup), 0 at sup. as/ad/ps/pd: the kit
* wrapper's own (it computes them when as=0).
.subckt irefsrc out sup gnd iref=1m
* w = 200 um at l = 0.5 um (20 fingers): Vdsat about 0.25 V at 1 mA, within 5% to 0.45 V below sup
xmref d d sup sup sg13_hv_pmos w=200u l=0.5u ng=20
xmout out d sup sup sg13_hv_pmos w=200u l=0.5u ng=20
iset d gnd {iref}
.ends irefsrc

* railfeed: a supply's path from the bench source to the macro's pin: bond wire and package
* (lf) with its series resistance (rf). Nominal 0.2 nH and 0.2 ohm; the sparam bench also
* runs the ends of the stated range (0.05 to 0.5 nH).
.subckt railfeed src pin rf=0.2 lf=0.2n
rs src mid {rf}
ls mid pin {lf}
.ends railfeed
