Algem function: gain of a 135 GHz tone after enable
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
* Raise EN at 5 ns
ven ens 0 pulse(0 {vdd} 5n 100p 100p 1 2)   ; 100 ps edges
ren ens en 1k                               ; EN driven through 1 kohm in every bench
* Send the tone
.param vs = 0.063246   ; -20 dBm available, sqrt(8 * 50 * 10 uW): 3 dB under P1dB at tt
vrf s 0 sin(0 {vs} 135g 105n)   ; 100 ns after EN, the wake row's limit
rs s rfin 50
rl rfout 0 50
xdut rfin rfout vcc vddio iref en 0 algem

* Integrate by trapezoids
* Gear reads 6% low at 135 GHz (doc/failures.rst).
.options method=trap trtol=1 reltol=1e-4
.control
save rfout
* Run the transient
echo "function: transient to 106.35 ns"
tran 10p 106.35n
* Window 100 periods from 105.6 ns
* The bias shift under drive (tau 0.5 ns) is partly settled here: 0.5 dB under S21.
let w = 2 * 3.14159265358979 * 135e9
let t1 = 105.6e-9
let t2 = t1 + 100 / 135e9
let n = length(time)
let ta = time[0, n - 2]
let tb = time[1, n - 2 + 1]
let win = (ta ge t1) * (tb le t2 + 1e-16)
* Correlate with cos and sin
let yc = v(rfout) * cos(w * time)
let ys = v(rfout) * sin(w * time)
let ca = mean(0.5 * (yc[0, n - 2] + yc[1, n - 1]) * (tb - ta) * win) * (n - 1)
let sa = mean(0.5 * (ys[0, n - 2] + ys[1, n - 1]) * (tb - ta) * win) * (n - 1)
* Convert to gain
* Amplitude (2 / T) sqrt(ca^2 + sa^2); Pout / Pavail = (2 amp / vs)^2.
let amp = 2 * sqrt(ca^2 + sa^2) / (t2 - t1)
let gain_db = 20 * log10(2 * amp / 0.063246)
echo "gain_db = $&gain_db"
.endc
.end
