Algem supply: S21 across the RF rail
.include benches/lib/sources.spice
.include circuit/algem.spice

.param vrail=1.1
* Feed the rails
vvcc vccs 0 {vrail}   ; 1.1 V, then 1.3 V; the corner's vdd is not used
xfvcc vccs vcc railfeed
vvio vios 0 {vddio}
xfvio vios vddio railfeed
* Source the reference
vref refs 0 {vddio}
xiref iref refs 0 irefsrc
* Hold EN high
ven ens 0 {vrail}
ren ens en 1k   ; EN driven through 1 kohm in every bench
* Place the 50 ohm ports
vp1 rfin 0 dc 0 ac 1 portnum 1 z0 50
vp2 rfout 0 dc 0 ac 1 portnum 2 z0 50
xdut rfin rfout vcc vddio iref en 0 algem

.control
* Sweep at 1.1 V
echo "supply: VCC at 1.1 V"
sp lin 300 1g 300g
* Cut the band
let g11 = db(S_2_1)
let glo = g11[124, 144]
* Sweep again at 1.3 V
echo "supply: VCC at 1.3 V"
alterparam vrail = 1.3
reset
sp lin 300 1g 300g
let g13 = db(S_2_1)
let ghi = g13[124, 144]
* Take the largest change
let gain_change_db = vecmax(abs(ghi - sp1.glo))
echo "gain_change_db = $&gain_change_db"
.endc
.end
