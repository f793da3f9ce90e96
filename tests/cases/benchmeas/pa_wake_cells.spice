* Stand-in for the blocks around pa_out in benches/pa_wake.sp (a test fixture, not IP).
* stage3 draws from vcc, through vccd, match_out and the first inductor of its X3 line, a
* collector current that follows the enable inputs' fall after a delay sb_d (an ideal line)
* through one RC of time constant sb_t, to sb_i at the end:
*   i(t) = sb_i (1 - exp(-(t - t_edge - sb_d) / sb_t)),
* so it enters the 5% band for good sb_d + sb_t ln 20 after the edge.
.subckt wline a b
l1 a b 1p
.ends wline

.subckt stage3 in out vb iref vcc vccd vddio enb_hv enb_lv gnd
* awake = vdd - v(enb_lv), halved by the line's matched end, delayed by sb_d
be1 e1 gnd v = {vdd} - v(enb_lv)
rd e1 e2 50
tdl e2 gnd e3 gnd z0=50 td={sb_d}
rt e3 gnd 50
ef e4 gnd e3 gnd 2
rf e4 e5 1k
cf e5 gnd {sb_t / 1k}
gc c gnd e5 gnd {sb_i / vdd}
xx3 c out wline
rv vcc vccd 0.1
rin in gnd 1meg
rvb vb gnd 10k
riref iref gnd 1k
rvio vddio gnd 33k
rhv enb_hv gnd 1meg
rlv enb_lv gnd 1meg
.ends stage3

.subckt match_out in rfout vccd gnd
rf in vccd 1
rrf in rfout 1k
.ends match_out

.subckt match_23 in out vccd gnd
rio in out 1k
.ends match_23

.subckt core1 in b c out vb vccd enb_lv gnd
rvb vb gnd 100k
rc c gnd 1meg
.ends core1

.subckt core2 in b c out vb enb_lv gnd
rvb vb gnd 100k
rc c gnd 1meg
.ends core2
