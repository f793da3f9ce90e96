* Bench sources

* Sink the reference current
* The pin stays within 1% of iref up to sup - 0.6 V (the README's pins table).
.subckt irefsrc out sup gnd iref={iref_nom}
xmref d d sup sup sg13_hv_pmos w=800u l=1u ng=80   ; Vdsat about 0.25 V at 1.5 mA; kit wrapper's as/ad/ps/pd
xmout out d sup sup sg13_hv_pmos w=800u l=1u ng=80   ; 1:1; l = 1 um holds the output's conductance low
iset d gnd {iref}
.ends irefsrc

* Feed a rail
.subckt railfeed src pin rf=0.2 lf=0.2n   ; bond wire and package; sparam and loop also run the range's ends
rs src mid {rf}
ls mid pin {lf}
.ends railfeed
