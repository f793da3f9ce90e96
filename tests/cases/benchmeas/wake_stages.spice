* Stand-in for algem in benches/wake.sp (a test fixture, not IP). Each stage xsN draws from
* vcc a current that follows EN after a delay sb_dN (a matched ideal line) through one RC of
* time constant sb_tN, to sb_iN at the end:
*   i(t) = sb_iN (1 - exp(-(t - t_en - sb_dN) / sb_tN)),
* so it enters the 5% band for good sb_dN + sb_tN ln 20 after EN's edge. The current runs
* out -> c in l1 of xsN.xx3, the branch that the bench reads (as in models/tline.spice).
.subckt wline a b
l1 a b 1p
.ends wline

.subckt wstage out en gnd i0=1m td=1n tau=1n
* EN, buffered, delayed by td: e3 = v(en) / 2 from td on
ebuf e1 gnd en gnd 1
rd e1 e2 50
tdl e2 gnd e3 gnd z0=50 td={td}
rt e3 gnd 50
* one RC of time constant tau, then the collector current: i0 at v(e5) = vdd
ef e4 gnd e3 gnd 2
rf e4 e5 1k
cf e5 gnd {tau / 1k}
gc c gnd e5 gnd {i0 / vdd}
xx3 c out wline
.ends wstage

.subckt algem rfin rfout vcc vddio iref en gnd
xs1 vcc en gnd wstage i0={sb_i1} td={sb_d1} tau={sb_t1}
xs2 vcc en gnd wstage i0={sb_i2} td={sb_d2} tau={sb_t2}
xs3 vcc en gnd wstage i0={sb_i3} td={sb_d3} tau={sb_t3}
rrf rfin rfout 1k
rvio vddio gnd 33k
riref iref gnd 1k
ren en gnd 1meg
.ends algem
