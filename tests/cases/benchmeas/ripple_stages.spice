* Stand-in for algem in benches/ripple.sp (a test fixture, not IP). Stage xsN draws from vcc
*   i_N = sb_aN + sb_bN v(vcc)
* through l1 of xsN.xx3 (the branch that the bench reads, as in models/tline.spice), so its
* relative change over the pin's relative ripple is sb_bN V / i_N at the pin's DC voltage V,
* and its rejection 20 log10(i_N / (sb_bN V)), whatever the feed does to the ripple.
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
xs3 vcc gnd rstage a={sb_a3} b={sb_b3}
rrf rfin rfout 1k
rvio vddio gnd 33k
riref iref gnd 1k
ren en gnd 1meg
.ends algem
