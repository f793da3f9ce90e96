Algem pa_wake: pa_out alone, time from its enable inputs' edge until stage 3's current settles
* What: settle_ns, the time after the enable inputs switch from which stage 3's collector
* current stays within 5% of its settled value. pa_out holds stage 3's core and the bias
* mirror, so this row sees the mirror's loop and stage 3's own wake in the drawn cell.
* How: pa_out (extracted once drawn) inside circuit/stage3.spice, its collector fed and
* loaded as in the chain: X3 into match_out (the collector-feed stub from vccd, the output
* line and DC block) and 50 ohm; its input side through match_23's DC block into 50 ohm.
* VB is loaded as in the chain by core 1's and core 2's base feeds (the cells
* cells/core1.spice and cells/core2.spice, schematic, their collectors at vccd and their
* base shunts on enb_lv) and by the 300 um VB route. The enable inputs come as the enable
* cell drives them: enb_lv (VCC domain) and enb_hv (VDDIO domain) fall from their rails to 0
* together at 200 ns with 100 ps edges, each through 1 kohm (the order of the enable cell's
* output resistance). VCC, VDDIO and the reference's supply ramp from 0 in 20 ns through
* railfeed, with the enable inputs high (asleep). Stage 3's collector current is read in the
* first series inductor of its X3 line, outside the cell; the settled value is its mean over
* 550-600 ns; the settle time is the last 0.1 ns grid time at which it lies more than 5%
* from that value, less 200 ns; under 0.1 mA at the end counts as the whole run, 400 ns.
.include benches/lib/sources.spice
.include design/match_values.spice
.include cells/core1.spice
.include cells/core2.spice
.include circuit/stage3.spice
.include circuit/match_23.spice
.include circuit/match_out.spice

vvcc vccs 0 pwl(0 0 20n {vdd})
xfvcc vccs vcc railfeed
vvio vios 0 pwl(0 0 20n {vddio})
xfvio vios vddio railfeed
vref refs 0 pwl(0 0 20n {vddio})
xiref iref refs 0 irefsrc
* the enable inputs: high (asleep) with their rails, then low at 200 ns
vehv ehvs 0 pwl(0 0 20n {vddio} 200n {vddio} 200.1n 0)
rehv ehvs enb_hv 1k
velv elvs 0 pwl(0 0 20n {vdd} 200n {vdd} 200.1n 0)
relv elvs enb_lv 1k
* stage 3 with pa_out, its input through match_23's DC block and line into 50 ohm, its output
* through match_out into 50 ohm (match_23's own collector-feed stub serves stage 2, which is
* not here: its input end is left to that stub at vccd, as in the chain)
xm23 s2o s3i vccd 0 match_23
rs2o s2o 0 50
xs3 s3i s3o vb iref vcc vccd vddio enb_hv enb_lv 0 stage3
xmout s3o rfout vccd 0 match_out
rl rfout 0 50
* VB's loads in the chain: core 1's and core 2's base feeds, their collectors at vccd; their
* X1 and X3 lines, DC shorts, are left out: X2's plates sit on the base and the collector
xc1 c1b c1b vccd vccd vb enb_lv 0 core1
xc2 c2b c2b vccd vccd vb enb_lv 0 core2
* wire: VB route from pa_out to the stage-1 and stage-2 base feeds, 300 um (as circuit/algem.spice)
cwvb vb 0 30f

.control
save l.xs3.xx3.l1#branch
tran 0.1n 600n
linearize
let tl = time
let idx = vector(length(tl))
let win = (tl ge 550n)
let after = (tl ge 200n)
* the line carries the collector current from out to c: -l1#branch
let i3 = -l.xs3.xx3.l1#branch
let ifin = mean(i3 * win) / mean(win)
let outb = (abs(i3 / ifin - 1) gt 0.05) * after
let settle = (tl[vecmax(outb * idx)] - 200n) * 1e9
if ifin lt 1e-4
  let settle = 400
end
echo "settle_ns = $&settle"
.endc
.end
