* Stand-in for algem in benches/function.sp (a test fixture, not IP): a matched 50 ohm T pad
* from rfin to rfout of voltage ratio sb_k (S21 = sb_k, gain_db = 20 log10 sb_k), and
* plain resistive loads on the other pins. Parameter: sb_k (0 < sb_k < 1), given by the test.
.subckt algem rfin rfout vcc vddio iref en gnd
.param kk = {1 / sb_k}
* series arms 50 (K - 1) / (K + 1), shunt 100 K / (K^2 - 1): matched to 50 ohm both sides
ra rfin mid {50 * (kk - 1) / (kk + 1)}
rb mid rfout {50 * (kk - 1) / (kk + 1)}
rsh mid gnd {100 * kk / (kk * kk - 1)}
* the other pins: 10 mA from vcc, 0.1 mA from vddio, the reference into 1 kohm, en 1 Mohm
rvcc vcc gnd 120
rvio vddio gnd 33k
riref iref gnd 1k
ren en gnd 1meg
* pace: a 540 GHz source into its own 1 ohm / 1 pF from 104 ns on, apart from every pin: its
* local truncation error holds the time step to a fraction of the tone's period, as the
* macro's own reactances do (a resistive stand-in alone runs at the bench's 10 ps step)
vpace pace gnd sin(0 1 540g 104n)
rpace pace pace2 1
cpace pace2 gnd 1p
.ends algem
