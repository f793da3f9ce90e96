Algem review bvcer: where one npn13G2 unit, fed as built, breaks down (the Vce limit's basis)
* What: the card's own figures behind the limit on stage 3's peak Vce (review/absmax.sp), at
* the corner:
*   bvceo_card_v   the process specification's BVCEO measured on the card: Vce(Ic) of one
*                  open-base unit (AE 0.07 x 0.9 um, the spec's test device, as npn13G2 Nx=1
*                  is drawn) at Jc = 0.3 and 0.75 mA/um2, extrapolated to Ic = 0 (note A.p of
*                  the process specification); no self-heating (microamps)
*   vce_ib0_v      the Vce at which a unit fed as built has zero base current: its base
*                  through one R_B unit (0.5 x 38 um rppd, as every stage's) from a VB held
*                  so that a replica unit at Vce = {vdd} carries the reference current; above
*                  it avalanche outweighs the forward base current and the unit's base
*                  current flows out, into VB (the breakdown of an open base at this bias)
*   vce_runaway_v  the Vce at which that unit's Ic reaches twice its value at Vce = {vdd}
*                  (a BVcer-like point for the DC feed: R_B high against 1/gm, so close to
*                  the open-base value)
*   vce_ib0_rb0_v  the same zero-base-current point with the base held at the replica's base
*                  voltage through no resistance (the base as the RF matches hold it at 135
*                  GHz), and ic_rise_rb0_pct, that unit's Ic rise at 1.8 V over its value at
*                  Vce = {vdd}: a low base impedance keeps Ic (BVces-like)
* How: .dc of the test units' collector source from 0.6 to 3 V. The replica (selft=1, at Vce =
* {vdd} like the stage's idle collector) heats as a unit does at idle; the test units run
* with self-heating off at the replica's junction temperature (dtemp = the replica's thermal
* node), since an RF peak lasts picoseconds and the junction stays at its idle temperature.
* VB is held by a behavioural loop on the replica's collector current against the reference:
* irefsrc (benches/lib/sources.spice, at its own nominal) into a 1.9 V bench node, so no
* current is written here. R_B: the unit feed of cells/pa_out.spice (xrb3a*/xrb3b*, and
* every core's), two rppd of w = 0.5 um in series, rb_l each (19 um today); when that feed is
* resized, rerun with `--at rb_l=...` (and rb_w). CPU: under a second.
.include benches/lib/sources.spice

.param rb_w=0.5u rb_l=19u

* the reference current: irefsrc's nominal into a bench node at the pin's 1.9 V
vref refs 0 {vddio}
xiref ro refs 0 irefsrc
vro ro 0 dc 1.9
* VB: held so that the replica's Ic equals the reference (1e5 V/A against a gm of about
* 20 mS through R_B: loop gain about 2000)
bvb vb 0 v = 0.85 + 1e5 * (i(vro) + i(vcr))
* the replica: Vce = {vdd}, base through one R_B unit (the two halves of 19 um each)
vcr cr 0 dc {vdd}
xrr1 vb mr 0 rppd w={rb_w} l={rb_l} b=0
xrr2 mr br 0 rppd w={rb_w} l={rb_l} b=0
xqr cr br 0 0 npn13G2 Nx=1
* the test unit fed as built: VB, the base current's probe, one R_B unit
vct ct 0 dc {vdd}
vsb vb tb0 dc 0
xrt1 tb0 mt 0 rppd w={rb_w} l={rb_l} b=0
xrt2 mt bt 0 rppd w={rb_w} l={rb_l} b=0
xqt ctt bt 0 0 npn13G2 Nx=1 selft=0
vict ct ctt dc 0
* the test unit with its base held at the replica's base voltage (no R_B)
ebh bh0 0 br 0 1
vsh bh0 bh dc 0
xqh cth bh 0 0 npn13G2 Nx=1 selft=0
vich ct cth dc 0
* open-base units at the specification's current densities (AE = 0.063 um2)
io1 0 co1 dc 18.9u
xqo1 co1 bo1 0 0 npn13G2 Nx=1 selft=0
ro1 bo1 0 1e12
io2 0 co2 dc 47.25u
xqo2 co2 bo2 0 0 npn13G2 Nx=1 selft=0
ro2 bo2 0 1e12

.control
op
* the replica's junction rise (its thermal node) sets the test units' temperature
let dtj = v(xqr.t)
alter @q.xqt.qnpn13g2[dtemp] = dtj
alter @q.xqh.qnpn13g2[dtemp] = dtj
echo "bvcer: replica Ic $&i(vcr) A (minus: into the collector), VB $&v(vb) V, junction +$&dtj K"
dc vct 0.6 3.0 0.005
* the open-base units (no part of the sweep): extrapolate Vce(Jc) from 0.3 and 0.75 mA/um2
* to Jc = 0
let v1 = v(co1)
let v2 = v(co2)
let bvceo_card_v = v1[0] - (v2[0] - v1[0]) * 0.3 / (0.75 - 0.3)
let vce = v(ct)
let ib = i(vsb)
let ic = i(vict)
let ibh = i(vsh)
let ich = i(vich)
let n = length(vce)
* Ic at Vce = {vdd}: the grid point nearest it
let vddv = v(cr)
let d = abs(vce - vddv[0])
let k0 = 0
let j = 0
while j < n
  if d[j] < d[k0]
    let k0 = j
  end
  let j = j + 1
end
let ic0 = ic[k0]
let ich0 = ich[k0]
* first crossings, interpolated linearly between grid points
let vce_ib0_v = -1
let vce_runaway_v = -1
let vce_ib0_rb0_v = -1
let ic_rise_rb0_pct = -1
let j = 1
while j < n
  if vce_ib0_v < 0
    if ib[j] le 0
      if ib[j - 1] > 0
        let vce_ib0_v = vce[j - 1] + (vce[j] - vce[j - 1]) * ib[j - 1] / (ib[j - 1] - ib[j])
      end
    end
  end
  if vce_ib0_rb0_v < 0
    if ibh[j] le 0
      if ibh[j - 1] > 0
        let vce_ib0_rb0_v = vce[j - 1] + (vce[j] - vce[j - 1]) * ibh[j - 1] / (ibh[j - 1] - ibh[j])
      end
    end
  end
  if vce_runaway_v < 0
    if ic[j] ge 2 * ic0
      if j > k0
        let vce_runaway_v = vce[j - 1] + (vce[j] - vce[j - 1]) * (2 * ic0 - ic[j - 1]) / (ic[j] - ic[j - 1])
      end
    end
  end
  if ic_rise_rb0_pct < 0
    if vce[j] ge 1.8
      let ic_rise_rb0_pct = 100 * (ich[j] / ich0 - 1)
    end
  end
  let j = j + 1
end
echo "bvcer: Ic at Vce = vdd: $&ic0 A through R_B, $&ich0 A with the base held"
* a crossing not found within 0.6-3 V prints no figure (the run then shows it missing)
echo "bvceo_card_v = $&bvceo_card_v"
if vce_ib0_v > 0
  echo "vce_ib0_v = $&vce_ib0_v"
end
if vce_runaway_v > 0
  echo "vce_runaway_v = $&vce_runaway_v"
end
if vce_ib0_rb0_v > 0
  echo "vce_ib0_rb0_v = $&vce_ib0_rb0_v"
end
echo "ic_rise_rb0_pct = $&ic_rise_rb0_pct"
.endc
.end
