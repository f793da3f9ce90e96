Algem review railstep: gain while VCC steps
.include benches/lib/sources.spice
.include circuit/algem.spice

.param t1=40n t2=80n tedge=1n
.param dv={vdd < 1.15 ? 0.1 : -0.1}   ; 100 mV toward the range's middle
* Send the tone
vamp amp 0 pwl(0 0 25n 0 26n 20m)   ; -30 dBm available from 25 ns
bsig s 0 v = v(amp) * sin(2 * 3.14159265358979 * 135e9 * time)
rs s rfin 50
rl rfout 0 50
* Step the VCC source
vvcc vccs 0 pwl(0 0 2n {vdd} {t1} {vdd} {t1 + tedge} {vdd + dv} {t2} {vdd + dv}
+ {t2 + tedge} {vdd})
xfvcc vccs vcc railfeed
vvio vios 0 pwl(0 0 2n {vddio})
xfvio vios vddio railfeed
* Source the reference
vref refs 0 pwl(0 0 2n {vddio})
xiref iref refs 0 irefsrc
* Raise EN at 3 ns
ven ens 0 pulse(0 {vdd} 3n 100p 100p 1 2)
ren ens en 1k
xdut rfin rfout vcc vddio iref en 0 algem

.options method=trap trtol=1 reltol=1e-4
.control
save rfout s vccs
tran 10p 120n 28n
set wr_singlescale
set wr_vecnames
option numdgt=9
let vo = v(rfout)
let ve = v(s)
let vs = v(vccs)
* Write railstep.txt for review/railstep.py
wrdata railstep.txt vo ve vs
.endc
.end
