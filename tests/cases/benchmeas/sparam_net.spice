* Stand-in for algem in benches/sparam.sp and benches/supply.sp (a test fixture, not IP): a
* passive two-port whose S-parameters the test computes from ABCD matrices:
*   rfin - matched 50 ohm T pad of voltage ratio sb_k - series sb_r + sb_l + sb_c (a band-pass
*   about 1/(2 pi sqrt(sb_l sb_c))) - rfout, with sb_rv from rfout to the vcc pin,
* so that the bench's VCC feed (rf + j w lf to the ideal source) is part of the shunt at rfout.
* sb_rv may be negative (an active fixture): then K falls below 1 and |Delta| may exceed 1.
.subckt algem rfin rfout vcc vddio iref en gnd
.param kk = {1 / sb_k}
ra rfin m1 {50 * (kk - 1) / (kk + 1)}
rb m1 m2 {50 * (kk - 1) / (kk + 1)}
rsh m1 gnd {100 * kk / (kk * kk - 1)}
rr m2 m3 {sb_r}
lr m3 m4 {sb_l}
cr m4 rfout {sb_c}
rv rfout vcc {sb_rv}
rvio vddio gnd 33k
riref iref gnd 1k
ren en gnd 1meg
.ends algem
