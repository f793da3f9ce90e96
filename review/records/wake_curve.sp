Algem record wake_curve: currents after EN rises
.include benches/lib/sources.spice
.include circuit/algem.spice

* Ramp the rails from zero
vvcc vccs 0 pwl(0 0 20n {vdd})
xfvcc vccs vcc railfeed
vvio vios 0 pwl(0 0 20n {vddio})
xfvio vios vddio railfeed
* Source the reference
vref refs 0 pwl(0 0 20n {vddio})
xiref iref refs 0 irefsrc
* Raise EN at 200 ns
ven ens 0 pwl(0 0 200n 0 200.1n {vdd})
ren ens en 1k
* Terminate the RF pins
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
* Read the currents
let i1 = -l.xdut.xs1.xx3.l1#branch
let i2 = -l.xdut.xs2.xx3.l1#branch
let i3 = -l.xdut.xs3.xx3.l1#branch
let ivcc = -vvcc#branch
let ivio = -vvio#branch
* Settle as benches/wake.sp: the last grid time outside 5%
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
* Cut the curves
let i0 = floor(190n / 0.1n + 0.5)
let m = n - 1
let tc = tl[i0, m] - 200n
let i1c = i1[i0, m]
let i2c = i2[i0, m]
let i3c = i3[i0, m]
let ivccc = ivcc[i0, m]
let ivioc = ivio[i0, m]
* Print the figures
echo "ic1_ma = $&ic1_ma"
echo "ic2_ma = $&ic2_ma"
echo "ic3_ma = $&ic3_ma"
echo "settle_ns = $&settle_ns"
* Write the curves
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
