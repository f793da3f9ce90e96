* Stand-in for algem in the transistor decks of benches/model.py (a test fixture, not IP).
* Every figure of it is known in closed form or by a short numeric integral (the test's):
* - RF: rfin sees sb_rin to ground (S11 = (sb_rin - 50) / (sb_rin + 50)); a tanh limiter
*   e = sb_vsat tanh(g v(rfin) / sb_vsat) with g = sb_g x (IREF pin current / 1 mA), then 50 ohm
*   and a matched 50 ohm line of delay sb_td into rfout (S22 = 0, S12 = 0):
*   S21 = g sb_rin / (sb_rin + 50) exp(-j w sb_td).
* - Stage k (1-3) draws from vcc, through the branch that the benches read (l1 of xsk.xx3,
*   current from out to c), the current sb_nk x (IREF pin current) x v(e5) / vdd, where v(e5)
*   follows EN (as a 0/vdd level) after a delay sb_dk through one RC of time constant sb_tk.
* - vcc: also 1 Mohm to ground; vddio: 33 kohm to ground; iref: 1 kohm to ground, its
*   current sensed by vsir.
.subckt wline a b
l1 a b 1p
.ends wline

.subckt wstage out en iref_i gnd n=1 td=1n tau=1n
* EN, buffered, delayed by td
ebuf e1 gnd en gnd 1
rd e1 e2 50
tdl e2 gnd e3 gnd z0=50 td={td}
rt e3 gnd 50
* one RC of time constant tau; v(e5) reaches vdd when EN is high
ef e4 gnd e3 gnd 2
rf e4 e5 1k
cf e5 gnd {tau / 1k}
* the stage's current: n x (the IREF pin current, given as v(iref_i) in volts per ampere)
bc c gnd i = {n} * v(iref_i) * v(e5) / {vdd}
xx3 c out wline
.ends wstage

.subckt algem rfin rfout vcc vddio iref en gnd
* IREF: 1 kohm to ground, its current copied to node ii (1 V per A)
vsir iref ir0 dc 0
rir ir0 gnd 1k
hii ii gnd vsir 1
xs1 vcc en ii gnd wstage n={sb_n1} td={sb_d1} tau={sb_t1}
xs2 vcc en ii gnd wstage n={sb_n2} td={sb_d2} tau={sb_t2}
xs3 vcc en ii gnd wstage n={sb_n3} td={sb_d3} tau={sb_t3}
rvcc vcc gnd 1meg
rvio vddio gnd 33k
ren en gnd 1meg
* RF path
rin rfin gnd {sb_rin}
blim e gnd v = {sb_vsat} * tanh({sb_g} * v(ii) / 1m * v(rfin) / {sb_vsat})
rser e o1 50
tline o1 gnd rfout gnd z0=50 td={sb_td}
.ends algem
