Algem review thermal: stage 3 and Qref coupled
.include benches/lib/sources.spice
.include circuit/algem.spice

* Set the thermal constants
.param kc = 1   ; coupled; 1e-9 in the second run
.param ksi = 148 dsi = 8e-5
.param rth5 = {3260 * (4 / 5) ** 0.9} rth1 = {3260 * 4 ** 0.9}
* Estimate the mutual resistances: a point source on thick silicon, Rm = 1 / (2 pi k s)
* Couple each pair by Rc = Ri Rj / Rm
.param rm_aq = {1 / (2 * 3.14159 * ksi * pa3_s_aq * 1e-6)}
.param rm_bq = {1 / (2 * 3.14159 * ksi * pa3_s_bq * 1e-6)}
.param rm_ab = {1 / (2 * 3.14159 * ksi * pa3_s_ab * 1e-6)}
.param rc_aq = {rth5 * rth1 / rm_aq / kc}
.param rc_bq = {rth5 * rth1 / rm_bq / kc}
.param rc_ab = {rth5 * rth5 / rm_ab / kc}
* Delay each coupling
* Heat spreads over s in s^2 / D: Rc / 4 x C = s^2 / D.
.param cd_aq = {4 * (pa3_s_aq * 1e-6) ** 2 / dsi / rc_aq}
.param cd_bq = {4 * (pa3_s_bq * 1e-6) ** 2 / dsi / rc_bq}
.param cd_ab = {4 * (pa3_s_ab * 1e-6) ** 2 / dsi / rc_ab}

vvcc vccs 0 pwl(0 0 20n {vdd})
xfvcc vccs vcc railfeed
vvio vios 0 pwl(0 0 20n {vddio})
xfvio vios vddio railfeed
vref refs 0 pwl(0 0 20n {vddio})
xiref iref refs 0 irefsrc
ven ens 0 pwl(0 0 50n 0 50.1n {vdd})
ren ens en 1k
rsrc rfin 0 50
rload rfout 0 50
xdut rfin rfout vcc vddio iref en 0 algem

* Join the thermal nodes
raq1 xdut.xs3.xpa.xq3a.t taq {rc_aq / 2}
raq2 taq xdut.xs3.xpa.xqref.t {rc_aq / 2}
caq taq 0 {cd_aq}
rbq1 xdut.xs3.xpa.xq3b.t tbq {rc_bq / 2}
rbq2 tbq xdut.xs3.xpa.xqref.t {rc_bq / 2}
cbq tbq 0 {cd_bq}
rab1 xdut.xs3.xpa.xq3a.t tab {rc_ab / 2}
rab2 tab xdut.xs3.xpa.xq3b.t {rc_ab / 2}
cab tab 0 {cd_ab}

.control
save l.xdut.xs1.xx3.l1#branch l.xdut.xs2.xx3.l1#branch l.xdut.xs3.xx3.l1#branch
+ xdut.xs3.xpa.xqref.t xdut.xs3.xpa.xq3a.t
* Run coupled and not
foreach k 1 1e-9
  alterparam kc = $k
  reset
  tran 0.5n 10050n 0 5n
  let i1 = -l.xdut.xs1.xx3.l1#branch
  let i2 = -l.xdut.xs2.xx3.l1#branch
  let i3 = -l.xdut.xs3.xx3.l1#branch
  foreach s 1 2 3
    meas tran ia find i$s at=150n
    meas tran ib find i$s at=10050n
    let d = 100 * (ia / ib - 1)
    echo "THERMAL kc=$k stage $s: Ic $&ia A at 100 ns after EN, $&ib A at 10 us: $&d %"
  end
  meas tran tq find xdut.xs3.xpa.xqref.t at=10050n
  meas tran ta find xdut.xs3.xpa.xq3a.t at=10050n
  echo "THERMAL kc=$k rise at 10 us: Qref $&tq K, half A $&ta K"
end
.endc
.end
