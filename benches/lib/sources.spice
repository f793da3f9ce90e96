* Bench sources

* Sink the reference current at the IREF pin, from its own supply
* The pin stays within 1% of iref up to sup - 0.6 V (the README's pins table).
.subckt irefsrc out sup gnd iref={iref_nom}
xmref d d sup sup sg13_hv_pmos w=800u l=1u ng=80   ; Vdsat about 0.25 V at 1.5 mA; kit wrapper's as/ad/ps/pd
xmout out d sup sup sg13_hv_pmos w=800u l=1u ng=80   ; 1:1; l = 1 um holds the output's conductance low
iset d gnd {iref}
.ends irefsrc

* Feed a rail through bond wire and package
* Nominal 0.2 ohm and 0.2 nH; the sparam bench also runs the stated range's ends.
.subckt railfeed src pin rf=0.2 lf=0.2n
rs src mid {rf}
ls mid pin {lf}
.ends railfeed
