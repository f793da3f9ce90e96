Algem supply: S21 across the RF rail
.include benches/lib/sources.spice
.include circuit/algem.spice

.param vrail=1.1
* Feed the rails; vrail steps VCC, the corner's vdd is not used
vvcc vccs 0 {vrail}
xfvcc vccs vcc railfeed
vvio vios 0 {vddio}
xfvio vios vddio railfeed
* Source the reference from its own supply
vref refs 0 {vddio}
xiref iref refs 0 irefsrc
* Hold EN high at the rail
ven ens 0 {vrail}
ren ens en 1k   ; EN driven through 1 kohm in every bench
* Place the 50 ohm ports
vp1 rfin 0 dc 0 ac 1 portnum 1 z0 50
vp2 rfout 0 dc 0 ac 1 portnum 2 z0 50
xdut rfin rfout vcc vddio iref en 0 algem

.control
* Sweep at 1.1 V (two sweeps take 0.5 s at tt on one thread)
echo "supply: VCC at 1.1 V"
sp lin 300 1g 300g
* 125 GHz is index 124, 145 GHz index 144
let g11 = db(S_2_1)
let glo = g11[124, 144]
* Sweep again at 1.3 V
echo "supply: VCC at 1.3 V"
alterparam vrail = 1.3
reset
sp lin 300 1g 300g
let g13 = db(S_2_1)
let ghi = g13[124, 144]
* Take the largest change in the band
let gain_change_db = vecmax(abs(ghi - sp1.glo))
echo "gain_change_db = $&gain_change_db"
.endc
.end
