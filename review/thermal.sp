Algem review: stage 3's halves and Qref coupled thermally through the drawn spacings (V4)
* What: whether heat from stage 3's two halves reaching Qref moves the stages' currents after
* the wake row's 100 ns. Each npn13G2 heats only itself in the kit's card (its thermal node t
* has its own rth and cth to ambient); this run joins the thermal nodes of xq3a, xq3b and
* xqref in pa_out through resistances estimated from the centre spacings that layout/pa_out.py
* draws and writes (pa3_s_aq, pa3_s_bq, pa3_s_ab in layout/pa_out_routes.spice).
* The estimate: a point source on a thick silicon substrate raises the temperature at distance
* s by P / (2 pi k s), k = 148 W/(m K) at 27 C (less when hot: this is the mild end), so the
* mutual resistance is Rm = 1 / (2 pi k s). Between two thermal nodes of self resistances Ri
* and Rj, a resistance Rc = Ri Rj / Rm gives that transfer (Rc >> Ri, Rj). Heat spreads over
* a spacing s in about s^2 / D (D = 8e-5 m2/s: 1.3 us at 10 um), so each Rc is split in two
* with a capacitor at its middle that delays the coupling by that time (Rc / 4 x C = s^2 / D);
* without the delay the coupling would arrive with the card's own few-ns time constants.
* Self resistances from the card: rth = 3260 (4 / Nx)^0.9 K/W (Nx = 5 halves, Nx = 1 Qref).
* With the spacings of the drawing (10.4 um from each half to Qref, 20.8 um between the
* halves): Rm 103 K/W to Qref, Rc 293 kohm and a 18.5 pF delay capacitor (1.35 us).
* How: the whole macro through its pins (as benches/wake.sp), EN rising at 50 ns through
* 1 kohm with a 100 ps edge, run to 10.05 us (steps up to 5 ns), twice: coupled (kc = 1) and
* not (kc = 1e-9, the resistances a thousand million times larger). Printed for each run and
* each stage: Ic at 100 ns after EN and at 10 us, and their difference in percent of the
* 10 us value; Qref's and a half's temperature rise at 10 us.
* Run: signoff sim review/review.toml thermal --corner tt (and slow_hot).
.include benches/lib/sources.spice
.include circuit/algem.spice

.param kc = 1
.param ksi = 148 dsi = 8e-5
.param rth5 = {3260 * (4 / 5) ** 0.9} rth1 = {3260 * 4 ** 0.9}
* mutual resistances and the pi-network resistances between the thermal nodes
.param rm_aq = {1 / (2 * 3.14159 * ksi * pa3_s_aq * 1e-6)}
.param rm_bq = {1 / (2 * 3.14159 * ksi * pa3_s_bq * 1e-6)}
.param rm_ab = {1 / (2 * 3.14159 * ksi * pa3_s_ab * 1e-6)}
.param rc_aq = {rth5 * rth1 / rm_aq / kc}
.param rc_bq = {rth5 * rth1 / rm_bq / kc}
.param rc_ab = {rth5 * rth5 / rm_ab / kc}
* delay capacitors: Rc / 4 x C = s^2 / D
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

* the thermal coupling (review elements on the cells' thermal nodes; nothing in the IP)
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
