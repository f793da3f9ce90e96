* Stand-in for algem in benches/p1db.sp (a test fixture, not IP): rfin matched by 50 ohm; in
* xs3 a memoryless limiter o = sb_vsat tanh(sb_g v(rfin) / sb_vsat), then 50 ohm to rfout.
* With 50 ohm at both ends v(rfin) = EMF / 2 and v(rfout) = o / 2: the small-signal gain is
* (sb_g / 2)^2 and the output saturates at a fundamental of (4 / pi) sb_vsat / 2, so doubling
* sb_vsat moves every power point up by 6.02 dB. sb_g = 0 leaves rfout dead.
* The nodes that the bench probes: xs3.c = sb_vc - sb_kc o, xs3.e3 = sb_ve, so that
*   vce = sb_vc - sb_ve - sb_kc o(t), peak sb_vc - sb_ve + sb_kc sb_vsat tanh(sb_g A / sb_vsat)
* at an amplitude A at rfin (o is odd in v(rfin)).
* Idle collector currents sb_ic1..3 in the first inductor of each stage's X3 line (the bench's
* Ic / (Nx IREF) figures), drawn from their own 1 V sources, not from vcc.
* DC: 120 ohm on vcc, 3.3 kohm on vddio, 1 kohm at the IREF pin, none of them drive-dependent.
.subckt p1pa e3 gnd
* stage 3's emitter node, held at sb_ve
ve e3 gnd {sb_ve}
.ends p1pa

* X3 line of a stage, as the bench probes it: its first series inductor l1 (a = c, b = out)
.subckt p1x3 a b
l1 a b 1p
.ends p1x3

* a driver stage's idle collector current: out held at 1 V, c returned through 1 / ic ohm, so
* that the X3 line carries ic from out to c (-l1#branch = ic)
.subckt p1bias gnd ic=1m
vo o gnd 1
xx3 c o p1x3
rc c gnd {1 / ic}
.ends p1bias

.subckt p1stage in out gnd
bo out gnd v = {sb_vsat} * tanh({sb_g} * v(in) / {sb_vsat})
bc c gnd v = {sb_vc} - {sb_kc} * v(out)
xpa e3 gnd p1pa
* stage 3's idle collector current sb_ic3 in its X3 line, as p1bias
vo3 o3 gnd 1
xx3 c3 o3 p1x3
rc3 c3 gnd {1 / sb_ic3}
.ends p1stage

.subckt algem rfin rfout vcc vddio iref en gnd
rin rfin gnd 50
xs1 gnd p1bias ic={sb_ic1}
xs2 gnd p1bias ic={sb_ic2}
xs3 rfin o gnd p1stage
ro o rfout 50
rvcc vcc gnd 120
rvio vddio gnd 3.3k
riref iref gnd 1k
ren en gnd 1meg
* pace: a 200 GHz source into its own 1 ohm / 1 pF from 100 ns on (before level 0's window),
* apart from every pin: its local truncation error holds the time step to a fraction of the
* tone's period, as the macro's own reactances do (a resistive stand-in alone runs at the
* bench's 10 ps step)
vpace pace gnd sin(0 1 200g 100n)
rpace pace pace2 1
cpace pace2 gnd 1p
.ends algem
