Algem review bvcer: breakdown of one unit fed as built
.include benches/lib/sources.spice

.param rb_w=0.5u rb_l=19u   ; the unit feed of cells/pa_out.spice; rerun with --at when it moves

* Sink the reference
vref refs 0 {vddio}
xiref ro refs 0 irefsrc
vro ro 0 dc 1.9   ; the pin's 1.9 V
* Servo VB on the replica
bvb vb 0 v = 0.85 + 1e5 * (i(vro) + i(vcr))   ; 1e5 V/A against 20 mS through R_B: loop gain 2000
* Bias the replica
vcr cr 0 dc {vdd}   ; Vce = vdd, base through one R_B unit
xrr1 vb mr 0 rppd w={rb_w} l={rb_l} b=0
xrr2 mr br 0 rppd w={rb_w} l={rb_l} b=0
xqr cr br 0 0 npn13G2 Nx=1
* Feed a unit as built
* Self-heating off at the replica's temperature: an RF peak lasts picoseconds.
vct ct 0 dc {vdd}
vsb vb tb0 dc 0
xrt1 tb0 mt 0 rppd w={rb_w} l={rb_l} b=0
xrt2 mt bt 0 rppd w={rb_w} l={rb_l} b=0
xqt ctt bt 0 0 npn13G2 Nx=1 selft=0
vict ct ctt dc 0
* Hold a unit's base
ebh bh0 0 br 0 1   ; at the replica's base voltage, no R_B
vsh bh0 bh dc 0
xqh cth bh 0 0 npn13G2 Nx=1 selft=0
vich ct cth dc 0
* Open the base of two units
io1 0 co1 dc 18.9u   ; the specification's densities over AE = 0.063 um2
xqo1 co1 bo1 0 0 npn13G2 Nx=1 selft=0
ro1 bo1 0 1e12
io2 0 co2 dc 47.25u
xqo2 co2 bo2 0 0 npn13G2 Nx=1 selft=0
ro2 bo2 0 1e12

.control
op
* Heat the test units
let dtj = v(xqr.t)
alter @q.xqt.qnpn13g2[dtemp] = dtj
alter @q.xqh.qnpn13g2[dtemp] = dtj
echo "bvcer: replica Ic $&i(vcr) A (minus: into the collector), VB $&v(vb) V, junction +$&dtj K"
dc vct 0.6 3.0 0.005
* Extrapolate BVCEO to Jc = 0
let v1 = v(co1)
let v2 = v(co2)
let bvceo_card_v = v1[0] - (v2[0] - v1[0]) * 0.3 / (0.75 - 0.3)
let vce = v(ct)
let ib = i(vsb)
let ic = i(vict)
let ibh = i(vsh)
let ich = i(vich)
let n = length(vce)
* Take Ic at Vce = vdd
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
* Interpolate the first crossings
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
* Print only crossings found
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
