* Stand-in for algem in benches/supply.sp (a test fixture, not IP): rfin matched by 50 ohm;
* o = v(rfin) (sb_g v(vcc) / 1 V) + v(x), x = v(rfin) through a low-pass at sb_fc; o reaches
* rfout through 50 ohm. Small signal about the operating point, with 50 ohm ports:
*   S21(f) = (sb_g V + 1 / (1 + j f / sb_fc)) / 2,  V = the vcc pin's DC voltage,
* which is the rail's (the pin draws no DC current).
.subckt algem rfin rfout vcc vddio iref en gnd
rin rfin gnd 50
e1 x0 gnd rfin gnd 1
rx x0 x 1k
cx x gnd {1 / (2 * 3.14159265358979 * sb_fc * 1k)}
bo o gnd v = v(rfin) * {sb_g} * v(vcc) + v(x)
ro o rfout 50
rvio vddio gnd 33k
riref iref gnd 1k
ren en gnd 1meg
.ends algem
