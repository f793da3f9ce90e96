* Stand-in for algem in benches/loop.sp (a test fixture, not IP): a bias loop whose only pin is
* IREF (X), with the loop's break node named vb as in the macro. X sees sb_rx to ground; the
* path X -> gain sb_a H -> pole sb_p1 -> buffer -> 1 kohm -> vb (pole sb_p2 with its own C) ->
* a transconductance sb_gm from vb pulls current out of X. With vb held at AC ground the loop
* is dead and X sees sb_rx (and the bench's mirror, whose output resistance is far larger), so
*   T(s) = sb_gm sb_rx sb_a H / ((1 + s / (2 pi sb_p1)) (1 + s / (2 pi sb_p2))).
* sb_gm < 0 gives positive feedback. H brings in the bench's VCC feed Zf (to the ideal source):
* X drives the vcc pin through sb_rs and injects sb_fv times its voltage as current into it, so
* w = v(vcc) / v(X) = (sb_fv + 1 / sb_rs) / (1 / Zf + 1 / 120 + 1 / sb_rs), and
*   H = (1 - sb_fi - sb_fv) + sb_fi (1 - w) + sb_fv w / sb_zr,
* the feed's current through sb_rs (sb_fi) or its voltage (sb_fv); sb_fi = sb_fv = 0 gives H = 1.
.subckt algem rfin rfout vcc vddio iref en gnd
rx iref gnd {sb_rx}
* Drive the vcc pin from X, at the rail's own DC level
ex xv gnd iref gnd 1
vx xr xv dc {vdd}
rs xr vcc {sb_rs}
gv gnd vcc iref gnd {sb_fv}
b1 a gnd v = {sb_a} * ((1 - sb_fi - sb_fv) * v(iref) + sb_fi * (v(xr) - v(vcc)) + sb_fv * (v(vcc) - {vdd}) / sb_zr)
r1 a b 1k
c1 b gnd {1 / (2 * 3.14159265358979 * sb_p1 * 1k)}
e2 b2 gnd b gnd 1
r2 b2 vb 1k
c2 vb gnd {1 / (2 * 3.14159265358979 * sb_p2 * 1k)}
g1 iref gnd vb gnd {sb_gm}
rrf rfin rfout 1k
rvcc vcc gnd 120
rvio vddio gnd 33k
ren en gnd 1meg
.ends algem
