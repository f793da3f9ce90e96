Algem review railstep: the 135 GHz gain while the VCC source steps by 100 mV, down and back
* What: how the gain holds while the baseband pulls the 1.2 V rail. A 135 GHz tone runs at
* -30 dBm available (small signal at every corner) while the bench's VCC source steps by dv
* with a 1 ns edge at 40 ns and steps back at 80 ns. dv is -100 mV when the corner's vdd is
* 1.15 V or more (tt: 1.2 to 1.1 V and back; fast_cold: 1.3 to 1.2 V and back), else +100 mV
* (slow_hot: 1.1 to 1.2 V and back), so the rail stays within its 1.1-1.3 V. The deck writes
* railstep.txt (wrdata: time, the output v(rfout), the tone's EMF v(s), the VCC source v(vccs))
* from 28 ns on; review/railstep.py (the bench's post script) forms the gain's envelope by
* demodulating the output and the EMF over a sliding window of one period, and prints, over
* both edges, gain_step_dev_db (the largest distance of the gain from its settled value after
* an edge), gain_settle_ns (the time from an edge's start until the gain stays within 0.1 dB of
* its settled value) and the gains before and after each edge.
* How: the fixture of benches/p1db.sp: VCC and VDDIO ramp from 0 over 2 ns through railfeed
* (the step is taken in the bench's VCC source, before the rail feed), IREF from irefsrc (its
* own nominal) on its own supply at {vddio}, EN rises at 3 ns through 1 kohm (100 ps edges), 50
* ohm source and load. The tone starts at 25 ns (after the wake, about 20 ns) with a 1 ns ramp
* of its amplitude. EN stays at the corner's {vdd} (it is driven from the baseband's own
* logic, not the RF rail).
* Integration: trapezoidal, trtol=1, steps capped at 10 ps as benches/p1db.sp (the tone sets
* them finer). Length: each level lasts 40 ns, of which review/railstep.py takes the last
* 10 ns as settled (and fails if the gain still moves there by over 0.05 dB). CPU: the tone
* sets it (steps of about 0.17 ps): at 2bc57ea, one thread beside one other run, about 10
* minutes at tt and slow_hot and 15 at fast_cold, and a 37 MB railstep.txt (540 k rows at tt);
* a first try with levels of 100 ns (steps at 60 and 160 ns, to 260 ns) was stopped as too
* long. In those runs the gain was within 0.1 dB 3-7 ns after each edge.
.include benches/lib/sources.spice
.include circuit/algem.spice

.param t1=40n t2=80n tedge=1n
.param dv={vdd < 1.15 ? 0.1 : -0.1}
* the tone: -30 dBm available, EMF amplitude sqrt(8 * 50 * P) = 20 mV, from 25 ns
vamp amp 0 pwl(0 0 25n 0 26n 20m)
bsig s 0 v = v(amp) * sin(2 * 3.14159265358979 * 135e9 * time)
rs s rfin 50
rl rfout 0 50
* VCC: ramped, then the step and back, each with a 1 ns edge; through its feed
vvcc vccs 0 pwl(0 0 2n {vdd} {t1} {vdd} {t1 + tedge} {vdd + dv} {t2} {vdd + dv}
+ {t2 + tedge} {vdd})
xfvcc vccs vcc railfeed
vvio vios 0 pwl(0 0 2n {vddio})
xfvio vios vddio railfeed
* the reference current, its own supply at {vddio}
vref refs 0 pwl(0 0 2n {vddio})
xiref iref refs 0 irefsrc
* EN: high at 3 ns, 100 ps edges, through 1 kohm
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
wrdata railstep.txt vo ve vs
.endc
.end
