* Ripple stand-in with a lagging stage
* Stand-in for algem in benches/ripple.sp (a test fixture, not IP): ripple_stages.spice with
* stage 1's current following the pin through a one-pole lag at 10 MHz (1 kohm, 15.915 pF),
*   i_1 = sb_a1 + sb_b1 v(lg),  v(lg) = v(vcc) / (1 + j f / 10 MHz)
* so at 10 MHz its ripple is 1/sqrt(2) of the unlagged one, 45 degrees behind: its rejection
* is 3.010 dB more than ripple_stages.spice's with the same a and b.
.subckt wline a b
l1 a b 1p
.ends wline

.subckt rstage out gnd a=1m b=1m
bc c gnd i = {a} + {b} * v(out)
xx3 c out wline
.ends rstage

.subckt lagstage out gnd a=1m b=1m
rl out lg 1k
cl lg gnd 15.915p
bc c gnd i = {a} + {b} * v(lg)
xx3 c out wline
.ends lagstage

.subckt algem rfin rfout vcc vddio iref en gnd
xs1 vcc gnd lagstage a={sb_a1} b={sb_b1}
xs2 vcc gnd rstage a={sb_a2} b={sb_b2}
xs3 vcc gnd rstage a={sb_a3} b={sb_b3}
rrf rfin rfout 1k
rvio vddio gnd 33k
riref iref gnd 1k
ren en gnd 1meg
.ends algem
