* Bench-side sources shared by every Algem bench. Nothing here is part of the IP: these are
* the test fixture's supplies and reference, given real impedance and compliance.

* irefsrc: the reference current that the macro sinks at its IREF pin, from its own supply
* `sup` (never above VDDIO's maximum; the benches tie it to VDDIO's source). An sg13_hv_pmos
* mirror, 1:1, fed by an ideal bench current `iref`: the output transistor gives the pin a
* real compliance and output resistance. Its default is iref_nom, the nominal reference
* current (design/bias.py's density times Qref's units; design/gmax_values.spice gives it).
* The compliance the README's pins table states: within 1% of iref with the pin up to
* sup - 0.6 V. w = 800 um at l = 1 um (80 fingers): at 1.5 mA its Vdsat is about 0.25 V and
* l = 1 um holds the output's drain conductance low. DC sweep of the pin, sup = 3.0 V,
* iref = 1.5 mA (/tmp run while sizing, kit hv PMOS alone): slow_cold (ss, -20 C) 1.5020 mA
* at 1.8 V, 1.4989 mA at 2.0 V, 1.4901 mA at 2.4 V, 1.4601 mA at 2.7 V; fast_cold (ff,
* -20 C) 1.5041, 1.5009, 1.4922 and 1.4643 mA. The 200 um, l = 0.5 um source it replaces
* gave 1.4910 mA at 2.0 V and 1.3156 mA at 2.7 V at slow_cold, and 1.93 mA for 2 mA.
* At the IREF pin's highest voltage over the corners, 2.16 V (review/op.sp at slow_hot, the
* macro at 1.5 mA per unit, schematic; 2.12 V at slow_cold, 1.84 V at fast_cold), with
* sup = 3.0 V (/tmp run, this subcircuit alone): 1.4959 mA at slow_cold, 1.4979 mA at fast_cold.
* as/ad/ps/pd: the kit wrapper's own (it computes them when as=0).
.subckt irefsrc out sup gnd iref={iref_nom}
xmref d d sup sup sg13_hv_pmos w=800u l=1u ng=80
xmout out d sup sup sg13_hv_pmos w=800u l=1u ng=80
iset d gnd {iref}
.ends irefsrc

* railfeed: a supply's path from the bench source to the macro's pin: bond wire and package
* (lf) with its series resistance (rf). Nominal 0.2 nH and 0.2 ohm; the sparam bench also
* runs the ends of the stated range (0.05 to 0.5 nH).
.subckt railfeed src pin rf=0.2 lf=0.2n
rs src mid {rf}
ls mid pin {lf}
.ends railfeed
