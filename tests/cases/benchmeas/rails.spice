* Stand-in for algem in benches/off.sp and benches/power.sp (a test fixture, not IP): plain
* resistors on the rails. sb_rc from vcc to ground, sb_rio from vddio to ground, sb_rx from
* vddio to vcc (a current from one rail into the other), sb_ri from the IREF pin to ground.
.subckt algem rfin rfout vcc vddio iref en gnd
rc vcc gnd {sb_rc}
rio vddio gnd {sb_rio}
rx vddio vcc {sb_rx}
ri iref gnd {sb_ri}
rrf rfin rfout 1k
ren en gnd 1meg
.ends algem
