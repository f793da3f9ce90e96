Algem supply: change of S21 across the RF rail, 1.1 to 1.3 V
* What: gain_change_db, the largest |S21(1.3 V) - S21(1.1 V)| in dB from 125 to 145 GHz.
* How: as benches/sparam.sp (EN held high through 1 kohm, VB from the macro's own mirror,
* IREF from irefsrc, VCC and VDDIO through railfeed at the nominal 0.2 ohm and 0.2 nH, 50 ohm
* ports), .sp linear 1 to 300 GHz in 1 GHz steps, run with the VCC source at 1.1 V and again
* at 1.3 V (alterparam); the corner's process, temperature and VDDIO stay, its vdd is not used.
* CPU at tt, one thread: 0.5 s (two .sp runs), measured with this deck on the current design.
.include benches/lib/sources.spice
.include circuit/algem.spice

.param vrail=1.1
* the rails, through their feed
vvcc vccs 0 {vrail}
xfvcc vccs vcc railfeed
vvio vios 0 {vddio}
xfvio vios vddio railfeed
* the reference current, from its own supply at {vddio}
vref refs 0 {vddio}
xiref iref refs 0 irefsrc
* EN high (at the rail) through 1 kohm
ven ens 0 {vrail}
ren ens en 1k
* 50 ohm ports
vp1 rfin 0 dc 0 ac 1 portnum 1 z0 50
vp2 rfout 0 dc 0 ac 1 portnum 2 z0 50
xdut rfin rfout vcc vddio iref en 0 algem

.control
sp lin 300 1g 300g
* 125 GHz is index 124, 145 GHz index 144
let g11 = db(S_2_1)
let glo = g11[124, 144]
alterparam vrail = 1.3
reset
sp lin 300 1g 300g
let g13 = db(S_2_1)
let ghi = g13[124, 144]
let gain_change_db = vecmax(abs(ghi - sp1.glo))
echo "gain_change_db = $&gain_change_db"
.endc
.end
