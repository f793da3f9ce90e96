Algem pa_wake: pa_out settling after its enable inputs
.include benches/lib/sources.spice
.include design/match_values.spice
.include cells/core1.spice
.include cells/core2.spice
.include circuit/stage3.spice
.include circuit/match_23.spice
.include circuit/match_out.spice

* Ramp the rails
vvcc vccs 0 pwl(0 0 20n {vdd})
xfvcc vccs vcc railfeed
vvio vios 0 pwl(0 0 20n {vddio})
xfvio vios vddio railfeed
* Source the reference
vref refs 0 pwl(0 0 20n {vddio})
xiref iref refs 0 irefsrc
* Drop the enable inputs
vehv ehvs 0 pwl(0 0 20n {vddio} 200n {vddio} 200.1n 0)
rehv ehvs enb_hv 1k   ; the order of the enable cell's output resistance
velv elvs 0 pwl(0 0 20n {vdd} 200n {vdd} 200.1n 0)
relv elvs enb_lv 1k   ; the same
* Load stage 3 as in the chain
* Stage 2 is absent: match_23's input end is left to its own stub at vccd.
xm23 s2o s3i vccd 0 match_23
rs2o s2o 0 50
xs3 s3i s3o vb iref vcc vccd vddio enb_hv enb_lv 0 stage3
xmout s3o rfout vccd 0 match_out
rl rfout 0 50
* Load VB as in the chain
xc1 c1b c1b vccd vccd vb vccd enb_lv 0 core1   ; its base feed; its X1 and X3, DC shorts, left out
xc2 c2b c2b vccd vccd vb enb_lv 0 core2
* Add the VB route
cwvb vb 0 30f   ; 300 um of route, as circuit/algem.spice

.control
* Save stage 3's Ic
save l.xs3.xx3.l1#branch
* Run and resample
echo "pa_wake: transient to 600 ns"
tran 0.1n 600n
linearize
let tl = time
let idx = vector(length(tl))
* Window the settled current
let win = (tl ge 550n)
let after = (tl ge 200n)
* Read Ic in X3
let i3 = -l.xs3.xx3.l1#branch
let ifin = mean(i3 * win) / mean(win)
* Find the last miss
let outb = (abs(i3 / ifin - 1) gt 0.05) * after
let settle = (tl[vecmax(outb * idx)] - 200n) * 1e9
* Fail a stage that never woke
if ifin lt 1e-4
  let settle = 400
end
echo "settle_ns = $&settle"
.endc
.end
