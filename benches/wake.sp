Algem wake: time from the enable edge until every stage's collector current has settled
* What: settle_ns, the time after EN's edge from which the collector current of each of the
* three stages stays within 5% of its settled value (the worst of the three stages).
* How: the whole macro through its pins, no RF (RFIN and RFOUT in 50 ohm). VCC, VDDIO and
* the reference's own supply ramp from 0 in 20 ns (each rail through railfeed, IREF from
* irefsrc) with EN low, so the macro sleeps (X clamped, VB and the bases at ground); EN rises
* to {vdd} at 200 ns through 1 kohm with a 100 ps edge; the run goes on to 600 ns. Each
* stage's collector current is read in the first series inductor of its X3 line (l1 of the
* tline from the collector, in circuit/stageN.spice), a branch outside the cells that stays
* when pa_out is drawn; it differs from the device's own Ic only by the charge of a few fF
* at the collector, whose voltage barely moves (checked at tt against @q...[ic]: the same
* 8.9 ns). Each current is resampled on a 0.1 ns grid; its settled value is its mean over
* 550-600 ns; the settle time is the last grid time at which it lies more than 5% from that
* value, less 200 ns. A stage that never wakes (under 0.1 mA at the end) counts as 400 ns,
* the whole run, so a dead macro cannot pass.
* CPU at tt, one thread: 7.9 s (ngspice on the sign-off's run.sp).
.include benches/lib/sources.spice
.include circuit/algem.spice

* the rails, ramped, through their feed
vvcc vccs 0 pwl(0 0 20n {vdd})
xfvcc vccs vcc railfeed
vvio vios 0 pwl(0 0 20n {vddio})
xfvio vios vddio railfeed
* the reference current from its own supply
vref refs 0 pwl(0 0 20n {vddio})
xiref iref refs 0 irefsrc
* EN through 1 kohm, 100 ps edge at 200 ns
ven ens 0 pwl(0 0 200n 0 200.1n {vdd})
ren ens en 1k
* 50 ohm terminations
rsrc rfin 0 50
rload rfout 0 50
xdut rfin rfout vcc vddio iref en 0 algem

.control
save l.xdut.xs1.xx3.l1#branch l.xdut.xs2.xx3.l1#branch l.xdut.xs3.xx3.l1#branch
tran 0.1n 600n
linearize
let tl = time
let n = length(tl)
let idx = vector(n)
* the settled window, 550-600 ns, and the search from the enable edge on
let win = (tl ge 550n)
let after = (tl ge 200n)
let worst = 0
* the line carries the collector current from out to c: -l1#branch
let i1 = -l.xdut.xs1.xx3.l1#branch
let i2 = -l.xdut.xs2.xx3.l1#branch
let i3 = -l.xdut.xs3.xx3.l1#branch
foreach k 1 2 3
  let ik = i$k
  let ifin = mean(ik * win) / mean(win)
  * outside the 5% band, after the edge: the last such index
  let outb = (abs(ik / ifin - 1) gt 0.05) * after
  let ilast = vecmax(outb * idx)
  let ts = tl[ilast] - 200n
  * a stage under 0.1 mA at the end never woke: the whole run
  if ifin lt 1e-4
    let ts = 400n
  end
  if ts gt worst
    let worst = ts
  end
end
let settle = worst * 1e9
echo "settle_ns = $&settle"
.endc
.end
