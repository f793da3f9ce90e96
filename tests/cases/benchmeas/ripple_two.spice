* Ripple stand-in missing stage 3
* Stand-in for algem in benches/ripple.sp (a test fixture, not IP): stages 1 and 2 of
* ripple_stages.spice only, so the branch that the bench reads for stage 3 is missing.
.subckt wline a b
l1 a b 1p
.ends wline

.subckt rstage out gnd a=1m b=1m
bc c gnd i = {a} + {b} * v(out)
xx3 c out wline
.ends rstage

.subckt algem rfin rfout vcc vddio iref en gnd
xs1 vcc gnd rstage a={sb_a1} b={sb_b1}
xs2 vcc gnd rstage a={sb_a2} b={sb_b2}
rs3 vcc gnd 1k
rrf rfin rfout 1k
rvio vddio gnd 33k
riref iref gnd 1k
ren en gnd 1meg
.ends algem
