Algem kick: does the whole chain, enabled and biased, hold still after short current kicks?
* What: the growth of the chain's response between two late windows after a train of short
* current kicks, at the six planes between the RF chain's blocks, at VB and at the decoupled
* VCC node; benches/kick.py (this bench's post script) reads the waveforms and prints
* growth, the late ring over the earlier one (the row wants at most 1: no response that
* grows) and, for the log, each node's two ring levels.
* How: the whole macro through its pins, no RF (RFIN and RFOUT in 50 ohm). VCC, VDDIO and the
* reference's supply ramp from 0 over 2 ns through railfeed (the HBTs' self-heating needs a
* ramp from zero current); EN rises at 5 ns through 1 kohm with 100 ps edges, so the chain is
* awake and biased (wake row: under 15 ns) long before the kicks. From 40 ns eight 1 mA, 2 ps
* current kicks (2 fC each, a few mV at a plane) land 0.5 ns apart: s1i, s1o, s2i, s2o, s3i,
* s3o, VB, vccd. A 2 ps pulse has its spectrum flat within 3 dB to about 200 GHz, so every mode
* of the chain from the rail's few GHz to above the band is struck. The kick sources are bench
* elements on the macro's inner nets; nothing in the IP changes.
* The run goes to 61 ns; kick.py compares 38-40 ns with 58-60 ns, 4.5 ns and more after the last
* kick, when the in-band ring (Q of a few, under 0.1 ns) has died, so what remains is the slowest
* mode: a mode that grows, with any time constant up to about 100 ns, reads over 1 once it
* stands over kick.py's 1 nV floor.
* Integration: trapezoidal with trtol=1 (as the function bench; gear damps 135 GHz), step
* set by the truncation error; the kicks' own 1 ps edges set the first steps.
.include benches/lib/sources.spice
.include circuit/algem.spice

vvcc vccs 0 pwl(0 0 2n {vdd})
xfvcc vccs vcc railfeed
vvio vios 0 pwl(0 0 2n {vddio})
xfvio vios vddio railfeed
vref refs 0 pwl(0 0 2n {vddio})
xiref iref refs 0 irefsrc
ven ens 0 pulse(0 {vdd} 5n 100p 100p 1 2)
ren ens en 1k
rs rfin 0 50
rl rfout 0 50
xdut rfin rfout vcc vddio iref en 0 algem

* the kicks: 1 mA for 2 ps (1 ps edges), staggered by 0.5 ns
ik1 0 xdut.s1i pulse(0 1m 30.0n 1p 1p 2p 1)
ik2 0 xdut.s1o pulse(0 1m 30.5n 1p 1p 2p 1)
ik3 0 xdut.s2i pulse(0 1m 31.0n 1p 1p 2p 1)
ik4 0 xdut.s2o pulse(0 1m 31.5n 1p 1p 2p 1)
ik5 0 xdut.s3i pulse(0 1m 32.0n 1p 1p 2p 1)
ik6 0 xdut.s3o pulse(0 1m 32.5n 1p 1p 2p 1)
ik7 0 xdut.vb pulse(0 1m 33.0n 1p 1p 2p 1)
ik8 0 xdut.vccd pulse(0 1m 33.5n 1p 1p 2p 1)

.options method=trap trtol=1 reltol=1e-4
.control
save xdut.s1i xdut.s1o xdut.s2i xdut.s2o xdut.s3i xdut.s3o xdut.vb xdut.vccd
tran 0.5p 61n 0 0.5p
* the waveforms for kick.py: time and the eight nodes, on the simulator's own time points,
* with 12 digits (about 1e-12 V at 1 V; the default 10 gave a 1e-10 V step)
set numdgt=12
wrdata kick.dat xdut.s1i xdut.s1o xdut.s2i xdut.s2o xdut.s3i xdut.s3o xdut.vb xdut.vccd
.endc
.end
