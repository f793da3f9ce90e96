Algem record wake_curve: the three stages' collector currents after EN rises
* What: the curves that doc/plots.py draws, written with wrdata into the run folder as
* wake_curve.txt (one header line, then one row a grid time): t_s, the time after EN's edge
* (-10 to +400 ns, 0.1 ns grid), ic1_a, ic2_a and ic3_a, the collector currents of stages 1-3,
* and i_vcc_a and i_vddio_a, the currents into the VCC and VDDIO pins. Printed: ic1_ma, ic2_ma
* and ic3_ma (each current's mean over 550-600 ns, the settled value of benches/wake.sp) and
* settle_ns (benches/wake.sp's figure, by the same arithmetic, so that the record can be set
* against the sign-off row).
* How: benches/wake.sp's run: no RF (RFIN and RFOUT in 50 ohm); VCC, VDDIO and the reference's
* own supply ramp from 0 in 20 ns (each rail through railfeed, IREF from irefsrc) with EN low;
* EN rises to {vdd} at 200 ns through 1 kohm with a 100 ps edge; the run goes on to 600 ns.
* Each stage's collector current is read in the first series inductor of its X3 line (as
* benches/wake.sp reads it), resampled on a 0.1 ns grid (linearize).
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
save vvcc#branch vvio#branch
tran 0.1n 600n
linearize
let tl = time
let n = length(tl)
let idx = vector(n)
let win = (tl ge 550n)
let after = (tl ge 200n)
* the line carries the collector current from out to c: -l1#branch; a source's branch
* current runs into its + node, so the current into a pin is -branch
let i1 = -l.xdut.xs1.xx3.l1#branch
let i2 = -l.xdut.xs2.xx3.l1#branch
let i3 = -l.xdut.xs3.xx3.l1#branch
let ivcc = -vvcc#branch
let ivio = -vvio#branch
* benches/wake.sp's settle time: the last grid time outside 5% of the settled value
let worst = 0
foreach k 1 2 3
  let ik = i$k
  let ifin = mean(ik * win) / mean(win)
  let ic{$k}_ma = ifin * 1e3
  let outb = (abs(ik / ifin - 1) gt 0.05) * after
  let ilast = vecmax(outb * idx)
  let ts = tl[ilast] - 200n
  if ifin lt 1e-4
    let ts = 400n
  end
  if ts gt worst
    let worst = ts
  end
end
let settle_ns = worst * 1e9
* the curves from 190 ns (10 ns before the edge) to the end, time counted from the edge, in
* a plot of their own whose scale is t_s
let i0 = floor(190n / 0.1n + 0.5)
let m = n - 1
let tc = tl[i0, m] - 200n
let i1c = i1[i0, m]
let i2c = i2[i0, m]
let i3c = i3[i0, m]
let ivccc = ivcc[i0, m]
let ivioc = ivio[i0, m]
* the figures
echo "ic1_ma = $&ic1_ma"
echo "ic2_ma = $&ic2_ma"
echo "ic3_ma = $&ic3_ma"
echo "settle_ns = $&settle_ns"
set run = $curplot
setplot new
let t_s = {$run}.tc
setscale t_s
let ic1_a = {$run}.i1c
let ic2_a = {$run}.i2c
let ic3_a = {$run}.i3c
let i_vcc_a = {$run}.ivccc
let i_vddio_a = {$run}.ivioc
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata wake_curve.txt ic1_a ic2_a ic3_a i_vcc_a i_vddio_a
.endc
.end
