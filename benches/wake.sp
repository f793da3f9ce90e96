Algem wake: settling after the enable edge
.include benches/lib/sources.spice
.include circuit/algem.spice

* Ramp the rails, asleep
vvcc vccs 0 pwl(0 0 20n {vdd})
xfvcc vccs vcc railfeed
vvio vios 0 pwl(0 0 20n {vddio})
xfvio vios vddio railfeed
* Source the reference
vref refs 0 pwl(0 0 20n {vddio})
xiref iref refs 0 irefsrc
* Raise EN at 200 ns
ven ens 0 pwl(0 0 200n 0 200.1n {vdd})
ren ens en 1k   ; EN driven through 1 kohm in every bench
* Terminate the RF pins
rsrc rfin 0 50
rload rfout 0 50
xdut rfin rfout vcc vddio iref en 0 algem

.control
* Save each stage's Ic
* X3's first inductor, outside the drawn cell, settles as @q[ic] does: 8.9 ns at tt.
save l.xdut.xs1.xx3.l1#branch l.xdut.xs2.xx3.l1#branch l.xdut.xs3.xx3.l1#branch
* Run the transient
echo "wake: transient to 600 ns"
tran 0.1n 600n
* Resample on a 0.1 ns grid
linearize
let tl = time
let n = length(tl)
let idx = vector(n)
* Window the settled currents
let win = (tl ge 550n)
let after = (tl ge 200n)
let worst = 0
* Read each Ic in X3
let i1 = -l.xdut.xs1.xx3.l1#branch
let i2 = -l.xdut.xs2.xx3.l1#branch
let i3 = -l.xdut.xs3.xx3.l1#branch
foreach k 1 2 3
  let ik = i$k
  let ifin = mean(ik * win) / mean(win)
  * Find the last miss
  let outb = (abs(ik / ifin - 1) gt 0.05) * after
  let ilast = vecmax(outb * idx)
  let ts = tl[ilast] - 200n
  * Fail a stage that never woke
  if ifin lt 1e-4
    let ts = 400n
  end
  * Keep the worst stage
  if ts gt worst
    let worst = ts
  end
end
let settle = worst * 1e9
echo "settle_ns = $&settle"
.endc
.end
