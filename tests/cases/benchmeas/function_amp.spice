* Stand-in for algem in benches/function.sp (a test fixture, not IP): rfin matched by 50 ohm;
* a memoryless source o = sb_a v(rfin) + sb_h2 v(rfin)^2 / 1 V + sb_dc, then 50 ohm and a
* matched ideal line of delay sb_td to rfout. With 50 ohm at both ends v(rfin) = vs / 2 and
* v(rfout) = o(t - sb_td) / 2: the fundamental gain is (sb_a / 2)^2; the square term only
* adds DC and the second harmonic, sb_dc only DC, the line only phase.
.subckt algem rfin rfout vcc vddio iref en gnd
rin rfin gnd 50
bo o gnd v = {sb_a} * v(rfin) + {sb_h2} * v(rfin) * v(rfin) + {sb_dc}
ro o o2 50
tdel o2 gnd rfout gnd z0=50 td={sb_td}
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
