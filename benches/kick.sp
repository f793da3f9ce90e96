Algem kick: the chain after short current kicks
.include benches/lib/sources.spice
.include circuit/algem.spice

* Ramp the rails
vvcc vccs 0 pwl(0 0 2n {vdd})   ; from zero: the HBTs' self-heating needs a start with current
xfvcc vccs vcc railfeed
vvio vios 0 pwl(0 0 2n {vddio})
xfvio vios vddio railfeed
* Source the reference
vref refs 0 pwl(0 0 2n {vddio})
xiref iref refs 0 irefsrc
* Raise EN
ven ens 0 pulse(0 {vdd} 5n 100p 100p 1 2)   ; at 5 ns: awake long before the kicks
ren ens en 1k   ; EN driven through 1 kohm in every bench
* Terminate the RF pins
rs rfin 0 50
rl rfout 0 50
xdut rfin rfout vcc vddio iref en 0 algem

* Kick each node in turn
* A 2 ps pulse is flat within 3 dB to 200 GHz: it strikes every mode of the chain.
ik1 0 xdut.s1i pulse(0 1m 30.0n 1p 1p 2p 1)   ; 1 mA for 2 ps: 2 fC, a few mV at a plane
ik2 0 xdut.s1o pulse(0 1m 30.5n 1p 1p 2p 1)
ik3 0 xdut.s2i pulse(0 1m 31.0n 1p 1p 2p 1)
ik4 0 xdut.s2o pulse(0 1m 31.5n 1p 1p 2p 1)
ik5 0 xdut.s3i pulse(0 1m 32.0n 1p 1p 2p 1)
ik6 0 xdut.s3o pulse(0 1m 32.5n 1p 1p 2p 1)
ik7 0 xdut.vb pulse(0 1m 33.0n 1p 1p 2p 1)
ik8 0 xdut.vccd pulse(0 1m 33.5n 1p 1p 2p 1)

* Integrate by trapezoids
.options method=trap trtol=1 reltol=1e-4
.control
* Run the transient
* kick.py compares 38-40 ns with 58-60 ns.
save xdut.s1i xdut.s1o xdut.s2i xdut.s2o xdut.s3i xdut.s3o xdut.vb xdut.vccd
echo "kick: transient to 61 ns"
tran 0.5p 61n 0 0.5p
* Write the nodes for kick.py
* The default 10 digits gave a 1e-10 V step.
set numdgt=12
wrdata kick.dat xdut.s1i xdut.s1o xdut.s2i xdut.s2o xdut.s3i xdut.s3o xdut.vb xdut.vccd
.endc
.end
