Algem function: enable, wake, then amplify a 135 GHz tone (whole circuit, transient)
* What: gain_db, the output fundamental power into 50 ohm over the available input power, of
* a 135 GHz tone at -20 dBm available from a 50 ohm source, sent after the macro wakes.
* How: VCC and VDDIO ramp from 0 over 2 ns through railfeed (the HBTs' self-heating needs a
* ramp from zero current); IREF from irefsrc on its own supply ramped with VDDIO; EN rises
* 0 -> {vdd} at 5 ns with 100 ps edges through 1 kohm; the tone starts at 105 ns, 100 ns
* after EN (the wake row's limit), from a 50 ohm source with a 50 ohm load on RFOUT. The
* fundamental is found by correlation with cos and sin over 100 whole periods (740.7 ps)
* from 105.6 ns, after the matches' start-up transient (under 0.3 ns); the slower shift of
* the stages' bias under drive (tau about 0.5 ns, through the base feeds) is only partly
* settled there. At tt the tone sits about 3 dB under the input P1dB (-17 dBm), so the gain
* read is about 0.5 dB under the small-signal S21.
* Integration: trapezoidal with trtol=1 and no step cap: checked in a separate run on the
* first-cut chain against gear at 0.05 ps, the fundamental agreed within 0.6% (0.05 dB); gear
* at the same LTE-set steps read 6% low (its numerical damping at 135 GHz).
* CPU at tt, one thread: 16 s, measured with this deck on the current design.
.include benches/lib/sources.spice
.include circuit/algem.spice

* rails, ramped, through their feed
vvcc vccs 0 pwl(0 0 2n {vdd})
xfvcc vccs vcc railfeed
vvio vios 0 pwl(0 0 2n {vddio})
xfvio vios vddio railfeed
* the reference current, its own supply at {vddio}
vref refs 0 pwl(0 0 2n {vddio})
xiref iref refs 0 irefsrc
* EN: low, then high at 5 ns, 100 ps edges, through 1 kohm
ven ens 0 pulse(0 {vdd} 5n 100p 100p 1 2)
ren ens en 1k
* the tone: -20 dBm available from 50 ohm, EMF amplitude sqrt(8 * 50 * 10 uW) = 63.246 mV
.param vs = 0.063246
vrf s 0 sin(0 {vs} 135g 105n)
rs s rfin 50
rl rfout 0 50
xdut rfin rfout vcc vddio iref en 0 algem

.options method=trap trtol=1 reltol=1e-4
.control
save rfout
tran 10p 106.35n
* fundamental over 100 whole periods from 105.6 ns: trapezoidal sums of v(rfout) cos(wt)
* and v(rfout) sin(wt) on the simulator's own time points within the window
let w = 2 * 3.14159265358979 * 135e9
let t1 = 105.6e-9
let t2 = t1 + 100 / 135e9
let n = length(time)
let ta = time[0, n - 2]
let tb = time[1, n - 2 + 1]
let win = (ta ge t1) * (tb le t2 + 1e-16)
let yc = v(rfout) * cos(w * time)
let ys = v(rfout) * sin(w * time)
let ca = mean(0.5 * (yc[0, n - 2] + yc[1, n - 1]) * (tb - ta) * win) * (n - 1)
let sa = mean(0.5 * (ys[0, n - 2] + ys[1, n - 1]) * (tb - ta) * win) * (n - 1)
* amplitude = (2 / T) sqrt(ca^2 + sa^2); gain = Pout / Pavail = (2 amp / vs)^2
let amp = 2 * sqrt(ca^2 + sa^2) / (t2 - t1)
let gain_db = 20 * log10(2 * amp / 0.063246)
echo "gain_db = $&gain_db"
.endc
.end
