* Stand-in for algem in review/bases.sp (a test fixture, not IP). VB is a 1k / 1k divider of
* the VCC pin (VB = VCC / 2; the deck's 1 F holds it at AC ground). Each base, at the node
* names the deck reads (xs1.b, xs2.b, xs3.b, xs3.xpa.qb), is
*   v(b) = a v(vcc) + c v(vb) + g v(q),   q = VCC through 1.5915 pF into 1 kohm,
* so q / v(vcc) = j x / (1 + j x) with x = 0.1 at 10 MHz (0.0099 + j 0.099): a part in
* quadrature with VCC's ripple. With 1% of the pin's DC voltage V as the unit, the deck must
* read inj = 1e4 V |a + g q/v(vcc)| (VB held) and dif = 1e4 V (a - aq + (c - cq)/2 +
* (g - gq) q/v(vcc)) (loop closed), VB's ripple 1e4 V / 2.
.subckt bq b gnd vcc vb q a=0 c=1 g=0
bb b gnd v = {a} * v(vcc) + {c} * v(vb) + {g} * v(q)
.ends bq

.subckt bbase vcc vb q gnd a=0 c=1 g=0
xb b gnd vcc vb q bq a={a} c={c} g={g}
.ends bbase

.subckt bstage3 vcc vb q gnd a=0 c=1 g=0 aq=0 cq=1 gq=0
xb b gnd vcc vb q bq a={a} c={c} g={g}
xpa vcc vb q gnd bref a={aq} c={cq} g={gq}
.ends bstage3

.subckt bref vcc vb q gnd a=0 c=1 g=0
xq qb gnd vcc vb q bq a={a} c={c} g={g}
.ends bref

.subckt algem rfin rfout vcc vddio iref en gnd
rvb1 vcc vb 1k
rvb2 vb gnd 1k
cq vcc q 1.5915p
rq q gnd 1k
xs1 vcc vb q gnd bbase a={sb_a1} c={sb_c1} g={sb_g1}
xs2 vcc vb q gnd bbase a={sb_a2} c={sb_c2} g={sb_g2}
xs3 vcc vb q gnd bstage3 a={sb_a3} c={sb_c3} g={sb_g3} aq={sb_aq} cq={sb_cq} gq={sb_gq}
rrf rfin rfout 1k
rvio vddio gnd 33k
riref iref gnd 1k
ren en gnd 1meg
.ends algem
